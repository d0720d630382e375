.. ============================================================================
..  design_review.rst    Findings against the Kokpeak plan
.. ============================================================================

Kokpeak design review
=====================

1. Findings
-----------

The plan was reviewed before any design work by reviewers who were given only the
specification and the plan, and who worked concrete failing cases by hand. Each
finding is listed below with its failing case, its severity, the change made to the
plan, and the bench or run that covers it. Findings 13 and 14 came from a later
reading of the plan, findings 15 to 19 from the review of the well bias that was
added after the first circuit missed its bandwidth at ss_cold, findings 20 to 22
from the first runs of the real-number model, findings 23 to 29 from the review of
the chain supply, which was added to hold the chain current from the fast side, and
findings 30 to 42 from the review of the landed chain supply and of the plan for the
second channel and standby. Findings 24, 27 and 33 belong to the standby mode, which
is not built yet. Figures are from the runs named in Section 2, with tia_chain
extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 14 16 8 22 18 18

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Figure
   * - 1
     - Loop reference offset smaller than the chain's mismatch
     - op_shift_mismatch at tt and 1 uA with a replica reference: one sample in five cuts the sink off
     - serious
     - The loop senses the DC voltage across Rf1 through two matched RC low-passes. The designed offset sits in the OTA's mirror (three output units against two diode units), so only the OTA's own offset competes with it.
     - dcop with 30 mismatch samples (rows op_shift_mismatch and sink_standing_mismatch)
     - shift 2.73 to 3.31 mV, least sink current 14.2 uA
   * - 2
     - Static error budgeted with a 1 kohm transimpedance
     - dcop at ss_hot with a loop gain of 10: 20 to 22 mV
     - serious
     - Loop gain of 30 or more at both currents, from a long-channel OTA.
     - dcop at five corners (row op_shift), which prints the loop gain, sink gate and sink current
     - least T 40.0 (ss_cold), worst shift 4.25 mV (ss_hot)
   * - 3
     - Start-up too slow at the loop's bandwidth floor
     - startup at ss_cold and 1 uA with f_u = 20 kHz: 38 to 80 us
     - serious
     - Power-up preset of the hold node in dcr_sink from a copy of the sink, released by a res_high_po and MIM delay.
     - startup at every corner, 1 uA and 100 uA (row startup)
     - 20.3 us at tt, worst 26.2 us at ss_cold, within the 35 us budget with the three loops together
   * - 4
     - Stage loops unreachable inside the drawn core
     - stage_stability on the extracted tia_chain: no probe can reach Rf
     - serious
     - The far end of each feedback resistor is a port (f1 to f5), tied to its stage output in kokpeak_rx. kokpeak_rx_open brings the ties out for the benches.
     - stages on the extracted core (row stage_stability). A copy with one Rf halved was not run
     - 73.0 deg at tt, least 66.4 deg at ss_cold (stage 1). Stages 2 to 5 never cross 0 dB
   * - 5
     - Loop probe at the hold capacitor measures no crossover
     - dcr_loop: a voltage break with the capacitor on the load side reads T0 + jwRC
     - serious
     - Double-injection probes in dcr_loop (between ota and hold), stages and well_loop.
     - dcr_loop (row dcr_phase_margin)
     - crossover 44.1 and 76.0 kHz at tt, margin 81.3 deg, least 79.4 deg at ff_cold. A small loop step was not run
   * - 6
     - Bandwidth cliff at ss_hot from the ladder's damping
     - ac at ss_hot with L_T tuned for tt: about 1.2 GHz
     - serious
     - L_T chosen on the pulse response at every corner, and checked for bandwidth at ss_hot.
     - ac at ss_hot, pulse at ff_cold, and the recorded L_T sweep at the five corners (records/sweep_lt.txt)
     - 2.10 GHz at ss_hot, 9.96 % at ff_cold
   * - 7
     - Overshoot budget against a Butterworth ladder alignment
     - pulse at tt: six Butterworth sections give 13.7 to 15 %
     - serious
     - Alignment chosen on the pulse response. The coils are 0.69, 1.65, 1.65 and 0.77 times the flat L_T of the extracted core at tt.
     - pulse at every corner (row overshoot)
     - 7.95 % at tt, worst 9.96 % at ff_cold
   * - 8
     - Transimpedance split fails at the low-resistor corners
     - ac at ff_cold with stage 1 at 500 ohm: 59.2 dBohm
     - serious
     - Transimpedance rests on Rf1 (1.18 kohm). Stages 2 to 5 set their gain by width ratios, so the transimpedance follows Rf1 alone.
     - ac at five corners (row transimpedance) and at the crossings (signoff/crossings.toml)
     - 66.0 dBohm at tt, least 62.5 dBohm at ff_hot and at ff, 85 C, 1.71 V
   * - 9
     - OTA output floor against the sink gate
     - ff_hot at 1 uA with an NMOS pair sized for ss_cold: the pair leaves saturation
     - serious with an NMOS pair
     - An NMOS pair was kept, because pfet_01v8 leaves no headroom at ss_cold. It is long (L = 6 um), and the sink is short and narrow so its gate stays at 0.69 V or more.
     - dcop and dcr_loop at ff_hot and ss_cold, printing the sink gate and the loop gain
     - sink gate 0.698 V (ff_hot, 1 uA) to 1.247 V (ss_hot, 100 uA) with T of 40 or more
   * - 10
     - Overload window blind to the loop's tail
     - overload at ff_cold: the tail peaks near 0.2 us, outside 3 to 20 ns
     - moderate
     - recovery_mv is the largest error from 3 ns after the pulse to 40 us.
     - overload at every corner (row overload_recovery)
     - 0.97 mV at tt, worst 3.83 mV at ff_cold
   * - 11
     - Start-up bench CPU time
     - startup at a 20 ps step: 5 to 15 minutes a corner
     - moderate
     - A 10 ns maximum step away from the supply ramp, checked once against 5 ns (and the earlier 5 ns step against 1 ns), and the extracted core's parallel fingers joined by m.
     - startup, and the time of the run in the sign-off log
     - 18.571 us at 10 ns against 18.568 us at 5 ns at tt, about 45 s a corner. The whole CI run took 24 minutes on 8 cores
   * - 12
     - Model without the DC-restore loop
     - model pulse trains at 100 uA: baseline 150 mV below the transistors
     - moderate
     - The model includes the loop as a first-order high-pass with its unity-gain frequency and sink range.
     - model bench at every corner (row model_baseline)
     - baseline 0.20 mV from the transistors at tt and 100 uA, worst 0.31 mV at ss_cold
   * - 13
     - Fast transistors with high resistors never simulated
     - with gm Rf stages, ff with resistors 17 % high gives 6.2 kohm and a 7.8 mV overload tail
     - serious
     - Later-stage gain set by width ratios, so the transimpedance follows Rf1 alone. ff with resistors high at -20 C and 85 C is a crossing of signoff/crossings.toml.
     - ac, pulse, overload and dcop at the crossings, in CI (signoff/crossings.toml)
     - 65.7 dBohm at ff, resistors high, -20 C, overload 4.13 mV, shift 2.82 mV
   * - 14
     - Gain split against resistor spread
     - at ss, -20 C and resistors 17 % low, resistors cost 8.1 dB of a (gm Rf) to the fourth split
     - serious
     - As finding 13.
     - As finding 13
     - 62.5 to 65.7 dBohm over the four crossings, overload 4.13 mV or less
   * - 15
     - Slow-corner budget too loose for the extracted row
     - ac at ss_cold, extracted: a stage-1 gm of 0.6 of tt leaves 1.29 to 1.45 GHz
     - serious
     - Well bias budgeted for a stage-1 gm of 0.8 of tt or more, its forward bias bounded by the well current, and the coils chosen again on the extracted core. The deep n-well of the chain nfets was not needed for the binding row.
     - ac at ss_cold on the schematic and extracted, and at ss, -20 C, resistors low in the crossings
     - stage-1 gm 0.82 of tt at ss_cold before the chain supply. 2.00 GHz (1.996) extracted at ss_cold and 2.39 GHz at ss, -20 C, resistors low. The 2.0 GHz stretch is missed at ss_cold alone
   * - 16
     - The OTA's current limit does not bound the substrate current
     - startup at ss_hot with a 20 uA limit: about 0.4 mA into the substrate
     - serious
     - Sink limited below 1 uA (0.82 uA where it binds), and the kit's vertical PNP added at the chain's and replica's source area in well_loop and startup.
     - well_loop at every corner and crossing (rows substrate_current), startup at every corner (row substrate_startup)
     - 5.8 uA at ss_cold and 4.9 uA at ss, -20 C, resistors low, as 19 times the well current. Kit PNP in the ramp 1.65 uA or less. The kit's PNP reads about 35 times lower than the pfet junction, so the operating-point row takes the bound
   * - 17
     - Well-loop margin where the well rests at vdd
     - well_loop at tt and the fast corners: the loop gain never reaches 0 dB
     - moderate
     - The margin row is judged at ss_cold and ss_hot, where the loop regulates. Elsewhere the bench prints the well voltage and the peak loop gain.
     - well_loop at every corner (row well_phase_margin at the slow corners)
     - 75.8 deg at 25 kHz (ss_cold), 68.4 deg at 28 kHz (ss_hot). At tt and ff the well sits 0.07 to 0.1 mV below vdd with a peak loop gain of -24 to -33 dB
   * - 18
     - Replica mismatch sets the slow-corner current
     - ac at ss_cold over the mismatch run: a quarter-size replica costs about 0.1 GHz at 3 sigma
     - moderate
     - Replica of full stage-1 size, its 60 pfet units drawn as separate instances, and long mirror and OTA load devices.
     - ac at ss_cold over 30 samples (row bandwidth_mismatch_ss_cold)
     - 1.88 to 2.07 GHz, well sigma 13.8 mV, about 2.8 % of replica current, over the 1.5 % budget, because the lower threshold takes on the upper one's mismatch at ss_cold (listed in signoff/pending)
   * - 19
     - The model leaves the well out
     - model at ss_cold with nw at vdd: bandwidth 40 % off
     - moderate
     - The characterisation decks include well_bias, as the ladder solve does.
     - model bench at every corner, which prints the well voltage (rows model_agreement, model_bandwidth_corners)
     - well 639 mV below vdd at ss_cold in the model bench, model bandwidth within 0.90 % there
   * - 20
     - One-way sections miss the fast corners
     - model at ff_hot with the feedback of stages 2 to 5 folded by their gain: 7.0 GHz against 10.5 GHz, because the response lies 2 to 2.8 dB down from 5 to 10 GHz
     - serious
     - Every stage keeps its feedback resistor and capacitance between input and output and a lag on its Gm, and the whole network is one exact discrete form.
     - model bench at every corner (rows model_agreement at tt, model_bandwidth_corners)
     - 1.18 % at tt, 0.81 to 1.76 % over the five corners, transimpedance within 0.05 dB
   * - 21
     - CPU time of the long pulse train
     - 100 us at a 10 ps step: 10^7 steps of a 27-state network at about 800 multiply-adds each, about 17 minutes in Icarus at the measured 105 microseconds a step, and loops run thirty times slower than written-out code
     - moderate
     - Rows written out with macros, a 20 ps step (the discrete form is exact for straight-line photocurrent), and the chain held at its DC state between returns.
     - model_speed bench at tt (stretch row model_speed)
     - 3349 times the transistors on the first microsecond, 100 us with 1000 returns in 17 s
   * - 22
     - A coil value slip passes the specification's rows
     - third coil entered as 8.5 nH for 5.8 nH: within the specification's rows at every corner (overshoot 14.2 % at ff_cold)
     - moderate
     - First, the model held the coils that the chain expects, so the agreement row compared the top level with them. The model now reads its coils from the netlist that the transistors simulate, as the amended plan asks, so the slip reaches both, and the bandwidth ceiling and peaking rows at the fast corners catch it instead.
     - planted fault coil_digits_swapped_ceiling (row bandwidth_ceiling). The entry against model_agreement is no longer caught and is listed in signoff/pending
     - 6.32 GHz at ff_hot and 5.63 GHz at ff_cold against 5.5 GHz. model_agreement reads 1.38 % with the slip
   * - 23
     - Well pulled into forward bias while the chain is off
     - startup at tt and ff_cold, and standby: a replica on vddc that draws nothing lets the well OTA pull nw toward the collapsed vddc, about 60 uA into the substrate when vddc returns
     - serious
     - A power-good condition, three nfets in series that see the reference started and both replicas' nfet halves conducting, holds the well OTA's output low and clamps pull and drive to vdd, so nw rests at vdd and the header is fully on until the chain is up. The standby part of the fix belongs to the standby mode, which is not built yet.
     - startup at every corner (row substrate_startup), which prints the largest nw forward bias above its settled value. The standby bench is not built
     - kit PNP in the ramp 1.65 uA or less. nw dips 52 to 59 mV below vdd at tt and ff early in the ramp and then rests at vdd
   * - 24
     - DC-restore hold node winds up in standby
     - standby with en low, then high: the hold node runs to its rail and the output is about 100 mV off for 4.8 to 11.9 us
     - serious
     - Belongs to the standby mode, which is not built yet. en is not a port of the receiver.
     - standby bench (not built)
     - not run
   * - 25
     - One current threshold cannot hold the response at both fast corners
     - ac and pulse at ff_cold and ff_hot with one threshold: 2 to 2.6 dB of peaking at ff_cold. A PTAT reference over one resistor also follows the resistor corner, which put ff_cold at 6.5 mA and 2.39 dB with the chosen coils
     - serious
     - Two thresholds. The upper one is the difference of two weak-inversion references whose resistor corners cancel (n-diffusion against p-diffusion, and n-diffusion against res_high_po with generic poly), near 4.3, 5.9 and 7.8 mA of chain current at -20, 27 and 85 C. The lower one is the PTAT reference, cut at 0.98 of the upper one, and the well sink is turned off while the header drops.
     - ac and pulse at every corner and crossing (rows peaking, bandwidth_ceiling, overshoot), supply printing each corner's chain current and thresholds
     - ff_cold 4.49 mA, 4.16 GHz, 0.77 dB, 9.96 %. ff_hot 8.14 mA, 4.64 GHz, 0.52 dB. Peaking 0.77 dB or less and bandwidth 4.64 GHz or less at every corner and crossing
   * - 26
     - Header drop eats the slow corner's margin
     - ac at ss_cold with 15 mV across the header: about 2 % of bandwidth, and the package's 0.2 ohm another 6 mV in the two-channel top
     - moderate
     - A 7.5 mm header, 0.57 ohm fully on, whose gate capacitance enters the header loop. In the two-channel top each channel has its own pads (finding 32).
     - supply at ss_cold (row header_drop), ac at ss_cold, and crosstalk at ss_cold on the pads (row header_drop_package)
     - 4.17 mV at ss_cold on an ideal supply, 4.19 mV behind the pads. 1.94 GHz at ss_cold
   * - 27
     - The standby figures cannot be produced from kokpeak_rx
     - a standby bench on kokpeak_rx, whose ports are pd, out, vdd and vss
     - moderate
     - Belongs to the standby mode, which is not built yet.
     - standby bench (not built)
     - not run
   * - 28
     - The model characterised off the header's supply
     - model at ff_cold and tt characterised at vdd: the fast stages at the drawn core's 10 mA instead of 4.4 to 8 mA
     - moderate
     - The model bench's stage deck includes well_bias and chain_supply wired as in the receiver, holds vddc at AC ground there alone, checks vddc and the well voltage against the receiver's within 1 mV, and prints vddc beside the well voltage.
     - model bench at every corner (rows model_agreement, model_bandwidth_corners)
     - vddc 1.670 to 1.780 V, bandwidth within 0.81 to 1.76 %
   * - 29
     - Start-up already over its budget
     - startup at ss_cold: 38.7 us against the 35 us budget before a third loop joins the ramp
     - moderate
     - The startup bench prints the settling of each loop (output, nw and vddc). The header loop crosses over near 1.7 MHz at ff, so vddc settles even at tt, where the header sits near dropout.
     - startup at every corner (row startup, limit 50 us)
     - output 26.2 us at ss_cold, well 28.1 us there, vddc 29.2 us at tt, the last loop to settle
   * - 30
     - Two channels ring the package in the signal band
     - two receivers on one vdd and vss of 1 nH and 0.2 ohm each, a 2 mA start pulse at ss_cold: the return output moves -9.9 and +11.2 mV against 4 mV
     - serious
     - Each channel has its own vdd and vss pads, and its photodiode and load return to its on-chip vss. Each channel holds supply_decap between its vdd and vss, 490 pF of MIM in series with 2.5 ohm of res_high_po, which damps the pads' ring with the chip's capacitance. Only currents from bias_reference cross between the channels.
     - crosstalk at every corner, ss_cold included (rows crosstalk and start_ring)
     - return output moves 0.0023 mV or less. The start output is within 0.51 to 2.72 mV of its baseline from 3 ns after its own 2 mA pulse
   * - 31
     - Two headers cannot share one well bias
     - a second header on the same drive at ff_cold: the second chain takes 7.7 mA, 1.7 times the first, and overshoots by more than 20 %
     - serious
     - Each channel (kokpeak_channel) keeps its own replicas, well loop, header loop and vddc. The PTAT reference and the two threshold references with their start-up moved into bias_reference, which forms each threshold once and sources a 1:1 copy of each into each channel's own diodes, so both channels compare against the same thresholds.
     - channels over the 30-sample mismatch run at tt (rows transimpedance_difference_mismatch, delay_difference_mismatch), supply on each channel at every corner
     - delay difference 3.18 ps or less (sigma 1.60 ps). The transimpedance difference reaches 1.22 dB in one sample (sigma 0.42 dB) against 1 dB and is listed in signoff/pending
   * - 32
     - Header drop and package drop read as one
     - ss_cold, two channels through 0.4 ohm of package: 6.1 mV falls in the package, and vdd - vddc from the board reads 10.4 mV against the header's 5 mV budget
     - moderate
     - The crosstalk bench reads each header's drop from its channel's on-chip vdd and prints the drop across both pads beside it. The bandwidth is judged with the pads at every corner.
     - crosstalk at ss_cold (row header_drop_package) and at every corner (row bandwidth_package)
     - header 4.19 mV and pads 2.93 and 3.13 mV at ss_cold. 1.937 GHz at ss_cold on the pads against 1.940 GHz on an ideal supply
   * - 33
     - Standby as planned draws 474 uA and wakes as a full restart
     - operating point with vddc at 0 and the header's gate at vdd: 212 uA in the gate resistor and 260 uA in the references, and the power-good hold forces a 20 to 29 us start-up on wake-up
     - serious
     - Belongs to the standby mode, which is not built yet.
     - standby bench (not built)
     - not run
   * - 34
     - The finger merge multiplies the core's mismatch by the square root of the finger count
     - 40 nfets of 56 fingers at tt: 13.2 % current sigma with m alone against 1.9 % with mult beside it
     - serious
     - scripts/merge_fingers.py writes mult=N beside m=N. Its test compares 40 merged devices of 26 pfet fingers with 40 groups of separate fingers in one mismatch run, within three standard errors of the sigmas' ratio, and shows that m alone falls outside.
     - tests/test_merge_fingers.py, and every mismatch row
     - 2.0 % merged, 1.4 % separate, 8.1 % with m alone. The output level's sigma over 30 samples at tt fell from 20.5 to 6.4 mV
   * - 35
     - The well loop winds up during start-up at ss_cold
     - startup at ss_cold run to 400 us: control winds up to 1.40 V and nw comes back only at 60 us, unseen by a bench that judged against its own sample at 60 us
     - serious
     - A detector on the sink's source, at about a sixteenth of the OTA's bias current, holds the control node once the sink reaches its limit. The startup bench judges the output, nw and vddc against the operating point and prints each settling.
     - startup at every corner (row startup)
     - output 35.6 us and nw 48.1 us at ss_cold, the last to settle. The 35 us budget of the plan is missed by 0.6 us and listed in signoff/pending
   * - 36
     - A node of the well bias is pumped above vdd at power-up
     - startup at ss_cold: replica_p_up at 2.52 V with vdd at 1.71 V, poly_mirror at -0.45 V
     - serious
     - Weak pull-downs gated by the power-good wait, 2 pF on both replica nodes, a lift on poly_mirror while the references start, and reference_load, which gives the reference outputs of a single receiver the load of the absent channel. The startup bench saves every node and prints the largest excursion beyond the rails.
     - startup at every corner (row node_excursion, 0.3 V)
     - 0.048 to 0.064 V, the largest at ff_cold
   * - 37
     - The chain's sources sit 0.65 V forward of their well at ss_cold
     - supply and startup at ss_cold: vddc - nw settles at 635 to 655 mV
     - moderate
     - None to the design. The datasheet gives the forward bias and the substrate current at every corner and the tap rule that the layout will follow.
     - ac, well_loop and startup at every corner (rows substrate_current, substrate_startup)
     - 629 mV at ss_cold and 190 mV at ss_hot. Substrate current 4.71 uA bound at the operating point, 0.94 uA in the ramp
   * - 38
     - The upper threshold runs 3 to 6 % under its intent when cold
     - supply at -20, 0, 27, 50 and 85 C: 4.12 mA at -20 C at tt against 4.4 mA, and 3.5 % spread with the resistor corners at 85 C
     - minor
     - Three balances were tried (Kokpeak design notes, Section 4.19). Balancing both ends lifted ff_cold's overshoot to 11.3 % and its peaking to 0.90 dB, so the threshold holds ff_cold, ss_cold and 85 C instead, and the balance is listed in signoff/pending.
     - supply at every corner and crossing
     - 4.05 mA at -20 C and 7.99 mA at 85 C at tt, 8.5 % spread with the resistor corners at 85 C
   * - 39
     - Overshoot and peaking at ff_cold sit at their limits over mismatch
     - pulse and ac at ff_cold over 30 samples: overshoot up to 13.95 % (mean 9.95 %, sigma 1.74 %) and peaking up to 1.14 dB
     - serious
     - The upper threshold is formed once in bias_reference from larger weak-inversion pairs and mirrors, and reaches each channel through a 1:1 copy. Its sigma at ff_cold fell from 3.9 to 2.7 %. The coils were not moved.
     - pulse and ac at ff_cold over 30 samples (rows overshoot_mismatch_ff_cold, peaking_mismatch_ff_cold, chain_current_spread)
     - overshoot 6.5 to 10.3 %, peaking 0.42 to 0.73 dB, chain current sigma 2.75 % of its mean
   * - 40
     - A 2 mA return drives the input node 0.58 V above vdd
     - overload at ss_hot: stage 1's input at 2.29 V with vdd at 1.71 V
     - serious
     - A limiter in tia_input, a diode-connected 4 um nfet from in to fb, drawn in the core. It adds 3.3 fF at the input, 1.0 fF of it across Rf1, and costs tt 2.6 % of bandwidth.
     - overload at every corner and crossing (row input_peak, 1.95 V), crosstalk
     - 1.21 to 1.48 V, recovery 3.28 mV or less. vddc still moves 46 mV at ff_cold under the pulse (listed)
   * - 41
     - Walk of delay with amplitude
     - pulse at tt, 20 uA to 2 mA: 67 ps at 50 % of the output's own peak
     - minor
     - None to the design. The datasheet gives the walk table for the sensor's correction, and the crosstalk bench prints the walk of the return channel.
     - crosstalk at every corner (row walk, printed only)
     - 68.1 ps at tt, 48.7 to 111.6 ps over the corners
   * - 42
     - Output baseline spread over mismatch
     - pulse at ff_cold over 30 samples: baseline 744 to 813 mV (sigma 16.5 mV) with the merge's excess mismatch
     - minor
     - None to the design. The datasheet gives the output level at every corner and its spread over the mismatch run with the merge corrected, so the comparator behind can track it or be AC-coupled.
     - dcop over the 30-sample mismatch run at tt (row op_shift_mismatch), which prints the output level
     - 837 to 864 mV at tt, sigma 6.4 mV

2. Runs
-------

The figures of findings 30 to 42 are from the CI run of commit 5896b1d (.ci/run on a
clean clone with an empty HOME, ``signoff run`` on every configuration in signoff/),
with tia_chain extracted from its layout and its parallel fingers joined with mult,
and every other cell from its schematic. The failing cases are the review's own, from
copies of the CI decks of commit ea7c4c0. The sigma of the merged fingers is from the
test of the finger merge. The output level's sigma before the merge was corrected and
the threshold's sigma at ff_cold before and after are from scratch runs of the dcop
and supply benches while the repairs were made (Kokpeak design notes, Sections 5.5
and 4.19). The figures of finding 26 are from the same CI run of commit 5896b1d.

The figures of findings 1 to 29 are from the CI run of commit 3b65caf (.ci/run on a clean
clone with an empty HOME, ``signoff run`` on signoff/kokpeak.toml and
signoff/crossings.toml), with tia_chain extracted from its layout and its parallel
fingers joined, and dcr_filter, dcr_ota, dcr_sink, well_bias and chain_supply from
their schematics. The L_T sweep is the record of commit 914b0a3. The coil slip's
figures are from the run of its fault in the same CI run (model agreement) and from a
scratch run of the ac and pulse benches at every corner with the slip (5.63 GHz and
14.2 % at ff_cold). The schematic figure and the stage-1 gm ratio of finding 15 are
from runs of commit ba004cf, before the chain supply. The bandwidth of the first
circuit at ss_cold (1.14 GHz) is from the run of commit 00d074e. The failing case of
finding 25 with a threshold that followed the resistor corner is from a scratch run
of the ac and pulse benches before the two references (Kokpeak design notes,
Section 4.10).
