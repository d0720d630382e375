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
xdut     pd out vdd vss o1 o2 o3 o4 o5 o1 o2 o3 o4 o5 hold hold nw nw drive drive kokpeak_rx_open
cload    out      vss  250f

* ----------------------------------------------------------------------------
*  Measurements
* ----------------------------------------------------------------------------
* The settling time is the last time the output is 5 mV away from its
* operating point, and counts only if the output ends the run within 5 mV.
* The well and the header settle where nw stays within 5 mV and vddc within
* 2 mV of where the run ends, so the three figures show which loop sets the
* output's settling. A 5 ns maximum step was run once against this 10 ns
* step, and gave 18.571 us against 18.568 us at tt and 25.632 us against
* 25.632 us at ss_cold. The 10 ns step keeps the run under a minute with both
* replicas.
*
* The PTAT reference of bias_reference has a zero-current state.
* reference_up_us is the time its resistor voltage (ptat_source) first reaches
* 90% of its operating point, and its measure fails, voiding the run, if the
* reference never starts. substrate_peak_ua is the largest PNP collector
* current.
*
* The current that the well bias draws in the ramp is mostly the charge of
* the nw decoupling, not junction current, so the junction is judged by its
* forward bias. forward_peak_mv is the largest vdd - nw of the run and forward_final_mv
* its settled value. A peak at or below the settled value means the ramp draws
* no more junction current than the operating point that well_loop bounds.
* At the fast corners the settled value is near zero, so the peak is the
* forward bias that the ramp alone causes.
.control
set num_threads=1
save v(out) v(vdd) v(nw) v(xdut.xrx.vddc) v(xdut.xreference.ptat_source) i(vsubstrate)

setplot new
set summary = $curplot

foreach ua 1 100
  alter ipd dc = {$ua}u
  op
  let target    = v(out)
  let reference = v(xdut.xreference.ptat_source)
  set op_run = $curplot

  tran 10n 60u 0 10n
  let deviation = abs(v(out) - {$op_run}.target)
  let settle = -1
  let final_deviation = deviation[length(deviation) - 1]
  meas tran last_away_{$ua}ua when deviation=5m cross=last
  if final_deviation < 5m
    let settle = last_away_{$ua}ua * 1e6
  end
  let well_deviation = abs(v(nw) - v(nw)[length(v(nw)) - 1])
  meas tran well_away_{$ua}ua when well_deviation=5m cross=last
  let well_settle = well_away_{$ua}ua * 1e6
  let supply_deviation = abs(v(xdut.xrx.vddc) - v(xdut.xrx.vddc)[length(v(xdut.xrx.vddc)) - 1])
  meas tran supply_away_{$ua}ua when supply_deviation=2m cross=last
  let supply_settle = supply_away_{$ua}ua * 1e6
  let final_mv = final_deviation * 1e3
  let reference_level = 0.9 * {$op_run}.reference
  meas tran reference_up_{$ua}ua when v(xdut.xreference.ptat_source)=reference_level rise=1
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
  let well_settle_{$ua}ua_us    = {$current_run}.well_settle
  let vddc_settle_{$ua}ua_us    = {$current_run}.supply_settle
  print final_{$ua}ua_mv reference_up_{$ua}ua_us substrate_peak_{$ua}ua_ua
  print well_settle_{$ua}ua_us vddc_settle_{$ua}ua_us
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
let forward_peak_mv = forward_peak_1ua_mv
if forward_peak_100ua_mv > forward_peak_mv
  let forward_peak_mv = forward_peak_100ua_mv
end
let forward_excess_mv = forward_peak_1ua_mv - forward_final_1ua_mv
if forward_peak_100ua_mv - forward_final_100ua_mv > forward_excess_mv
  let forward_excess_mv = forward_peak_100ua_mv - forward_final_100ua_mv
end
let well_settle_us = well_settle_1ua_us
if well_settle_100ua_us > well_settle_us
  let well_settle_us = well_settle_100ua_us
end
let vddc_settle_us = vddc_settle_1ua_us
if vddc_settle_100ua_us > vddc_settle_us
  let vddc_settle_us = vddc_settle_100ua_us
end
print reference_up_us substrate_peak_ua forward_peak_mv forward_excess_mv
print well_settle_us vddc_settle_us
if settle_1ua_us > 0
  if settle_100ua_us > 0
    print settle_us
  end
end
.endc
.end
