* Kokpeak receiver start-up from a supply ramp
* ============================================================================
*  startup.sp    Settling after a 1 us supply ramp
* ============================================================================
.include ../spice/kokpeak_rx.spice
.include photodiode.spice
.include substrate_pnp.spice

* ----------------------------------------------------------------------------
*  Receiver, photodiode and load
* ----------------------------------------------------------------------------
* The operating point takes the supply's DC value and the transient starts
* from its ramp at 0 V. The loops are closed as in kokpeak_rx.
vground  vss      0    0
vsupply  vdd      vss  dc {vdd}  pwl(0 0 1u {vdd})
ipd      vss      junction  dc 1u
xpd      junction pd   vss  photodiode
xdut     pd out vdd vss o1 o2 o3 o4 o5 o1 o2 o3 o4 o5 hold hold nw nw kokpeak_rx_open
cload    out      vss  250f

* ----------------------------------------------------------------------------
*  Measurements
* ----------------------------------------------------------------------------
* The settling time is the last time the output is 5 mV away from its
* operating point, and counts only if the output ends the run within 5 mV.
* A 1 ns maximum step was run once against this 5 ns step, and gave 8.556 us
* against 8.555 us at tt and 19.558 us against 19.559 us at ss_cold. The
* 5 ns step keeps the run under a minute with the well bias's replica.
*
* The well bias's PTAT reference has a zero-current state. reference_up_us is
* the time its resistor voltage (ptat_source) first reaches 90% of its
* operating point, and its measure fails, voiding the run, if the reference
* never starts. substrate_peak_ua is the largest PNP collector current.
*
* The current that the well bias draws in the ramp is mostly the charge of
* the nw decoupling, not junction current, so the junction is judged by its
* forward bias. forward_peak_mv is the largest vdd - nw of the run and forward_final_mv
* its settled value. A peak at or below the settled value means the ramp draws
* no more junction current than the operating point that well_loop bounds.
.control
set num_threads=1
save v(out) v(vdd) v(nw) v(xdut.xwell.ptat_source) i(vsubstrate)

setplot new
set summary = $curplot

foreach ua 1 100
  alter ipd dc = {$ua}u
  op
  let target    = v(out)
  let reference = v(xdut.xwell.ptat_source)
  set op_run = $curplot

  tran 5n 60u 0 5n
  let deviation = abs(v(out) - {$op_run}.target)
  let settle = -1
  let final_deviation = deviation[length(deviation) - 1]
  meas tran last_away_{$ua}ua when deviation=5m cross=last
  if final_deviation < 5m
    let settle = last_away_{$ua}ua * 1e6
  end
  let final_mv = final_deviation * 1e3
  let reference_level = 0.9 * {$op_run}.reference
  meas tran reference_up_{$ua}ua when v(xdut.xwell.ptat_source)=reference_level rise=1
  let reference_up = reference_up_{$ua}ua * 1e6
  let substrate = abs(i(vsubstrate)) * 1e6
  meas tran substrate_max_{$ua}ua max substrate
  let substrate_peak = substrate_max_{$ua}ua
  let forward = (v(vdd) - v(nw)) * 1e3
  meas tran forward_max_{$ua}ua max forward
  let forward_peak  = forward_max_{$ua}ua
  let forward_final = forward[length(forward) - 1]
  set current_run = $curplot

  setplot $summary
  let settle_{$ua}ua_us         = {$current_run}.settle
  let final_{$ua}ua_mv          = {$current_run}.final_mv
  let reference_up_{$ua}ua_us   = {$current_run}.reference_up
  let substrate_peak_{$ua}ua_ua = {$current_run}.substrate_peak
  let forward_peak_{$ua}ua_mv   = {$current_run}.forward_peak
  let forward_final_{$ua}ua_mv  = {$current_run}.forward_final
  let settle                    = {$current_run}.settle
  print final_{$ua}ua_mv reference_up_{$ua}ua_us substrate_peak_{$ua}ua_ua
  print forward_peak_{$ua}ua_mv forward_final_{$ua}ua_mv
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
let reference_up_us = reference_up_1ua_us
if reference_up_100ua_us > reference_up_us
  let reference_up_us = reference_up_100ua_us
end
let substrate_peak_ua = substrate_peak_1ua_ua
if substrate_peak_100ua_ua > substrate_peak_ua
  let substrate_peak_ua = substrate_peak_100ua_ua
end
let forward_excess_mv = forward_peak_1ua_mv - forward_final_1ua_mv
if forward_peak_100ua_mv - forward_final_100ua_mv > forward_excess_mv
  let forward_excess_mv = forward_peak_100ua_mv - forward_final_100ua_mv
end
print reference_up_us substrate_peak_ua forward_excess_mv
if settle_1ua_us > 0
  if settle_100ua_us > 0
    print settle_us
  end
end
.endc
.end
