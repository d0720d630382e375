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
added after the first circuit missed its bandwidth at ss_cold, and findings 20 to 22
from the first runs of the real-number model. Figures are from the runs named in
Section 2, with tia_chain extracted.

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
     - shift 2.80 to 3.51 mV, least sink current 14.4 uA
   * - 2
     - Static error budgeted with a 1 kohm transimpedance
     - dcop at ss_hot with a loop gain of 10: 20 to 22 mV
     - serious
     - Loop gain of 30 or more at both currents, from a long-channel OTA.
     - dcop at five corners (row op_shift), which prints the loop gain, sink gate and sink current
     - least T 38.3 (ff_hot), worst shift 4.27 mV (ss_hot)
   * - 3
     - Start-up too slow at the loop's bandwidth floor
     - startup at ss_cold and 1 uA with f_u = 20 kHz: 38 to 80 us
     - serious
     - Power-up preset of the hold node in dcr_sink from a copy of the sink, released by a res_high_po and MIM delay.
     - startup at every corner, 1 uA and 100 uA (row startup)
     - 8.6 us at tt, worst 38.7 us at ss_cold, where the well bias settles last. The 35 us budget is missed there, the 50 us limit is met
   * - 4
     - Stage loops unreachable inside the drawn core
     - stage_stability on the extracted tia_chain: no probe can reach Rf
     - serious
     - The far end of each feedback resistor is a port (f1 to f5), tied to its stage output in kokpeak_rx. kokpeak_rx_open brings the ties out for the benches.
     - stages on the extracted core (row stage_stability). A copy with one Rf halved was not run
     - 72.7 deg at tt, least 65.9 deg at ss_cold (stage 1). Stages 2 to 5 never cross 0 dB
   * - 5
     - Loop probe at the hold capacitor measures no crossover
     - dcr_loop: a voltage break with the capacitor on the load side reads T0 + jwRC
     - serious
     - Double-injection probes in dcr_loop (between ota and hold), stages and well_loop.
     - dcr_loop (row dcr_phase_margin)
     - crossover 44.1 and 76.2 kHz at tt, margin 81.3 deg, least 79.2 deg at ff_cold. A small loop step was not run
   * - 6
     - Bandwidth cliff at ss_hot from the ladder's damping
     - ac at ss_hot with L_T tuned for tt: about 1.2 GHz
     - serious
     - L_T chosen on the pulse response at tt, ss_cold and ff_cold, and checked for bandwidth at ss_hot.
     - ac at ss_hot, pulse at ff_cold, and the recorded L_T sweep (not built yet)
     - 1.83 GHz at ss_hot, 8.2 % at ff_cold
   * - 7
     - Overshoot budget against a Butterworth ladder alignment
     - pulse at tt: six Butterworth sections give 13.7 to 15 %
     - serious
     - Alignment chosen on the pulse response. The coils are 0.37, 0.94, 0.94 and 0.64 times the flat L_T of the extracted core at tt.
     - pulse at every corner (row overshoot)
     - 4.6 % at tt, worst 8.2 % at ff_cold
   * - 8
     - Transimpedance split fails at the low-resistor corners
     - ac at ff_cold with stage 1 at 500 ohm: 59.2 dBohm
     - serious
     - Transimpedance rests on Rf1 (1.18 kohm). Stages 2 to 5 set their gain by width ratios, so the transimpedance follows Rf1 alone.
     - ac at five corners (row transimpedance) and at the crossings (signoff/crossings.toml)
     - 66.2 dBohm at tt, least 62.7 dBohm at ff_hot and at ff, 85 C, 1.71 V
   * - 9
     - OTA output floor against the sink gate
     - ff_hot at 1 uA with an NMOS pair sized for ss_cold: the pair leaves saturation
     - serious with an NMOS pair
     - An NMOS pair was kept, because pfet_01v8 leaves no headroom at ss_cold. It is long (L = 6 um), and the sink is short and narrow so its gate stays at 0.69 V or more.
     - dcop and dcr_loop at ff_hot and ss_cold, printing the sink gate and the loop gain
     - sink gate 0.691 V (ff_hot, 1 uA) to 1.247 V (ss_hot, 100 uA) with T of 38 or more
   * - 10
     - Overload window blind to the loop's tail
     - overload at ff_cold: the tail peaks near 0.2 us, outside 3 to 20 ns
     - moderate
     - recovery_mv is the largest error from 3 ns after the pulse to 40 us.
     - overload at every corner (row overload_recovery)
     - 0.98 mV at tt, worst 1.14 mV at ff_cold
   * - 11
     - Start-up bench CPU time
     - startup at a 20 ps step: 5 to 15 minutes a corner
     - moderate
     - A 5 ns maximum step away from the supply ramp, checked once against 1 ns, and the extracted core's parallel fingers joined by m.
     - startup, and the time of the run in the sign-off log
     - 8.555 us at 5 ns against 8.556 us at 1 ns on the schematic. The whole run of signoff/kokpeak.toml took 4.4 minutes on 8 cores
   * - 12
     - Model without the DC-restore loop
     - model pulse trains at 100 uA: baseline 150 mV below the transistors
     - moderate
     - The model includes the loop as a first-order high-pass with its unity-gain frequency and sink range.
     - model bench (not built yet)
     - not run
   * - 13
     - Fast transistors with high resistors never simulated
     - with gm Rf stages, ff with resistors 17 % high gives 6.2 kohm and a 7.8 mV overload tail
     - serious
     - Later-stage gain set by width ratios, so the transimpedance follows Rf1 alone. ff with resistors high at -20 C and 85 C is a crossing of signoff/crossings.toml.
     - ac, pulse, overload and dcop at the crossings, in CI (signoff/crossings.toml)
     - 66.5 dBohm at ff, resistors high, -20 C, overload 1.00 mV, shift 3.07 mV
   * - 14
     - Gain split against resistor spread
     - at ss, -20 C and resistors 17 % low, resistors cost 8.1 dB of a (gm Rf) to the fourth split
     - serious
     - As finding 13.
     - As finding 13
     - 62.7 to 66.5 dBohm over the four crossings, overload 1.16 mV or less
   * - 15
     - Slow-corner budget too loose for the extracted row
     - ac at ss_cold, extracted: a stage-1 gm of 0.6 of tt leaves 1.29 to 1.45 GHz
     - serious
     - Well bias budgeted for a stage-1 gm of 0.8 of tt or more, its forward bias bounded by the well current, and the coils chosen again on the extracted core. The deep n-well of the chain nfets was not needed for the binding row.
     - ac at ss_cold on the schematic and extracted, and at ss, -20 C, resistors low in the crossings
     - stage-1 gm 0.82 of tt at ss_cold. 2.07 GHz on the schematic and 1.77 GHz extracted at ss_cold, 2.13 GHz extracted at ss, -20 C, resistors low. The 2.0 GHz stretch is missed extracted at ss_cold and ss_hot
   * - 16
     - The OTA's current limit does not bound the substrate current
     - startup at ss_hot with a 20 uA limit: about 0.4 mA into the substrate
     - serious
     - Sink limited below 1 uA (0.82 uA where it binds), and the kit's vertical PNP added at the chain's and replica's source area in well_loop and startup.
     - well_loop at every corner and crossing (rows substrate_current), startup at every corner (row substrate_startup)
     - 4.5 uA at ss_cold and 15.6 uA at ss, -20 C, resistors low, as 19 times the well current. Kit PNP in the ramp 1.6 uA or less. The kit's PNP reads about 35 times lower than the pfet junction, so the operating-point row takes the bound
   * - 17
     - Well-loop margin where the well rests at vdd
     - well_loop at tt and the fast corners: the loop gain never reaches 0 dB
     - moderate
     - The margin row is judged at ss_cold and ss_hot, where the loop regulates. Elsewhere the bench prints the well voltage and the peak loop gain.
     - well_loop at every corner (row well_phase_margin at the slow corners)
     - 70.8 deg at 31 kHz (ss_cold), 70.3 deg at 26 kHz (ss_hot). At tt and ff the well sits 0.1 to 0.7 mV below vdd with a peak loop gain of -40 to -44 dB
   * - 18
     - Replica mismatch sets the slow-corner current
     - ac at ss_cold over the mismatch run: a quarter-size replica costs about 0.1 GHz at 3 sigma
     - moderate
     - Replica of full stage-1 size, its 60 pfet units drawn as separate instances, and long mirror and OTA load devices.
     - ac at ss_cold over 30 samples (row bandwidth_mismatch_ss_cold)
     - 1.71 to 1.81 GHz, well sigma 7.6 mV, about 1.5 % of replica current at 0.2 % per mV
   * - 19
     - The model leaves the well out
     - model at ss_cold with nw at vdd: bandwidth 40 % off
     - moderate
     - The characterisation decks include well_bias, as the ladder solve does.
     - model bench at every corner, which prints the well voltage (rows model_agreement, model_bandwidth_corners)
     - well 628 mV below vdd at ss_cold in the model bench, model bandwidth within 0.61 % there
   * - 20
     - One-way sections miss the fast corners
     - model at ff_hot with the feedback of stages 2 to 5 folded by their gain: 7.0 GHz against 10.5 GHz, because the response lies 2 to 2.8 dB down from 5 to 10 GHz
     - serious
     - Every stage keeps its feedback resistor and capacitance between input and output and a lag on its Gm, and the whole network is one exact discrete form.
     - model bench at every corner (rows model_agreement at tt, model_bandwidth_corners)
     - 0.54 % at tt, 0.07 to 0.61 % over the five corners, transimpedance within 0.05 dB
   * - 21
     - CPU time of the long pulse train
     - 100 us at a 10 ps step: 10^7 steps of a 27-state network at about 800 multiply-adds each, about 17 minutes in Icarus at the measured 105 microseconds a step, and loops run thirty times slower than written-out code
     - moderate
     - Rows written out with macros, a 20 ps step (the discrete form is exact for straight-line photocurrent), and the chain held at its DC state between returns.
     - model_speed bench at tt (stretch row model_speed)
     - 971 times the transistors on the first microsecond (1193 in a scratch run), 100 us with 1000 returns in 33 s
   * - 22
     - A coil value slip passes the specification's rows
     - third coil entered as 9.2 nH for 2.9 nH: bandwidth 2.74 GHz and overshoot 6.5 % at tt, within their rows
     - moderate
     - The model holds the coils that the chain expects, so the agreement row compares the top level with them.
     - planted fault coil_digits_swapped (row model_agreement)
     - caught at 12.8 % against the 10 % limit

2. Runs
-------

The figures of Section 1 are from the CI run of commit 1d961c8 (.ci/run on a clean
clone, ``signoff run`` on signoff/kokpeak.toml and signoff/crossings.toml), with
tia_chain extracted from its layout and its parallel fingers joined. Every figure of
the transistor benches in that run equals the one of the earlier run of commit
ba004cf. The schematic figure of finding 15 is from ``signoff sim
signoff/kokpeak.toml ac --corner ss_cold --schematic`` of commit ba004cf, and the
stage-1 gm ratio from a scratch run of the schematic. The bandwidth of the first
circuit at ss_cold (1.14 GHz) is from the run of commit 00d074e. The folded model of
finding 20 and the speed ratio of 1193 are from scratch runs of the model bench.
