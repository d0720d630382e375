* Kokpeak DC-restore loop gain and phase margin
* ============================================================================
*  dcr_loop.sp    Double-injection loop probe between ota and hold
* ============================================================================
.include ../spice/kokpeak_rx.spice
.include photodiode.spice

* ----------------------------------------------------------------------------
*  Open receiver, photodiode and load
* ----------------------------------------------------------------------------
vground  vss      0    0
vsupply  vdd      vss  {vdd}
ipd      vss      junction  dc 1u
xpd      junction pd   vss  photodiode
xdut     pd out vdd vss o1 o2 o3 o4 o5 o1 o2 o3 o4 o5 ota hold nw nw drive drive kokpeak_rx_open
cload    out      vss  250f

* ----------------------------------------------------------------------------
*  Loop probe
* ----------------------------------------------------------------------------
* The OTA output (ota) drives the hold node (hold). A series voltage source
* and a current source into hold take the two injections in turn.
vprobe   hold     ota  dc 0  ac 0
iprobe   vss      hold dc 0  ac 0

* ----------------------------------------------------------------------------
*  Measurements
* ----------------------------------------------------------------------------
* T = (Tv Ti - 1) / (Tv + Ti + 2), Tv = -v(ota)/v(hold) under voltage
* injection, Ti = i(vprobe) / (1 - i(vprobe)) under 1 A into hold. The
* margin is taken at the first and the last fall through 0 dB, and the
* smaller is kept. A margin starts at -1000 and keeps that value when its
* measure fails, as for a loop that never crosses 0 dB, and then
* phase_margin_deg is not printed. dc_gain is T at 1 Hz.
.control
set num_threads=1
save v(ota) v(hold) i(vprobe)

setplot new
set summary = $curplot

foreach ua 1 100
  alter ipd dc = {$ua}u

  alter vprobe acmag = 1
  ac dec 50 1 1g
  let tv = -v(ota) / v(hold)
  set voltage_run = $curplot
  alter vprobe acmag = 0

  alter iprobe acmag = 1
  ac dec 50 1 1g
  let ti   = i(vprobe) / (1 - i(vprobe))
  let t    = ({$voltage_run}.tv * ti - 1) / ({$voltage_run}.tv + ti + 2)
  let t_db = db(t)
  let t_ph = 180 / pi * cph(t)
  alter iprobe acmag = 0

  let margin = -1000
  let unity  = -1
  let gain   = real(t[0])
  meas ac unity_first_{$ua}ua when t_db=0 fall=1
  meas ac unity_last_{$ua}ua  when t_db=0 fall=last
  meas ac phase_first_{$ua}ua find t_ph at=unity_first_{$ua}ua
  meas ac phase_last_{$ua}ua  find t_ph at=unity_last_{$ua}ua
  let phase_first = phase_first_{$ua}ua
  let phase_last  = phase_last_{$ua}ua
  let unity  = unity_first_{$ua}ua / 1e3
  let margin = 180 + phase_first
  if phase_last < phase_first
    let margin = 180 + phase_last
  end
  set current_run = $curplot

  setplot $summary
  let dc_gain_{$ua}ua   = {$current_run}.gain
  let unity_{$ua}ua_khz = {$current_run}.unity
  let pm_{$ua}ua_deg    = {$current_run}.margin
  let margin            = {$current_run}.margin
  print dc_gain_{$ua}ua
  if margin > -999
    print unity_{$ua}ua_khz pm_{$ua}ua_deg
  else
    echo no 0 dB crossing at $ua uA
  end
end

* Least of the two ambient currents
setplot $summary
let dc_gain          = dc_gain_1ua
let unity_khz        = unity_1ua_khz
let phase_margin_deg = pm_1ua_deg
if dc_gain_100ua < dc_gain
  let dc_gain = dc_gain_100ua
end
if unity_100ua_khz < unity_khz
  let unity_khz = unity_100ua_khz
end
if pm_100ua_deg < phase_margin_deg
  let phase_margin_deg = pm_100ua_deg
end

* A negative T at 1 Hz means positive feedback.
print dc_gain
if phase_margin_deg < -999
  echo phase_margin_deg and unity_khz are not printed because the loop has no crossing
else
  if dc_gain > 0
    print unity_khz phase_margin_deg
  else
    echo phase_margin_deg is not printed because the loop is positive feedback
  end
end
.endc
.end
