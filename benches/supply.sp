* Kokpeak chain supply
* ============================================================================
*  supply.sp    Header loop, supply rejection and vddc ripple
* ============================================================================
.include ../spice/kokpeak_rx.spice
.include photodiode.spice
.include substrate_pnp.spice

* ----------------------------------------------------------------------------
*  Open receiver, photodiode and load
* ----------------------------------------------------------------------------
vground  vss      0    0
vsupply  vdd      vss  dc {vdd}  ac 0
ipd      vss      junction  dc 1u
iover    vss      junction  dc 0  pulse(0 2m 5n 100p 100p 900p)
xpd      junction pd   vss  photodiode
xdut     pd out vdd vss o1 o2 o3 o4 o5 o1 o2 o3 o4 o5 hold hold nw nw drive supply_drive kokpeak_rx_open
cload    out      vss  250f

* ----------------------------------------------------------------------------
*  Loop probe
* ----------------------------------------------------------------------------
* The well bias's header error (drive) reaches the header amplifier
* (supply_drive). A series voltage source and a current source into
* supply_drive take the two injections in turn.
vprobe   supply_drive  drive  dc 0  ac 0
iprobe   vss           supply_drive  dc 0  ac 0

* ----------------------------------------------------------------------------
*  Measurements
* ----------------------------------------------------------------------------
* The chain current is the header current less what the two replicas draw
* from vddc: each pfet half carries its reference current into Mref or
* Mref_up, and each feed carries the current of its nfet half. lower_ma and upper_ma
* give the two thresholds as chain current, each reference current times
* 5.17, the chain's pfet width over stage 1's. forward_mv is vddc - nw, the
* forward bias of the chain's sources.
*
* T = (Tv Ti - 1) / (Tv + Ti + 2), Tv = -v(drive)/v(supply_drive) under
* voltage injection, Ti = i(vprobe) / (1 - i(vprobe)) under 1 A into
* supply_drive. Where the header is fully on, the error OTA rests at its
* rail, the loop gain stays below 0 dB, and only peak_gain_db is printed.
* Elsewhere the margin is taken at the first and the last fall through 0 dB,
* and the smaller is kept.
.control
set num_threads=1
save v(vdd) v(out) v(nw) v(drive) v(supply_drive) v(xdut.xrx.vddc) i(vprobe)
+ @m.xdut.xrx.xsupply.xmheader.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xrx.xwell.xmref.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xrx.xwell.xmref_up.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xrx.xwell.xmreplica_n.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xrx.xwell.xmupper_n.msky130_fd_pr__nfet_01v8[id]

setplot new
set summary = $curplot

* Operating point
op
let header   = abs(@m.xdut.xrx.xsupply.xmheader.msky130_fd_pr__pfet_01v8[id])
let replicas = @m.xdut.xrx.xwell.xmref.msky130_fd_pr__nfet_01v8[id]
+ + @m.xdut.xrx.xwell.xmref_up.msky130_fd_pr__nfet_01v8[id]
+ + @m.xdut.xrx.xwell.xmreplica_n.msky130_fd_pr__nfet_01v8[id]
+ + @m.xdut.xrx.xwell.xmupper_n.msky130_fd_pr__nfet_01v8[id]
let vddc_v     = v(xdut.xrx.vddc)
let drop_mv    = (v(vdd) - v(xdut.xrx.vddc)) * 1e3
let well_mv    = (v(vdd) - v(nw)) * 1e3
let forward_mv = well_mv - drop_mv
let chain_ma   = (header - replicas) * 1e3
let lower_ma   = 5.17e3 * @m.xdut.xrx.xwell.xmref.msky130_fd_pr__nfet_01v8[id]
let upper_ma   = 5.17e3 * @m.xdut.xrx.xwell.xmref_up.msky130_fd_pr__nfet_01v8[id]
let drive_v    = v(drive)
set op_run = $curplot

* Loop gain
alter vprobe acmag = 1
ac dec 40 1 10g
let tv = -v(drive) / v(supply_drive)
set voltage_run = $curplot
alter vprobe acmag = 0

alter iprobe acmag = 1
ac dec 40 1 10g
let ti   = i(vprobe) / (1 - i(vprobe))
let t    = ({$voltage_run}.tv * ti - 1) / ({$voltage_run}.tv + ti + 2)
let t_db = db(t)
let t_ph = 180 / pi * cph(t)
alter iprobe acmag = 0

let gain   = real(t[0])
let margin = 1000
let unity  = 0
meas ac peak_db max t_db
let peak = peak_db
if peak > 0
  meas ac unity_first when t_db=0 fall=1
  meas ac unity_last  when t_db=0 fall=last
  meas ac phase_first find t_ph at=unity_first
  meas ac phase_last  find t_ph at=unity_last
  let unity  = unity_first / 1e3
  let margin = 180 + phase_first
  if phase_last < phase_first
    let margin = 180 + phase_last
  end
end
set loop_run = $curplot

* Supply rejection with the loop closed, in dB below the vdd ripple
alter vsupply acmag = 1
ac dec 20 100k 2g
meas ac out_1m    find vdb(out)            at=1meg
meas ac out_100m  find vdb(out)            at=100meg
meas ac out_1g    find vdb(out)            at=1g
meas ac vddc_1m   find vdb(xdut.xrx.vddc)  at=1meg
meas ac vddc_100m find vdb(xdut.xrx.vddc)  at=100meg
meas ac vddc_1g   find vdb(xdut.xrx.vddc)  at=1g
set rejection_run = $curplot
alter vsupply acmag = 0

* Ripple of vddc for the 2 mA, 1 ns input pulse
tran 5p 60n 0 20p
meas tran vddc_base avg v(xdut.xrx.vddc) from=2n to=5n
meas tran vddc_low  min v(xdut.xrx.vddc) from=5n to=60n
meas tran vddc_high max v(xdut.xrx.vddc) from=5n to=60n
let ripple = vddc_base - vddc_low
if vddc_high - vddc_base > ripple
  let ripple = vddc_high - vddc_base
end
let ripple_mv = ripple * 1e3
set ripple_run = $curplot

setplot $summary
let vddc_v                   = {$op_run}.vddc_v
let drop_mv                  = {$op_run}.drop_mv
let well_mv                  = {$op_run}.well_mv
let chain_ma                 = {$op_run}.chain_ma
let lower_ma                 = {$op_run}.lower_ma
let upper_ma                 = {$op_run}.upper_ma
let forward_mv               = {$op_run}.forward_mv
let drive_v                  = {$op_run}.drive_v
let peak_gain_db             = {$loop_run}.peak
let loop_gain_dc             = {$loop_run}.gain
let phase_margin_deg         = {$loop_run}.margin
let unity_khz                = {$loop_run}.unity
let rejection_out_1mhz_db    = -{$rejection_run}.out_1m
let rejection_out_100mhz_db  = -{$rejection_run}.out_100m
let rejection_out_1ghz_db    = -{$rejection_run}.out_1g
let rejection_vddc_1mhz_db   = -{$rejection_run}.vddc_1m
let rejection_vddc_100mhz_db = -{$rejection_run}.vddc_100m
let rejection_vddc_1ghz_db   = -{$rejection_run}.vddc_1g
let ripple_mv                = {$ripple_run}.ripple_mv
print vddc_v drop_mv well_mv forward_mv drive_v
print chain_ma lower_ma upper_ma
print rejection_out_1mhz_db rejection_out_100mhz_db rejection_out_1ghz_db
print rejection_vddc_1mhz_db rejection_vddc_100mhz_db rejection_vddc_1ghz_db
print ripple_mv peak_gain_db loop_gain_dc

* A negative T at 1 Hz means positive feedback.
if phase_margin_deg > 999
  echo phase_margin_deg and unity_khz are not printed because the header is fully on
else
  if loop_gain_dc > 0
    print unity_khz phase_margin_deg
  else
    echo phase_margin_deg is not printed because the loop is positive feedback
  end
end
.endc
.end
