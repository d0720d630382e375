.. ============================================================================
..  notes.rst    Design failures met on the way, with cause and fix
.. ============================================================================

Kokpeak design notes
====================

Each entry below is a failure met while the circuit was built, with its cause
and the fix that was kept. Figures are from the schematic, in the scratch runs that
found them, unless a run of the sign-off configuration is named.

1. Signal chain
---------------

1.1 Gain stages below unity
   The first gain stages (2 kohm feedback, loads near 24 um, a width ratio of 1.25)
   gave a gain of 0.78 to 0.93, because 1/Rf and the output conductance (gm/gds of
   about 12 at L = 0.15 um) added to the diode load. A 10.9 kohm feedback resistor,
   which now only sets the DC point, and a width ratio of 1.5 give about 1.2.

1.2 Model bin chosen by total width
   ngspice picks the model bin of a multi-finger device by its total width and then
   evaluates it at the finger width. nfet W = 7 um with nf = 2 stopped at ff with
   "Pclm < 0", nfet W = 6 um with nf = 3 gave 0.19 uA/um at ss_cold, and 1 um pfet
   fingers in the wide bin read 30% too much current. nfets are now drawn in 8 um
   fingers and pfets as 2.4 um two-finger devices repeated with mult, so the total
   and the finger width fall in the same bin.

1.3 Half-sections that cost bandwidth
   Classical m-derived half-sections with their image impedance near the stage
   resistance and a 4 to 8 GHz cutoff put 80 to 170 fF of shunt capacitance at i1
   and o5, and cut the tt bandwidth from 2.3 to 1.9 GHz. m = 0.6 was kept and the
   cutoff moved to 12 GHz (53 fF and 76 fF).

1.4 Diode load on stage 1
   A diode-connected load on the input stage, tried to lower its output resistance,
   cut the open-loop gain and with it the tt bandwidth from 3.1 to 1.5 GHz. Stage 1
   is a plain inverter with Rf1.

1.5 Bandwidth at ss_cold
   At ss, -20 C and 1.71 V the thresholds of nfet_01v8 and pfet_01v8 add up to about
   1.65 V, so a self-biased inverter runs near threshold on about a sixth of its tt
   current and its gm/C falls from 27.8 GHz to 12.5 GHz. The first circuit reached
   1.14 GHz there against the limit of 1.5 GHz. Wider devices, other p/n ratios,
   other gain splits and narrower pfet fingers did not close it. The gain-stage node
   resistance is 1/gm, which spreads 4.7 times between ss_cold and ff_cold, so L_T
   spans 17 times and a coil that keeps ff_cold under 15% overshoot adds almost
   nothing at ss_cold (1.07 to 1.16 GHz from 0.4 to 1.6 times the chosen coils).
   The well bias of Section 4 forward-biases the chain's n-well at the slow corners
   and lifts the stage-1 nfet gm at ss_cold from 0.37 to 0.82 of tt.

1.6 Coils chosen again on the extracted core
   Extraction adds 10 to 25 fF at every stage node, and the flat L_T of the first
   section is 27 nH at tt, 58 to 65 nH at the slow corners and 8.7 nH at the fast
   ones. With the first coils (12.4, 2.35, 2.35 and 1.8 nH) the extracted receiver
   gave 10.1% overshoot at ff_cold against the 10% budget. A first coil of 15 or
   18 nH added only 0.03 to 0.06 GHz at ss_cold and pushed ff_cold to 14 and 18%.
   The first coil was lowered to 10 nH and the inner coils raised to 2.9, 2.9 and
   2.2 nH: 2.40 GHz and 4.6% at tt, 1.77 GHz and 6.1% at ss_cold, 8.2% at ff_cold
   (scratch runs of the ac and pulse benches on the extracted core). At the slow
   corners the stage currents, not the coils, set the bandwidth.

1.7 Bandwidth stretch at the slow corners
   Extraction costs about 15% at every corner (2.88 to 2.40 GHz at tt, 2.07 to
   1.77 GHz at ss_cold), so the 2.0 GHz stretch row is missed extracted at ss_cold
   (1.77 GHz) and ss_hot (1.83 GHz), while the 1.5 GHz row holds. The coils move
   ss_cold by 0.06 GHz at most (Section 1.6). The deep n-well for the chain nfets,
   forward-biased like the pfet well, is the remaining lever, and was not tried.

1.8 Fast-corner response up to 11 GHz
   At ff_cold and ff_hot the transimpedance stays within 3 dB of its 100 MHz level
   up to a hump near 10 GHz and falls only past 11 GHz, so the ac bench reads 11.2
   and 10.5 GHz there (run of commit ba004cf). Probed inside the ff_cold deck, the
   inputs of stages 4 and 5 stand at 59 and 62.5 dBohm at 10 GHz while the stage
   outputs that drive them through the coils stand at 24.5 and 55.6 dBohm, so the
   hump is a resonance of the later coils and the output half-section with the
   extracted capacitances, not gain passed along the chain (scratch run). The
   overload output rings at the same 11 GHz while it is held low. The bandwidth
   row is not at risk there, but the figure moves by GHz for a few tenths of a dB,
   and the L_T sweep shows the ff_cold overshoot passing 15 % at 1.2 times the
   chosen coils (records/sweep_lt.txt). The lumped coils have no self-resonance,
   so a drawn coil will move this hump. The chain supply of Section 7 now holds
   ff_cold and ff_hot at 4.49 and 8.14 mA, and the hump is gone (Section 1.9, CI
   run of commit 3b65caf).

1.9 Coils aligned again on the chain supply
   With the chain supply holding the fast corners near the current of the slow ones,
   the coils were chosen again on the pulse response at every corner. With every coil
   doubled (20, 5.8, 5.8 and 4.4 nH) ff_cold and ff_hot overshot by 12.3 and 12.1 %
   against the 10 % budget, and the plan had expected 8.3 to 9.9 %. The last coil
   was lowered to 3.0 nH. A first coil of 15 to 17 nH left the fast corners on a
   shelf about 2.5 dB down from 4 to 7 GHz, which read 6.5 to 7.2 GHz against the
   5.5 GHz ceiling, so it stays at 20 nH. These cases were run with the chain on an
   ideal supply set to each corner's threshold current (scratch runs). The stage-1
   input node falls 2.6 dB by 3 GHz at tt, so bandwidth past about 3 GHz comes only
   from peaking in the later sections, which the fast corners turn into overshoot.
   The set therefore sits on ff_cold's overshoot budget, and the coils extend the
   bandwidth less than the plan's aim of 1.8 times at tt and 1.3 times at ss_cold
   (records/sweep_lt.txt). About 60 coil sets in four grid scans and a larger input
   series coil all met the same limit, between 2.94 and 3.01 GHz at tt for 9.2 to
   10.2 % at ff_cold.

1.10 Regulated tt slower than planned
   Held to the upper threshold (5.9 mA), tt runs its chain on about 1.78 V and reads
   3.06 GHz with the chosen coils, against about 3.5 GHz in the plan. With every
   coil doubled, tt read 3.14 GHz at 5.9 mA and 3.76 GHz on vdd (scratch runs on an
   ideal supply), so the threshold costs tt about 0.6 GHz. It is kept, because a
   higher threshold at 27 C lifts ff_cold and ff_hot with it.


1.11 Limiter across Rf1
   A 2 mA return drove stage 1's input to 2.29 V at ss_hot with vdd at 1.71 V
   (Kokpeak design review, finding 40). A diode-connected nfet from in to fb now
   takes what Rf1 cannot. At 2 um the input still rose to 1.75 V at ss_hot, and 8 or
   16 um cut it to 1.27 and 1.15 V for about twice the bandwidth cost at tt, so 4 um
   was kept: the input peaks at 1.21 to 1.48 V over the corners, the recovery falls
   from 3.83 to 3.07 mV at ff_cold, the noise rises by 0.04 pA/rtHz and tt loses
   2.6 % of bandwidth (scratch runs of the overload, noise and ac benches at every
   corner on commit 97116ed). vddc still moves 47 mV at ff_cold under the pulse,
   because the limiter's threshold lies near stage 1's trip point and o1 still falls
   to 30 to 60 mV.

2. DC-restore loop
------------------

2.1 PMOS input pair
   The plan leaned towards a PMOS pair for the OTA. pfet_01v8 at L = 0.15 um has a
   gm/gds of only 8 to 11, and from L = 0.25 um up its threshold reaches 1.03 V at
   ss_cold, which leaves no headroom under 1.71 V with i1 at 0.77 V. A long NMOS
   pair (L = 6 um, gm/gds of 200 to 300) was used instead, with a narrow, short sink
   whose gate stays at 0.70 V or more at ff_hot and 1 uA, above the pair's floor.

2.2 OTA sized in moderate inversion
   Pair units of W = 2 um, L = 8 um ran in moderate inversion, so a 3:2 width ratio
   gave 24.6 mV of offset instead of 17 mV, and the W = 2 um, L = 8 um tail was in
   triode at tt. Units of W = 12 um, L = 6 um and a W = 8 um, L = 4 um tail fixed
   both.

2.3 Sense filters loaded unequally
   Unequal pair widths gave the two sense filters different input capacitance, so
   their corners were 704 kHz and 771 kHz and a fast input step appeared as a
   differential error. The pair was made symmetric and the designed offset moved
   into the mirror load (three output units against two diode units). Both corners
   are now 772 kHz.

2.4 Preset too slow
   A half-size replica fed through 150 kohm charged the hold node with a 1.3 us time
   constant, so it reached the replica level only at release. A full copy of the
   sink fed through 57 kohm (0.5 us) fixed it.

2.5 Preset level 30 to 50 mV high
   The 0.42 um release switch added about 2.9 kohm to the replica's degeneration. It
   was widened to 2 um.

2.6 Release kick
   With a skewed second inverter the feed stayed on for a few ns after the replica
   opened, which kicked the hold node by +9.5 mV (2.3 mV at the output). A minimum
   symmetric inverter opens both switches together, and the kick is now between
   -3.9 mV and +5.5 mV at the hold node and under 1 mV at the output.

2.7 NMOS switch to the replica
   A plain NMOS switch cannot pass about 0.83 V at ss_cold with its gate at 1.71 V,
   because its threshold with body effect is about 0.95 V. This was found by hand
   calculation before it was simulated. The preset now switches a feed from vdd and
   the replica's foot to vss, both against a rail.

3. Benches
----------

3.1 Noise average short of 2 GHz
   A decade sweep stopped at 1.995 GHz, and ``meas`` does not run on a ``.noise``
   result. The noise bench uses a linear sweep of 2000 points that ends at 2 GHz
   exactly, and integrates in the control language.

3.2 Missing vector read as false
   An ``if`` on a vector that a failed ``meas`` never made is silently false, which
   would have printed a margin without the stage that failed. Every margin starts
   at an impossible value and no figure is printed while one keeps it.

3.3 Sub-millivolt figures
   The sign-off tool takes a figure below 0.6 of its unit as one that lacks its
   prefix. recovery_mv and shift_mv are real sub-millivolt values, so their benches
   list them in as_printed.

3.4 Stage loops that never cross 0 dB
   Stages 2 to 5 close their feedback through a 10.9 kohm resistor against a
   driving node near 140 ohm, so their loop gain peaks at -24 to -37 dB and a
   unity-gain measure finds nothing. The stages bench now takes such a loop as one
   that cannot ring, prints its peak loop gain, and leaves it out of the least of
   five. Below -60 dB the probe itself is taken as broken and no figure is printed.

3.5 Start-up bench CPU time with the replica
   The 60 pfet units of the well bias's replica made each start-up run 3.5 times
   slower at the same number of steps. The maximum step was raised from 1 ns to
   5 ns and checked once against 1 ns: 8.555 against 8.556 us at tt and 19.559
   against 19.558 us at ss_cold, on the schematic.

3.6 Substrate current read from the kit's PNP
   The kit's vertical PNP conducts about 35 times less per unit area than the pfet
   model's source junction at the same forward bias, so its collector current reads
   about 3% of the well current instead of 17 to 19 times it. well_loop prints both,
   and the operating-point row takes 19 times the whole well current, which is exact
   where the well bias sits at its limit and high elsewhere. In the supply ramp the
   current that the well bias draws is mostly the charge of the nw decoupling, so
   startup prints the largest forward bias against its settled value instead.

3.7 Output noise past 2 GHz
   ``onoise_total`` read nan with the chain on a supply of its own, so the noise
   bench integrates the output density itself, by the trapezoid rule on two even
   grids (1 MHz steps to 100 MHz, then 10 MHz steps to 20 GHz). It agrees with
   grids of 1 MHz and 0.1 MHz within 0.004 % (scratch run).

3.8 Start-up bench CPU time with two replicas
   The second replica made a start-up run take 87 s at a 5 ns step. The maximum
   step is now 10 ns, checked once against 5 ns: 18.571 against 18.568 us at tt and
   25.632 against 25.632 us at ss_cold, about 45 s a corner.

3.9 Ladder solve on a model bin that does not exist
   The reference pairs of the upper threshold are 1600 um wide in 160 fingers. The
   sign-off runs set ngbehavior=hsa, which bins a multi-finger device by its finger
   width, but the ladder solve ran ngspice without it, so its decks found no model
   for them and stopped. It now writes the same setting into its run folder.

3.10 Rows judged outside their corners while designing
   ``signoff sim`` judges every row of a bench at the corner that it is given, even
   where the row's own corners leave that corner out. The supply bench therefore
   exits 1 at every crossing in records/crossings.txt, because the header's drop is
   judged where the header regulates and its margin where it is fully on, and the
   same happens at tt in a single run. ``signoff run`` judges each row at its own
   corners only.

3.11 Start-up judged against its own sample
   The startup bench judged the well and vddc against their values at the end of its
   60 us run, which at ss_cold was not yet settled, so a well that wound up and came
   back late passed unseen (Kokpeak design review, finding 35). The bench now takes
   the operating point of a run long enough to reach it and judges the output, nw
   and vddc against that.

3.12 Photocurrent on an unpowered receiver
   With the photocurrent on from time zero, pd rose 0.5 to 0.7 V above the 0 V
   supply through the junctions, which the node excursion row read as a fault of the
   receiver. The startup bench now raises the photocurrent in the microsecond after
   the ramp.

3.13 Power read inside the power-good wait
   The references reach the channel about 4 us after the ramp, so the power bench's
   3 to 5 us window fell inside the power-good wait and read 15.4 mW. It now
   averages from 30 to 40 us, after the loops settle.

3.14 Two-channel ranging at a 5 ps step
   The two-channel ranging train took 4 min 45 s at tt with a 5 ps maximum step. At
   10 ps it takes half of that, and its delays move by less than 0.3 ps.

4. Well bias
------------

4.1 Reference too flat over temperature
   A resistor-defined reference rises only about 5% from ss_cold to ss_hot, so its
   natural 155 uA for each 8 um nfet finger lay above the ss_hot target and the well
   rested at vdd there. A PTAT reference (a weak-inversion current loop over a
   res_high_po resistor) rises about 1.3 times and makes ss_hot regulate too.

4.2 OTA output too high at ss_cold
   An OTA driving a pfet source follower on nw needed a follower gate near 0.3 V at
   ss_cold, below the OTA's output floor, and the well stopped 430 mV below vdd. An
   nfet sink with Miller compensation replaced the follower.

4.3 Limit equal to the pull-up
   The limiter and the pull-up came from copies in different model bins, so the
   limit matched the pull-up current and the well stopped 254 mV below vdd at
   ss_cold. Both now come from one small-current branch with devices in the same bin.

4.4 Model check at ss
   A pfet of W 0.42 um and L 20 um stops BSIM4's parameter check at ss ("Pclm not
   positive"). The device was drawn at L = 8 um.

4.5 Start-up injection
   A weak pull-down on the start node lost to its pull-up, so the reference ran at
   twice its current and the well regulated at tt, 490 mV below vdd. The pull-down
   is now a fifth of the core nfet.

4.6 Well dip on the supply ramp
   The Miller capacitor lifts the OTA output with vdd, and discharging it pulled nw
   245 mV below vdd at tt. A clamp pfet holds the sink side at vdd while the
   reference starts, and the dip is about 55 mV or less.

4.7 Replica current mismatch
   The first reference mirror gave 11 mV of well sigma, about 2.1% of replica
   current. Mirror pfets of L = 8 um and OTA loads of L = 16 um bring the estimate to
   6.9 mV (1.38%, of which the replica devices give 1.19%), from the kit's matching
   constants and the well's sensitivity to each device group, against 5.9 mV over
   the 30 fixed-seed samples of the ac bench at ss_cold on the schematic (scratch
   run) and 7.6 mV with the extracted core in the sign-off run, about 1.5% of
   replica current.

4.8 Substrate current at the crossing of slow transistors and low resistors
   At ss, -20 C and resistors low the reference asks for more current than the well
   can give, and the well sits at the sink's limit. With the first limiter (W 2.65 um)
   that was 1.16 uA, or 22 uA of substrate current at a forward gain of 19. A limiter
   of W 2.3 um stops it at 0.82 uA (15.6 uA), and leaves ss_cold regulating at
   0.50 uA (well_loop in signoff/crossings.toml and signoff/kokpeak.toml).

4.9 Start-up at ss_cold
   On the extracted core the output settles at 38.7 us at ss_cold against the
   35 us budget (limit 50 us). The well loop crosses over at 31 kHz there and its
   forward bias overshoots by 21 mV (658 mV against 637 mV) near 30 us, and the
   output settles only after the well. The Miller capacitor was kept for the
   70 deg margin. With the chain supply and its thresholds the well settles in
   28.1 us and the output in 26.2 us at ss_cold (CI run of commit 3b65caf).

4.10 Thresholds that followed the resistor corner
   Both thresholds first came from the one PTAT reference, which scales as 1/R, and
   the corners pair ff with resistors low. The lower threshold then stood at
   5.71 mA of chain current at ff_cold, and an upper one kept above it at 1.083
   times held ff_cold at 6.5 mA instead of about 4.5 mA. With the chosen coils it
   read 7.65 GHz, 2.39 dB of peaking and 24.4 % overshoot there, and scaling the
   coils down until ff_cold passed left tt at 2.5 GHz. The upper threshold now
   comes from two references whose resistor corners cancel: a weak-inversion loop
   over n-diffusion against p-diffusion, and one over n-diffusion against
   res_high_po with generic poly, each with a resistor in both legs that move by the
   same ohms at both resistor corners. The difference, 4.50 times the first less
   3.58 times the second, rises 1.8 times from -20 to 85 C because the legs'
   temperature coefficients differ. The lower threshold still follows the PTAT
   reference, and four devices cut it at 0.98 of the upper one, so the two never
   cross. ff_cold now regulates at 4.49 mA (scratch run of the supply bench).

4.11 Diffusion resistor subcircuits
   The kit's res_generic_pd subcircuit sizes its junction diodes as if its width and
   length were in metres, so it leaks microamperes and its current moves in coarse
   steps. Both diffusion resistors are therefore plain resistor elements with the
   kit's own rndiff and rpdiff models, without their junctions, which carry no
   signal. ngspice ignores the models' tref, so their temperature coefficients are
   referred to 27 C.

4.12 Errors multiplied by the subtraction
   The difference of two references multiplies the error of each part about five
   times. Pfet mirrors of L = 4 um gave a threshold sigma of 13 % and a spread of
   13 % over the corners. Mirrors of L = 16 um and pairs 200 um wide bring the
   sigma to about 4 % at ff_cold, and larger devices only reach 3.6 %, because many
   parts of similar size add. The kit narrows diffusion resistors at ff and widens
   them at ss, which moved the poly reference by 4 % and the threshold by about
   15 %, so the resistor widths (4, 5 and 8 um) are set to balance it (scratch runs
   of a prototype that predicted the receiver's thresholds within 0.3 %).

4.13 Well pulled while the header drops
   A copy of the header amplifier's driver, a 4 um pfet into the well sink's output,
   was too weak against the sink's limit, and left the well 27 mV below vdd in some
   ff_cold samples while the header dropped 190 mV. The copy now feeds the sink's
   source and turns the sink off, and the well stays within 0.1 mV of vdd there.

4.14 Power-good that never released
   The first power-good detectors sat on the pfet halves of the replicas, which stand
   at 0.66 V at ss_cold, below the detectors' threshold, so the well never pulled.
   They now sit on the nfet halves (0.78 to 0.84 V).

4.15 Upper replica in the chain's well
   With its pfets in nw, the upper replica doubled the well current at ss_cold
   (0.51 against 0.24 uA), cut the well loop's crossover to 7 kHz and raised the
   substrate bound to 9.6 uA. It sits in a well of its own on vdd, which is the
   chain's well wherever the header regulates.

4.16 Lower threshold bound to the upper one at ss_cold
   At ss_cold the lower threshold (4.17 mA) lies within 2 % of the cut at 0.98 of
   the upper one (4.27 mA), so the upper threshold's own mismatch reaches the well.
   Over the 30 fixed-seed samples of the ac bench at ss_cold the well voltage has a
   sigma of 13.8 mV, against 7.4 mV before the cut, about 2.8 % of replica current
   against the 1.5 % budget, and the bandwidth spreads from 1.88 to 2.07 GHz (CI run
   of commit 3b65caf). The row at 1.5 GHz holds in every sample. The budget is
   missed and listed in signoff/pending. Moving the lower threshold further under the
   upper one would cost ss_cold the current that its bandwidth needs, and was not
   tried.

4.17 Fold headroom in the shared reference
   The long-channel pfets sit near 1.05 V of threshold at ss_cold. Fed straight into
   a pfet diode, the subtraction of the upper threshold left 0.25 V for its nfet sink,
   which at ss_hot went into triode with the threshold 14 % low. A W 320, L 8 um diode
   and a W 128, L 16 um fold give it back its headroom.

4.18 Finger count moves the threshold
   The sign-off runs bin a device by its finger width, and the subtraction of the
   upper threshold multiplies each part's error, so changing one copy's finger count
   moved the threshold by 7 %. The copies were retuned with their final finger
   counts.

4.19 Threshold balance against ff_cold
   Balancing the upper threshold to within 2.7 % at both ends of the temperature range
   and putting tt at 4.4 mA at -20 C lifted ff_cold to 4.67 mA, 11.3 % overshoot and
   0.90 dB of peaking. Holding ff_cold instead cut ss_cold's lower threshold by 2 %
   and took the well loop's margin at ss with resistors low to 57 deg. The threshold
   now holds ff_cold, ss_cold and 85 C, and reads 4.05 mA at -20 C at tt. The balance
   is listed in signoff/pending (Kokpeak design review, finding 38).

4.20 Anti-windup of the well loop
   At ss_cold the well OTA's control node wound up to 1.40 V and nw came back only at
   60 us (Kokpeak design review, finding 35). An nfet from control gated by the
   sink's source never conducted below its threshold. A detector whose trip current
   was a quarter of the bias current took that current from the sink's own limit, so
   the well saturated at ss_cold and control oscillated with a 10 us period. A
   detector at about a sixteenth of the bias current works, and trips near 90 mV at
   -20 C and 130 mV at 85 C on the sink's source. Its pull-up is W 0.42, L 18 um,
   because at L 20 um BSIM4's parameter check (Pclm) stops the ladder solve at ss.

4.21 Start of the larger references
   The references' mirrors grew to cut their mismatch, which put about 200 pF on
   each bias node, and the W 0.42 um start device took 8 us. At W 4 um the start kicked
   poly_mirror and upper_sum 0.42 V below vss. W 0.8 um with a lift on poly_mirror
   while the reference starts was kept.

4.22 Floating nodes pumped at power-up
   At power-up replica_p_up rose 0.7 to 0.8 V above vdd, replica_p 0.45 V at ss_cold,
   the OTA's tail 0.46 V and the sink's source 0.4 V, and poly_mirror fell 0.45 V
   below vss (Kokpeak design review, finding 36). A series pair of pfets as pull-up
   took its middle node 0.79 V below vss, and a start load of diodes alone did the
   same. Weak pull-downs gated by the power-good wait, 2 pF on both replica nodes, the
   gate area of the absent channel's mirrors in reference_load and a single L 18 um
   pull-up hold every node within 60 mV of the rails.

4.23 Well margin at ss with resistors low
   With the lower threshold cut at 0.99 of the upper one, the well current at ss with
   resistors low fell to 0.17 uA, its pole moved down and the loop's margin fell to
   57 deg. A 40 by 40 um Miller capacitor gives 61.8 deg. 45 by 45 um gave 65 deg
   but 39 us of settling at ss_cold.

5. Drawn core
-------------

5.1 Rules met on the way
   Magic's full rules refused, in turn: the resistor band 0.5 um under the nfet gate
   pads (resistor implant to unrelated poly and to n+ diffusion), the band against
   the substrate tap strip (poly.9), a via1 that widened a source stripe towards a
   gate bar (met1.2), the pfet generator's own n-well within 0.2 um of the nfet
   diffusion (diff/tap.9, nwell.2a), and metal3 supply planes 0.35 um apart
   (met3.3d). Each was moved by the rule's distance.

5.2 Area and capacitance
   With the 8 um nfet fingers upright the nfet row was mostly empty (1515 um2).
   Turned on their side, the core is 94.3 by 11.3 um (1067 um2). Metal1 along the
   pfet stripes put 13 fF from each stage output to vdd, and local interconnect alone
   puts 7 fF, which raised the receiver's tt bandwidth from 2.35 to 2.41 GHz.

5.3 Resistor models after extraction
   The schematics use the generic res_high_po and Magic extracts the fixed-width
   models res_high_po_1p41 and res_high_po_0p35, which ngspice evaluates at 1.154
   kohm against 1.181 kohm for Rf1 and 10.67 against 11.82 kohm for Rf2 to Rf5 at
   tt. LVS takes them as equal, and the chain's gain agrees within 0.1 dB.

5.4 Simulation time of the extracted core
   Magic extracts each finger as a device, 341 transistors against about 20
   instances in the schematic, so the pulse bench at tt took about 43 s against 5 s
   and the whole run of signoff/kokpeak.toml 19.4 minutes on 8 cores. The receiver's
   benches now simulate the same extraction with its parallel fingers joined by m
   (scripts/merge_fingers.py, 35 devices). Both give 4.588% overshoot and
   2.403 GHz at tt (scratch runs of the pulse and ac benches), and the whole run
   takes 4.4 minutes. Fingers joined by m alone share one mismatch draw, which
   Section 5.5 corrects.

5.5 Merged fingers with one finger's mismatch
   The kit scales each instance's mismatch by 1/sqrt(l w mult), and copies made with
   m share one draw, so every merged device took the mismatch of a single finger,
   about 7.5 times too much for 56 fingers (Kokpeak design review, finding 34). The
   merge now writes mult beside m. Over 40 groups of 26 pfet fingers in one mismatch
   run the merged devices' current sigma is 2.0 % against 1.4 % for the separate
   fingers, and 8.1 % with m alone (tests/test_merge_fingers.py). Over the 30 samples
   at tt the output level's sigma fell from 20.5 to 7.4 mV and the transimpedance's
   from 0.45 to 0.26 dB (scratch runs of the dcop and ac benches on commit 3e932e9).

5.6 Via of the limiter
   A square 0.26 um via1 on the limiter's 0.23 um drain stripes left 16 errors of
   rule via.5a, which asks metal1 to overlap via1 by 0.085 um in one direction. The
   via is 0.26 by 0.32 um along the stripe.

6. Real-number model
--------------------

6.1 Feedback folded into the stages
   The first model folded the feedback resistor and capacitance of stages 2 to 5
   into their input and output nodes by each stage's low-frequency gain, so that the
   chain became a one-way cascade of equation (2) sections. It met tt within 0.8 %
   and both ss corners within 1.4 %, but read 7.0 GHz against 10.5 GHz at ff_hot
   (scratch runs of the model bench, extracted core). At the fast corners the
   response lies between -2 and -2.8 dB from 5 to 10 GHz, so its -3 dB point moves
   by GHz for a few tenths of a dB, and the folded feedback loses up to 3.5 dB above
   4 GHz. Each stage now keeps its
   feedback resistor and capacitance between its input and output, and its
   transconductance answers after a first-order lag taken from the phase of
   y21 - y12 at 1 GHz (1.4 to 2.5 ps). Computed in the frequency domain with the
   bench's elements, the ff_hot bandwidth is then 10.51 against 10.55 GHz.

6.2 Blocks joined by straight-line inputs
   With the one-way cascade each block took the output of the block before it as a
   straight line across a 10 ps step, which read 1 % low in bandwidth at tt
   against a 2 ps step. The whole network is now one exact discrete form.

6.3 Bandwidth read from 10 ps samples
   The bench takes the response from the step's derivatives with each waveform read
   as straight lines between its points. The model's samples, then 10 ps apart,
   pass through the triangle of that interpolation, sinc^2 (0.29 dB at 10 GHz),
   which turned 10.51 GHz into 8.09 GHz at ff_hot. The bench divides it out for the
   model's evenly spaced samples. The transistors' points lie within 2 ps, where it
   is 0.01 dB.

6.4 Time step
   The discrete form is exact for a photocurrent that is straight between steps, so
   the step is bounded by the edges of the stimulus and by how finely the output is
   read, not by the network's time constants. At 20 ps the bandwidth errors at tt,
   ss_cold, ff_cold and ff_hot moved by at most 0.06 % from those at 10 ps, and the
   overshoot of the 20 uA return by at most 0.23 points (ff_cold, where the sampled
   peak falls between steps), in scratch runs on the model bench's parameters. The
   model steps at 20 ps, which halves its CPU time.

6.5 Loops in Icarus
   Icarus runs a for loop over an array about thirty times slower than the same
   statements written out, so a loop that copied eight states cost more than the
   whole update of the network. The update is written out row by row with macros,
   and loops run only at time zero.

6.6 Transconductance lag read twice
   The lag was first taken from the phase of y21 + y12, which counts the feedback
   twice, and came out at 4 ps. The transconductance is y21 - y12, which gives about
   2 ps at tt.

6.7 Rest of the chain
   A step of the 27-state network costs about 800 multiply-adds. Between returns the
   chain is held at its DC state once the photocurrent has stood still for 1 ns and
   every node lies within 1 uV of that state. With 0.1 uV and a 2 ns wait the chain
   seldom came to rest after the loop had moved, and 10 us of the ranging train took
   114000 active steps of 10 ps against 40200 with 1 uV and 1 ns, for the same final
   output within 10 nV (scratch runs).

6.8 String parameters in Icarus
   Icarus does not pass a string parameter from one module's parameter to another's,
   so the testbench cannot hand its own parameter file name to the model. The model
   reads kokpeak_rx.params from the folder that vvp runs in unless its instance
   names another file.

6.9 Resistor multiplier unread away from 27 C
   The model bench reads each coil, its series resistance and each half-section
   capacitor from ngspice. ngspice reports a resistor's m as 0 until its
   temperature pass, so reading them without an analysis failed at every corner but
   tt. They are now read after an operating point.

6.10 Element multipliers
   ngspice reports an inductor's and a resistor's value without m, but a
   capacitor's with it. The coil values are divided by m, and a test case carries
   m = 2.

6.11 Stages characterised on a soft supply
   With vddc free in the stage deck, the driven stage degenerated itself through
   the header's impedance at 10 MHz, and the model read 6.5 % low in bandwidth at tt
   (scratch run on a resistor standing in for the header). vddc is held at AC ground
   in the stage deck alone. The model has no supply node, so what vddc does below
   about 100 MHz is left out, which was 2 % of bandwidth on that stand-in.

6.12 Coil slip no longer seen by the model
   The model now takes its coils from the netlist that the transistors simulate, so
   a coil entered wrongly reaches both, and the agreement row no longer catches the
   planted coil slip (1.38 % at tt with the third coil at 8.5 nH for 5.8 nH, in the
   run of its fault in the CI run of commit 3b65caf). The same slip fails the
   bandwidth ceiling at the fast corners, and the entry against the agreement row
   stays listed as a miss in signoff/pending.

6.13 Rest that sleeps
   The model's rest stepped the chain every 20 ps while nothing moved. It now sleeps
   until the photocurrent moves or the DC-restore loop's next update, which runs
   100 us of the ranging train 1.48 times faster with output identical to the
   last digit.

6.14 Listing of the pair in batch mode
   The two-channel model bench finds each channel of kokpeak_rx2 from ngspice's
   listing. listing e alone in batch mode ran no analysis, and ngspice exited 1. The
   listing deck now runs an operating point as well.

6.15 Keyword as a name
   A variable named before in the two-channel testbench stopped Icarus with syntax
   errors, because before is a SystemVerilog keyword. It was renamed.

6.16 Transistor time of the two-channel comparison
   40 ns of the pair took 49 s of CPU. The return channel's pulse now comes at 15 ns
   and the run stops at 26 ns (26 s). One microsecond of the two-channel ranging train
   took 18 minutes of transistor time, so the speed bench runs the transistors for
   the first 200 ns and scales to a microsecond, which reads about a sixth high.

7. Chain supply
---------------

7.1 Header width
   The header carries the chain and both replicas, about 7.5 mA at ss_cold, where
   it is fully on and its drop costs bandwidth. A 6 mm header dropped 4.66 mV and
   a 7.5 mm one drops 4.3 mV, under the 5 mV budget.

7.2 Overload tail through vddc
   Regulating at ff, the header acts as a current source, and the chain's current
   step in overload pulled vddc down by 66 mV, which left the output 5.1 mV off at
   ff_hot. A 9.8 pF capacitor from vddc to the header's gate makes the header answer
   within a nanosecond, and the error is 1.9 to 2.2 mV at ff.

7.3 Header near dropout at tt
   At tt the header drops only about 20 mV and sits in triode, where its gain from
   gate to vddc is 0.085 against 2.5 at ff_hot. A first loop that crossed over at
   200 kHz at ff never settled vddc within 60 us at tt. A loop near 1.7 MHz at ff
   settles the output in about 19 us at tt.

7.4 Error OTA mirror
   A load mirror of W 4, L 16 um at 0.8 uA put a pole and zero near 0.7 MHz that
   cost about 12 deg of margin. L = 4 um removed it.

7.5 Error OTA tail
   A 16 um tail (3.4 uA a side) asked 1.64 V of gate drive from the L = 16 um load,
   which put the pair in triode and gave 14 mV of offset. The tail stays at 4 um.

7.6 Supply rejection of the header driver
   A CMOS inverter driving the header's gate amplified vdd ripple onto vddc at
   1 MHz (+3 dB). A pfet driver referred to vdd with a resistor to vss makes the gate
   follow vdd, and vddc now lies 8.5 dB below vdd ripple at 1 MHz at ff_hot.

7.7 vddc ripple for the 2 mA pulse
   During the 2 mA overload pulse the chain's diode loads draw about 10 mA more for
   about 1.5 ns, 15 pC at tt. The plan's 2 mV budget would need about 7.5 nF on
   vddc. With 150 pF and no gate capacitor the ripple was 171 mV at ff_hot before
   compensation and 46 mV with it, 300 pF gave 28 mV with a 6.1 mV overload tail,
   and gate capacitors of 5, 10 and 20 pF gave 36, 32 and 29 mV at ff_hot. The
   budget is missed and listed in signoff/pending with the supply bench's figures.

7.8 Header settling at tt
   Once the header driver conducts, the header amplifier slews through its Miller
   capacitor. With tt's upper threshold at 6.03 mA the initial error was small and
   vddc settled only at 35.6 us. The 5 um p-diffusion leg puts tt at 5.93 mA and
   29.2 us.

8. Second channel
-----------------

8.1 Package ringing with the start pulse
   With each channel on its own pads (1 nH and 0.2 ohm each) and nothing but vddc's
   150 pF across the chip's supply, the 2 mA start pulse rang the start channel's
   pads near 270 MHz, its on-chip supply moved from 1.678 to 1.745 V at ss_cold, and
   its own output was 13.5 mV off 3 ns after the pulse. Damped capacitors between
   vdd and vss of 300 pF with 2.5 ohm, 500 pF with 1.5 ohm, 500 pF with 2.5 ohm and
   1 nF with 1 ohm left 3.4, 3.5, 2.2 and 1.9 mV (scratch runs of the crosstalk
   bench at ss_cold with ideal elements, on a stand-in channel with its own
   references and no limiter). supply_decap holds fifty units of a 9.8 pF MIM
   capacitor in series with a 125 ohm res_high_po, 490 pF and 2.5 ohm in all. The
   same 490 pF without its resistors left 4.6 mV at ss_cold and 4.2 mV at tt
   (scratch runs), against 0.83 and 1.47 mV damped (CI run of commit 5896b1d). The
   return output moves less than 0.01 mV, because the two channels share only
   currents.

8.2 Transimpedance of the two channels over mismatch
   Over the 30 samples at tt the two channels' transimpedance at 100 MHz differs by
   up to 1.22 dB (sigma 0.42 dB) against the 1 dB row. Each channel spreads 0.24 to
   0.29 dB, and the chain alone on an ideal supply 0.31 dB. Held one group at a time
   without mismatch (mult raised ten thousandfold), the chain's nfets carry 0.28 dB
   of it, those of stages 2, 3 and 4 0.16, 0.12 and 0.18 dB and stage 5's 0.09 dB.
   Three ways to cut it were tried on the chain alone (scratch runs of 30 samples at
   tt):

   - Stages 2 to 4 at twice their width, as stage 5 (schematic chain): 0.30 to 0.25 dB
     for 2.9 mA more, with the coils and the layout to be done again.
   - Stages coupled through 1 nF instead of DC, each on its own feedback resistor:
     0.31 to 0.25 dB, so 0.19 dB comes from the offsets that pass from stage to stage.
     No capacitor of that size can be placed between the stages.
   - Rf1 with the mismatch of four times its area (mult = 4 on the extracted
     resistor, which scales its mismatch alone): 0.32 to 0.29 dB.

   None brings the pair's sigma near the 0.33 dB that the row would need over 30
   samples, so the row is listed in signoff/pending.

8.3 A 2 mA start pulse counted twice at ff_cold
   At ff_cold the start output, released after the 2 mA start pulse, rises about
   25 mV above its baseline and falls back 13 mV below it 0.8 ns after the pulse. The
   ranging detector re-arms above the baseline and counts the second fall as a
   spurious start, four in the train. The same release shows on one channel on an
   ideal supply (+23 and -12 mV, overload bench at ff_cold), so it is the chain's
   large-signal recovery. Three coil sets were tried on the overload bench at
   ff_cold: xl4 at 2.4 nH (+25.3 and -10.9 mV), xl1 at 16 nH (+19.6 and -10.7 mV) and
   xl2 and xl3 at 4.8 nH (+28.5 and -11.1 mV), at a cost of 17, 49 and 33 MHz of
   bandwidth at ss_cold. None clears the detector's 10 mV threshold, and the function row of the
   pair is listed in signoff/pending.

8.4 Drift of the delay difference
   With a set of references for each channel, the delay difference moved by up to
   7.1 ps from -20 C to 85 C over the 30 samples at tt (sigma 3.3 ps). One shared
   bias_reference brought it to 2.8 ps (sigma 1.5 ps), and its larger mirrors left it
   there. What remains is each channel's own replica and receiving mirrors: the
   difference spreads 2.5 ps (sigma) at -20 C, where the headers hold each chain near
   4.2 mA, and 1.1 ps at 85 C, where they hold twice that. The 2 ps budget is listed
   in signoff/pending.

8.5 Reference slips that the pair rides out
   Wiring slips between bias_reference and the return channel were tried on the
   channels bench at tt: lower and upper swapped moved the delay difference by
   1.1 ps, bias taken from lower by 0.1 ps, and bias taken from upper by 8.2 ps (5.0
   to 7.7 ps at the fast corners). Only the lower threshold taken from the bias output
   moves it past 10 ps (167 ps at ss_cold and 13 to 31 ps at the other corners other
   than tt), which is the planted fault return_lower_from_bias.
