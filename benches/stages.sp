* Kokpeak stage loop phase margins
* ============================================================================
*  stages.sp    Double-injection probes between f_k and o_k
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
xdut     pd out vdd vss o1 o2 o3 o4 o5 f1 f2 f3 f4 f5 hold hold nw nw drive drive kokpeak_rx_open
cload    out      vss  250f

* ----------------------------------------------------------------------------
*  Loop probes
* ----------------------------------------------------------------------------
* Stage k drives its output o_k, and its feedback resistor is the load at
* f_k. Each probe is a series voltage source and a current source into f_k,
* both idle unless stage k is measured.
vprobe1  f1  o1  dc 0  ac 0
vprobe2  f2  o2  dc 0  ac 0
vprobe3  f3  o3  dc 0  ac 0
vprobe4  f4  o4  dc 0  ac 0
vprobe5  f5  o5  dc 0  ac 0
iprobe1  vss f1  dc 0  ac 0
iprobe2  vss f2  dc 0  ac 0
iprobe3  vss f3  dc 0  ac 0
iprobe4  vss f4  dc 0  ac 0
iprobe5  vss f5  dc 0  ac 0

* ----------------------------------------------------------------------------
*  Measurements
* ----------------------------------------------------------------------------
* T = (Tv Ti - 1) / (Tv + Ti + 2), Tv = -v(o_k)/v(f_k) under voltage
* injection, Ti = i(vprobe_k) / (1 - i(vprobe_k)) under 1 A into f_k. The
* margin is taken at the first and the last fall through 0 dB, and the
* smaller is kept.
*
* A stage loop whose gain stays below 0 dB at every frequency cannot ring,
* so its margin is unbounded and it drops out of the least of five; its peak
* loop gain is printed instead. Below -60 dB the probe itself is taken as
* broken (an open feedback resistor reads so), and no figure is printed.
.control
set num_threads=1
save v(o1) v(o2) v(o3) v(o4) v(o5) v(f1) v(f2) v(f3) v(f4) v(f5)
+ i(vprobe1) i(vprobe2) i(vprobe3) i(vprobe4) i(vprobe5)

setplot new
set summary = $curplot
let broken   = 0
let crossing = 0
let negative = 0
let phase_margin_deg = 1000

foreach k 1 2 3 4 5
  alter vprobe$k acmag = 1
  ac dec 50 10meg 100g
  let tv = -v(o$k) / v(f$k)
  set voltage_run = $curplot
  alter vprobe$k acmag = 0

  alter iprobe$k acmag = 1
  ac dec 50 10meg 100g
  let ti   = i(vprobe$k) / (1 - i(vprobe$k))
  let t    = ({$voltage_run}.tv * ti - 1) / ({$voltage_run}.tv + ti + 2)
  let t_db = db(t)
  let t_ph = 180 / pi * cph(t)
  alter iprobe$k acmag = 0

  let gain = real(t[0])
  meas ac peak_db_$k max t_db
  let peak   = peak_db_$k
  let margin = 1000
  let unity  = 0
  if peak >= 0
    meas ac unity_first_$k when t_db=0 fall=1
    meas ac unity_last_$k  when t_db=0 fall=last
    meas ac phase_first_$k find t_ph at=unity_first_$k
    meas ac phase_last_$k  find t_ph at=unity_last_$k
    let unity  = unity_first_$k / 1e9
    let margin = 180 + phase_first_$k
    if phase_last_$k < phase_first_$k
      let margin = 180 + phase_last_$k
    end
  end
  set current_run = $curplot

  setplot $summary
  let stage_gain_$k    = {$current_run}.gain
  let stage_peak_db_$k = {$current_run}.peak
  print stage_gain_$k stage_peak_db_$k
  let margin = {$current_run}.margin
  let peak   = {$current_run}.peak
  let gain   = {$current_run}.gain
  if peak < -60
    let broken = broken + 1
    echo stage $k probe reads under -60 dB
  end
  if gain < 0
    let negative = negative + 1
  end
  if margin < 999
    let stage_unity_ghz_$k = {$current_run}.unity
    let stage_pm_deg_$k    = {$current_run}.margin
    print stage_unity_ghz_$k stage_pm_deg_$k
    let crossing = crossing + 1
    if margin < phase_margin_deg
      let phase_margin_deg = margin
    end
  else
    echo stage $k loop gain stays below 0 dB
  end
end

* A negative low-frequency T means positive feedback around that stage.
setplot $summary
if broken > 0
  echo phase_margin_deg is not printed because a stage probe reads no loop
else
  if negative > 0
    echo phase_margin_deg is not printed because a stage loop is positive feedback
  else
    if crossing = 0
      echo phase_margin_deg is not printed because no stage loop crosses 0 dB
    else
      print phase_margin_deg
    end
  end
end
.endc
.end
