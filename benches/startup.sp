* Kokpeak receiver start-up from a supply ramp
* ============================================================================
*  startup.sp    Settling after a 1 us supply ramp
* ============================================================================
.include ../spice/kokpeak_rx.spice
.include photodiode.spice

* ----------------------------------------------------------------------------
*  Receiver, photodiode and load
* ----------------------------------------------------------------------------
* The operating point takes the supply's DC value and the transient starts
* from its ramp at 0 V.
vground  vss      0    0
vsupply  vdd      vss  dc {vdd}  pwl(0 0 1u {vdd})
ipd      vss      junction  dc 1u
xpd      junction pd   vss  photodiode
xdut     pd out vdd vss kokpeak_rx
cload    out      vss  250f

* ----------------------------------------------------------------------------
*  Measurements
* ----------------------------------------------------------------------------
* The settling time is the last time the output is 5 mV away from its
* operating point, and counts only if the output ends the run within 5 mV.
* A 0.2 ns maximum step was run once at tt against this 1 ns step, and gave
* 8.518 us against 8.519 us.
.control
set num_threads=1
save v(out)

setplot new
set summary = $curplot

foreach ua 1 100
  alter ipd dc = {$ua}u
  op
  let target = v(out)
  set op_run = $curplot

  tran 1n 60u 0 1n
  let deviation = abs(v(out) - {$op_run}.target)
  let settle = -1
  let final_deviation = deviation[length(deviation) - 1]
  meas tran last_away_{$ua}ua when deviation=5m cross=last
  if final_deviation < 5m
    let settle = last_away_{$ua}ua * 1e6
  end
  let final_mv = final_deviation * 1e3
  set current_run = $curplot

  setplot $summary
  let settle_{$ua}ua_us = {$current_run}.settle
  let final_{$ua}ua_mv  = {$current_run}.final_mv
  let settle            = {$current_run}.settle
  print final_{$ua}ua_mv
  if settle > 0
    print settle_{$ua}ua_us
  else
    echo the output does not settle within 5 mV at $ua uA
  end
end

setplot $summary
let settle_us = settle_1ua_us
if settle_100ua_us > settle_us
  let settle_us = settle_100ua_us
end
if settle_1ua_us > 0
  if settle_100ua_us > 0
    print settle_us
  end
end
.endc
.end
