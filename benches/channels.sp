* Kokpeak two-channel receiver matching
* ============================================================================
*  channels.sp    Gain and delay of both channels, and their drift
* ============================================================================
.include ../spice/kokpeak_rx2.spice
.include photodiode.spice
.include package.spice

* ----------------------------------------------------------------------------
*  Receiver on its package
* ----------------------------------------------------------------------------
* Each channel's vdd and vss reach the chip through a bond wire and pad of
* their own. Each photodiode and each load returns to its channel's on-chip
* vss, and every output is read against that vss.
vground          board_vss     0          0
vsupply_start    board_start   board_vss  {vdd}
vsupply_return   board_return  board_vss  {vdd}
xpad_vdd_start   board_start   vdd_start  package
xpad_vss_start   board_vss     vss_start  package
xpad_vdd_return  board_return  vdd_return package
xpad_vss_return  board_vss     vss_return package

xdut   pd_start pd_return out_start out_return vdd_start vss_start vdd_return vss_return kokpeak_rx2
xpd_start        junction_start  pd_start  vss_start  photodiode
xpd_return       junction_return pd_return vss_return photodiode
cload_start      out_start   vss_start   250f
cload_return     out_return  vss_return  250f

* ----------------------------------------------------------------------------
*  Stimulus
* ----------------------------------------------------------------------------
* 1 uA ambient on both, and the same 20 uA, 1 ns return on both at once,
* whose leading edge passes its 50 % point at 5.05 ns.
ipd_start        vss_start   junction_start   dc 1u  ac 0
ipd_return       vss_return  junction_return  dc 1u  ac 0
ireturn_start    vss_start   junction_start   dc 0   pulse(0 20u 5n 100p 100p 900p)
ireturn_return   vss_return  junction_return  dc 0   pulse(0 20u 5n 100p 100p 900p)

* ----------------------------------------------------------------------------
*  Measurements
* ----------------------------------------------------------------------------
* A channel's delay runs from the input's 50 % point to the output's fall
* through half its own peak excursion from the baseline. The drift repeats
* the delays at -20 C and at 85 C in the same run, so the mismatch sample
* stays the same, and keeps the corner's process and supply.
.control
set num_threads=1
save v(out_start) v(out_return) v(vss_start) v(vss_return)

setplot new
set summary = $curplot

* Transimpedance at 100 MHz
alter ipd_start acmag = 1
ac lin 1 100meg 100meg
let zt_start = db(v(out_start) - v(vss_start))
set start_run = $curplot
alter ipd_start acmag = 0
alter ipd_return acmag = 1
ac lin 1 100meg 100meg
let zt_return = db(v(out_return) - v(vss_return))
set return_run = $curplot
alter ipd_return acmag = 0

* Delays at the corner's temperature (run 0), then at -20 C and at 85 C
foreach run 0 1 2
  if $run = 1
    option temp = -20
  end
  if $run = 2
    option temp = 85
  end
  tran 1p 12n 0 5p
  let out_s = v(out_start) - v(vss_start)
  let out_r = v(out_return) - v(vss_return)
  meas tran base_s avg out_s from=2n to=5n
  meas tran base_r avg out_r from=2n to=5n
  meas tran peak_s min out_s from=5n to=11n
  meas tran peak_r min out_r from=5n to=11n
  let half_s = (base_s + peak_s) / 2
  let half_r = (base_r + peak_r) / 2
  meas tran cross_s when out_s=half_s fall=1 from=5n
  meas tran cross_r when out_r=half_r fall=1 from=5n
  let delay_s = (cross_s - 5.05n) * 1e12
  let delay_r = (cross_r - 5.05n) * 1e12
  let swing_s = (base_s - peak_s) * 1e3
  let swing_r = (base_r - peak_r) * 1e3
  set delay_run_{$run} = $curplot
end

* Summary: differences are return less start, printed as magnitudes too
setplot $summary
let zt_start_dbohm       = {$start_run}.zt_start
let zt_return_dbohm      = {$return_run}.zt_return
let delay_start_ps       = {$delay_run_0}.delay_s
let delay_return_ps      = {$delay_run_0}.delay_r
let swing_start_mv       = {$delay_run_0}.swing_s
let swing_return_mv      = {$delay_run_0}.swing_r
let zt_offset_db         = zt_return_dbohm - zt_start_dbohm
let delay_offset_ps      = delay_return_ps - delay_start_ps
let cold_offset_ps       = {$delay_run_1}.delay_r - {$delay_run_1}.delay_s
let hot_offset_ps        = {$delay_run_2}.delay_r - {$delay_run_2}.delay_s
let drift_offset_ps      = hot_offset_ps - cold_offset_ps
let zt_difference_db     = abs(zt_offset_db)
let delay_difference_ps  = abs(delay_offset_ps)
let drift_ps             = abs(drift_offset_ps)
let zt_dbohm             = zt_start_dbohm
if zt_return_dbohm < zt_dbohm
  let zt_dbohm = zt_return_dbohm
end
print zt_start_dbohm zt_return_dbohm zt_offset_db zt_dbohm
print swing_start_mv swing_return_mv delay_start_ps delay_return_ps delay_offset_ps
print cold_offset_ps hot_offset_ps drift_offset_ps
print zt_difference_db delay_difference_ps drift_ps
.endc
.end
