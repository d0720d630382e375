* Kokpeak receiver transimpedance and bandwidth
* ============================================================================
*  ac.sp    Transimpedance, bandwidth and peaking
* ============================================================================
.include ../spice/kokpeak_rx.spice
.include photodiode.spice

* ----------------------------------------------------------------------------
*  Receiver, photodiode and load
* ----------------------------------------------------------------------------
vground  vss      0    0
vsupply  vdd      vss  {vdd}
ipd      vss      junction  dc 1u  ac 1
xpd      junction pd   vss  photodiode
xdut     pd out vdd vss kokpeak_rx
cload    out      vss  250f

* ----------------------------------------------------------------------------
*  Measurements
* ----------------------------------------------------------------------------
* The bandwidth is taken 3 dB below the 100 MHz level, which lies well above
* the DC-restore corner, at the first fall below it.
.control
set num_threads=1
save v(out) v(vdd) v(xdut.nw) v(xdut.xrx.vddc)

* Well voltage below vdd and the chain supply
op
let well_mv = (v(vdd) - v(xdut.nw)) * 1e3
let vddc_v  = v(xdut.xrx.vddc)
print well_mv vddc_v

ac dec 100 1meg 20g

let zt_db  = db(v(out))
set wr_singlescale
set wr_vecnames
wrdata ac_curve.txt zt_db
meas ac zt_100m  find zt_db at=100meg
let zt_rel = zt_db - zt_100m
meas ac f_3db    when zt_rel=-3 fall=1 from=100meg
meas ac zt_peak  max  zt_db  from=100meg to=20g

let zt_100mhz_dbohm = zt_100m
let bw_ghz          = f_3db / 1e9
let peaking_db      = zt_peak - zt_100m
print zt_100mhz_dbohm bw_ghz peaking_db
.endc
.end
