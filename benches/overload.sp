* Kokpeak receiver overload recovery
* ============================================================================
*  overload.sp    Recovery after a 2 mA, 1 ns pulse
* ============================================================================
.include ../spice/kokpeak_rx.spice
.include photodiode.spice

* ----------------------------------------------------------------------------
*  Receiver, photodiode and load
* ----------------------------------------------------------------------------
vground  vss      0    0
vsupply  vdd      vss  {vdd}
xpd      junction pd   vss  photodiode
xdut     pd out vdd vss kokpeak_rx
cload    out      vss  250f

* ----------------------------------------------------------------------------
*  Stimulus
* ----------------------------------------------------------------------------
* 1 uA ambient and a 2 mA, 1 ns pulse that ends at 6.1 ns.
ipd      vss junction  dc 1u
iover    vss junction  dc 0  pulse(0 2m 5n 100p 100p 900p)

* ----------------------------------------------------------------------------
*  Measurements
* ----------------------------------------------------------------------------
.control
set num_threads=1
* Stage 1's input (i1 of kokpeak_rx_open) carries the gate of stage 1's
* nfet and the sink's drain, both 1.8 V devices.
save v(out) v(xdut.xrx.i1)

* Two runs keep the CPU time down. The first resolves the chain's own
* recovery with a 5 ps step up to 100 ns, and the second follows the slow
* DC-restore tail with a 1 ns step up to 40 us. Only the part after 100 ns
* of the second run is used.
tran 1p 100n 0 5p
set wr_singlescale
set wr_vecnames
wrdata overload_curve.txt v(out)
meas tran baseline   avg v(out) from=2n   to=5n
meas tran overloaded min v(out) from=5n   to=9.1n
meas tran fast_low   min v(out) from=9.1n to=100n
meas tran fast_high  max v(out) from=9.1n to=100n
let fast_low_mv  = (baseline - fast_low)  * 1e3
let fast_high_mv = (fast_high - baseline) * 1e3
meas tran in_peak_v  max v(xdut.xrx.i1) from=5n to=100n
let swing_v      = baseline - overloaded
print swing_v

tran 10p 40u 0 1n
meas tran tail_base  avg v(out) from=2n   to=5n
meas tran tail_low   min v(out) from=100n to=40u
meas tran tail_high  max v(out) from=100n to=40u
let tail_low_mv  = (tail_base - tail_low)  * 1e3
let tail_high_mv = (tail_high - tail_base) * 1e3

let fast_low_mv  = tran1.fast_low_mv
let fast_high_mv = tran1.fast_high_mv
let recovery_mv  = fast_low_mv
if fast_high_mv > recovery_mv
  let recovery_mv = fast_high_mv
end
if tail_low_mv > recovery_mv
  let recovery_mv = tail_low_mv
end
if tail_high_mv > recovery_mv
  let recovery_mv = tail_high_mv
end
print fast_low_mv fast_high_mv tail_low_mv tail_high_mv recovery_mv
.endc
.end
