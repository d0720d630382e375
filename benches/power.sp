* Kokpeak receiver supply power
* ============================================================================
*  power.sp    Supply power at 1 uA ambient
* ============================================================================
.include ../spice/kokpeak_rx.spice
.include photodiode.spice

* ----------------------------------------------------------------------------
*  Receiver, photodiode and load
* ----------------------------------------------------------------------------
* The supply is ramped up so that the current comes from a powered-up
* circuit and never from an operating point alone. The current is averaged
* from 30 to 40 us, after the power-good wait, which lasts until the
* references reach the channel (about 4 us), and after the loops have
* settled (about 20 us at tt).
vground  vss      0    0
vsupply  vdd      vss  dc {vdd}  pwl(0 0 1u {vdd})
ipd      vss      junction  dc 1u
xpd      junction pd   vss  photodiode
xdut     pd out vdd vss kokpeak_rx
cload    out      vss  250f

* ----------------------------------------------------------------------------
*  Measurements
* ----------------------------------------------------------------------------
.control
set num_threads=1
save v(vdd) i(vsupply)
tran 1n 40u 0 20n

let power = -v(vdd) * i(vsupply)
meas tran supply_w   avg power       from=30u to=40u
meas tran current_a  avg i(vsupply)  from=30u to=40u
let supply_mw  = supply_w * 1e3
let supply_ma  = -current_a * 1e3
print supply_ma supply_mw
.endc
.end
