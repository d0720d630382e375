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
plan, and the bench or run that covers it. Figures are from the schematic at the
typical corner, from the run named in Section 3.

.. list-table::
   :header-rows: 1
   :widths: 4 14 16 8 22 18 18

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - At tt
   * - 1
     - Loop reference offset smaller than the chain's mismatch
     - op_shift_mismatch at tt and 1 uA with a replica reference: one sample in five cuts the sink off
     - serious
     - The loop senses the DC voltage across Rf1 through two matched RC low-passes. The designed offset sits in the OTA's mirror (three output units against two diode units), so only the OTA's own offset competes with it.
     - dcop with 30 mismatch samples (rows op_shift_mismatch and sink_standing_mismatch)
     - shift 2.86 to 3.30 mV, least sink current 13.6 uA
   * - 2
     - Static error budgeted with a 1 kohm transimpedance
     - dcop at ss_hot with a loop gain of 10: 20 to 22 mV
     - serious
     - Loop gain of 30 or more at both currents, from a long-channel OTA.
     - dcop at five corners (row op_shift), which prints the loop gain, sink gate and sink current
     - T = 41.9 at 1 uA and 74.7 at 100 uA, shift 3.07 mV. Least T over corners 38.3 (ff_hot), worst shift 4.17 mV (ss_hot)
   * - 3
     - Start-up too slow at the loop's bandwidth floor
     - startup at ss_cold and 1 uA with f_u = 20 kHz: 38 to 80 us
     - serious
     - Power-up preset of the hold node in dcr_sink from a copy of the sink, released by a res_high_po and MIM delay.
     - startup at every corner, 1 uA and 100 uA (row startup)
     - 8.5 us, worst 13.9 us at ss_hot
   * - 4
     - Stage loops unreachable inside the drawn core
     - stage_stability on the extracted tia_chain: no probe can reach Rf
     - serious
     - The far end of each feedback resistor is a port (f1 to f5), tied to its stage output in kokpeak_rx. kokpeak_rx_open brings the ties out for the benches.
     - stages (row stage_stability). The copy with one Rf halved comes with the planted faults
     - 73.6 deg (stage 1). Stages 2 to 5 have a peak loop gain of -24 to -37 dB and never cross 0 dB
   * - 5
     - Loop probe at the hold capacitor measures no crossover
     - dcr_loop: a voltage break with the capacitor on the load side reads T0 + jwRC
     - serious
     - Double-injection probes in dcr_loop (between ota and hold) and stages.
     - dcr_loop (row dcr_phase_margin)
     - crossover 44.1 kHz at 1 uA and 76.1 kHz at 100 uA, margin 81.3 deg. A small loop step without overshoot was run outside the benches only
   * - 6
     - Bandwidth cliff at ss_hot from the ladder's damping
     - ac at ss_hot with L_T tuned for tt: about 1.2 GHz
     - serious
     - L_T chosen on the pulse response, checked for bandwidth at ss_hot and for overshoot at ff_cold.
     - ac at ss_hot, pulse at ff_cold, and the recorded L_T sweep (not built yet)
     - 1.98 GHz at ss_hot, 11.8 % at ff_cold
   * - 7
     - Overshoot budget against a Butterworth ladder alignment
     - pulse at tt: six Butterworth sections give 13.7 to 15 %
     - serious
     - Alignment chosen on the pulse response. Sections 1 and 4 use 0.6 L_T and sections 2 and 3 use 0.9 L_T of the flat solve.
     - pulse at every corner (row overshoot)
     - 5.1 %, worst 11.8 % at ff_cold
   * - 8
     - Transimpedance split fails at the low-resistor corners
     - ac at ff_cold with stage 1 at 500 ohm: 59.2 dBohm
     - serious
     - Transimpedance rests on Rf1 (1.18 kohm). Stages 2 to 5 set their gain by transconductance ratios, so the transimpedance follows Rf1 alone.
     - ac at five corners (row transimpedance) and at the crossings (signoff/crossings.toml)
     - 66.1 dBohm, least 62.7 dBohm at ff_hot and 62.2 dBohm at ss, -20 C, resistors low
   * - 9
     - OTA output floor against the sink gate
     - ff_hot at 1 uA with an NMOS pair sized for ss_cold: the pair leaves saturation
     - serious with an NMOS pair
     - An NMOS pair was kept, because pfet_01v8 leaves no headroom at ss_cold. It is long (L = 6 um), and the sink is short and narrow so its gate stays at 0.69 V or more.
     - dcop and dcr_loop at ff_hot and ss_cold, printing the sink gate and the loop gain
     - sink gate 0.743 V (1 uA) and 1.171 V (100 uA). Range over corners 0.691 V (ff_hot, 1 uA) to 1.250 V (ss_cold, 100 uA) with T of 38 or more
   * - 10
     - Overload window blind to the loop's tail
     - overload at ff_cold: the tail peaks near 0.2 us, outside 3 to 20 ns
     - moderate
     - recovery_mv is the largest error from 3 ns after the pulse to 40 us.
     - overload at every corner (row overload_recovery)
     - 0.98 mV, worst 1.13 mV at ff_cold
   * - 11
     - Start-up bench CPU time
     - startup at a 20 ps step: 5 to 15 minutes a corner
     - moderate
     - 1 ns maximum step away from the supply ramp, checked once against 0.2 ns.
     - startup, and the time of each run in the sign-off log
     - 8.5186 us at 1 ns against 8.5183 us at 0.2 ns, 20 s a run
   * - 12
     - Model without the DC-restore loop
     - model pulse trains at 100 uA: baseline 150 mV below the transistors
     - moderate
     - The model includes the loop as a first-order high-pass with its unity-gain frequency and sink range.
     - model bench (not built yet)
     - not run

2. Cases from the second reading
--------------------------------

A second reading of the plan against the specification raised the cases below.
Each was checked with the shortest simulation that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 18 22 26 30

   * - No.
     - Case
     - Result
     - Fix
     - Figures
   * - 1
     - The crossing of fast transistors with high resistors is never simulated
     - Held for the plan, where Zt follows Rf to the fifth power, so ff with resistors 17% high reaches 6.2 kohm and an overload tail of 7.8 mV.
     - Later-stage gain set by transconductance ratios, and a configuration of resistor crossings (ff with resistors high at -20 C and 85 C and 1.89 V, ss with resistors low at -20 C) holding transimpedance, overshoot, overload and shift.
     - 66.5 dBohm at ff, resistors high, -20 C against 63.7 dBohm at ff_cold, a change of 2.8 dB where Rf1 alone moves 2.45 dB (an operating point of Rf1 at both corners, outside the sign-off run). Overload 0.99 mV, shift 3.05 mV
   * - 2
     - The gain split cannot hold both the transimpedance floor and overload recovery over resistor spread
     - Held for the plan's gm Rf stages, by the same arithmetic.
     - As for case 1. The transimpedance rests on Rf1, and the gain of stages 2 to 5 on width ratios.
     - 62.2 to 68.5 dBohm over the five corners and the three crossings, overload 1.13 mV or less

3. Runs
-------

The figures of Section 1 and the five corners are from the run ``signoff run
signoff/kokpeak.toml`` of commit 00d074e, and those of Section 2 from ``signoff run
signoff/crossings.toml`` of the same commit. Every figure is from the schematic with
estimated wire loads. No layout is drawn yet, so no figure is extracted.
