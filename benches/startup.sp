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
* from its ramp at 0 V. The loops are closed as in kokpeak_rx. The
* photocurrent rises in the microsecond after the ramp: standing on an
* unpowered receiver, it lifts the input and the stage outputs into the
* forward-biased drains of their pfets (0.5 V at 1 uA, 0.7 V at 100 uA above
* a supply at 0 V), which is the junctions' clamp and no fault of the
* start-up circuits.
vground  vss      0    0
vsupply  vdd      vss  dc {vdd}  pwl(0 0 1u {vdd})
ipd      vss      junction  dc 1u  pwl(0 0 1u 0 2u 1u)
xpd      junction pd   vss  photodiode
xdut     pd out vdd vss o1 o2 o3 o4 o5 o1 o2 o3 o4 o5 hold hold nw nw drive drive kokpeak_rx_open
cload    out      vss  250f

* ----------------------------------------------------------------------------
*  Measurements
* ----------------------------------------------------------------------------
* Each run is judged against the receiver's operating point, and runs long
* enough to reach it: the output must end within 0.5 mV of it, nw within
* 1 mV and vddc within 0.5 mV, or no settling figure is printed. The output
* settles at the last time it is 5 mV away from its operating point, the
* well where nw is last 5 mV away and the header where vddc is last 2 mV
* away, so the three figures show which loop sets the output's settling.
*
* The maximum step is 50 ns. Away from the ramp and the release of the
* power-good hold nothing moves faster than the loops, and the step control
* takes small steps through both. A 10 ns step was run once against it and
* gave 34.785 against 34.757 us at ss_cold and 14.361 against 14.354 us at tt.
*
* The PTAT reference of bias_reference has a zero-current state.
* reference_up_us is the time its resistor voltage (ptat_source) first reaches
* 90% of its operating point, and its measure fails, voiding the run, if the
* reference never starts. substrate_peak_ua is the largest PNP collector
* current.
*
* The current that the well bias draws in the ramp is mostly the charge of
* the nw decoupling, not junction current, so the junction is judged by its
* forward bias. forward_peak_mv is the largest vdd - nw of the run and
* forward_final_mv its settled value. At the fast corners the settled value
* is near zero, so the peak is the forward bias that the ramp alone causes.
*
* Every node of the run is written to startup_1ua.raw and startup_100ua.raw,
* from which benches/startup.py takes the largest excursion of any node of
* the receiver beyond its supplies.
.control
set num_threads=1
set filetype=binary
save all

setplot new
set summary = $curplot

foreach ua 1 100
  alter ipd dc = {$ua}u
  alter @ipd[pwl] = [ 0 0 1u 0 2u {$ua}u ]
  op
  let target    = v(out)
  let well      = v(nw)
  let supply    = v(xdut.xrx.vddc)
  let reference = v(xdut.xreference.ptat_source)
  set op_run = $curplot

  tran 10n 150u 0 50n
  write startup_{$ua}ua.raw
  let last = length(v(out)) - 1
  let deviation        = abs(v(out) - {$op_run}.target)
  let well_deviation   = abs(v(nw) - {$op_run}.well)
  let supply_deviation = abs(v(xdut.xrx.vddc) - {$op_run}.supply)
  let final_mv         = deviation[last] * 1e3
  let well_final_mv    = well_deviation[last] * 1e3
  let vddc_final_mv    = supply_deviation[last] * 1e3
  let reached = 0
  if final_mv < 0.5
    if well_final_mv < 1
      if vddc_final_mv < 0.5
        let reached = 1
      end
    end
  end
  let settle = -1
  let well_settle = 0
  let supply_settle = 0
  meas tran last_away_{$ua}ua when deviation=5m cross=last
  meas tran well_away_{$ua}ua when well_deviation=5m cross=last
  meas tran supply_away_{$ua}ua when supply_deviation=2m cross=last
  if reached > 0
    let settle        = last_away_{$ua}ua * 1e6
    let well_settle   = well_away_{$ua}ua * 1e6
    let supply_settle = supply_away_{$ua}ua * 1e6
  end
  let reference_level = 0.9 * {$op_run}.reference
  meas tran reference_up_{$ua}ua when v(xdut.xreference.ptat_source)=reference_level rise=1
  let reference_up = reference_up_{$ua}ua * 1e6
  let substrate = abs(i(vsubstrate)) * 1e6
  meas tran substrate_max_{$ua}ua max substrate
  let substrate_peak = substrate_max_{$ua}ua
  let forward = (v(vdd) - v(nw)) * 1e3
  meas tran forward_max_{$ua}ua max forward
  let forward_peak  = forward_max_{$ua}ua
  let forward_final = forward[last]
  set current_run = $curplot

  setplot $summary
  let settle_{$ua}ua_us         = {$current_run}.settle
  let final_{$ua}ua_mv          = {$current_run}.final_mv
  let nw_final_{$ua}ua_mv       = {$current_run}.well_final_mv
  let vddc_final_{$ua}ua_mv     = {$current_run}.vddc_final_mv
  let reference_up_{$ua}ua_us   = {$current_run}.reference_up
  let substrate_peak_{$ua}ua_ua = {$current_run}.substrate_peak
  let forward_peak_{$ua}ua_mv   = {$current_run}.forward_peak
  let forward_final_{$ua}ua_mv  = {$current_run}.forward_final
  let nw_settle_{$ua}ua_us      = {$current_run}.well_settle
  let vddc_settle_{$ua}ua_us    = {$current_run}.supply_settle
  let settle                    = {$current_run}.settle
  print final_{$ua}ua_mv nw_final_{$ua}ua_mv vddc_final_{$ua}ua_mv
  print reference_up_{$ua}ua_us substrate_peak_{$ua}ua_ua
  print forward_peak_{$ua}ua_mv forward_final_{$ua}ua_mv
  if settle > 0
    print settle_{$ua}ua_us nw_settle_{$ua}ua_us vddc_settle_{$ua}ua_us
  else
    echo the receiver does not reach its operating point within the run at $ua uA
  end
end

setplot $summary
let settle_us = settle_1ua_us
if settle_100ua_us > settle_us
  let settle_us = settle_100ua_us
end
let nw_settle_us = nw_settle_1ua_us
if nw_settle_100ua_us > nw_settle_us
  let nw_settle_us = nw_settle_100ua_us
end
let vddc_settle_us = vddc_settle_1ua_us
if vddc_settle_100ua_us > vddc_settle_us
  let vddc_settle_us = vddc_settle_100ua_us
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
print reference_up_us substrate_peak_ua forward_peak_mv forward_excess_mv
if settle_1ua_us > 0
  if settle_100ua_us > 0
    print settle_us nw_settle_us vddc_settle_us
  end
end
.endc
.end
