* Kokpeak well-bias loop gain and phase margin
* ============================================================================
*  well_loop.sp    Double-injection probe between pull and nw
* ============================================================================
.include ../spice/kokpeak_rx.spice
.include photodiode.spice
.include substrate_pnp.spice

* ----------------------------------------------------------------------------
*  Open receiver, photodiode and load
* ----------------------------------------------------------------------------
vground  vss      0    0
vsupply  vdd      vss  {vdd}
ipd      vss      junction  dc 1u
xpd      junction pd   vss  photodiode
xdut     pd out vdd vss o1 o2 o3 o4 o5 o1 o2 o3 o4 o5 hold hold pull nw drive drive kokpeak_rx_open
cload    out      vss  250f

* ----------------------------------------------------------------------------
*  Loop probe
* ----------------------------------------------------------------------------
* The well bias drives nw through pull, and nw carries the decoupling, the
* replicas and the chain. A series voltage source and a current source into nw
* take the two injections in turn. The DC current through vprobe is the
* current that the well bias sinks from nw.
vprobe   nw       pull   dc 0  ac 0
iprobe   vss      nw     dc 0  ac 0

* ----------------------------------------------------------------------------
*  Measurements
* ----------------------------------------------------------------------------
* T = (Tv Ti - 1) / (Tv + Ti + 2), Tv = -v(pull)/v(nw) under voltage
* injection, Ti = i(vprobe) / (1 - i(vprobe)) under 1 A into nw. Where the
* well rests at vdd the sink is off, the loop gain stays below 0 dB, and only
* peak_gain_db is printed. Elsewhere the margin is taken at the first and the
* last fall through 0 dB, and the smaller is kept.
*
* The kit's PNP conducts far less than the pfet model's source junction at
* the same bias, so substrate_ua reads low. substrate_bound_ua takes the
* whole well current as base current at the top forward gain of 19.
.control
set num_threads=1
save v(vdd) v(pull) v(nw) i(vprobe) i(vsubstrate)

op
let well_mv            = (v(vdd) - v(nw)) * 1e3
let well_ua            = i(vprobe) * 1e6
let substrate_ua       = abs(i(vsubstrate)) * 1e6
let substrate_bound_ua = 19 * abs(i(vprobe)) * 1e6
print well_mv well_ua substrate_ua substrate_bound_ua

setplot new
set summary = $curplot

alter vprobe acmag = 1
ac dec 40 1 100meg
let tv = -v(pull) / v(nw)
set voltage_run = $curplot
alter vprobe acmag = 0

alter iprobe acmag = 1
ac dec 40 1 100meg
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
set current_run = $curplot

setplot $summary
let peak_gain_db     = {$current_run}.peak
let loop_gain_dc     = {$current_run}.gain
let phase_margin_deg = {$current_run}.margin
let unity_khz        = {$current_run}.unity
print peak_gain_db loop_gain_dc

* A negative T at 1 Hz means positive feedback.
if phase_margin_deg > 999
  echo phase_margin_deg and unity_khz are not printed because the well rests at vdd
else
  if loop_gain_dc > 0
    print unity_khz phase_margin_deg
  else
    echo phase_margin_deg is not printed because the loop is positive feedback
  end
end
.endc
.end
