.. ============================================================================
..  notes.rst    Design failures met on the way, with cause and fix
.. ============================================================================

Kokpeak design notes
====================

Each entry below is a failure met while the first circuit was built, with its cause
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

1.5 Bandwidth at ss_cold (open)
   At ss, -20 C and 1.71 V the thresholds of nfet_01v8 and pfet_01v8 add up to about
   1.65 V, so a self-biased inverter runs near threshold on about a sixth of its tt
   current and its gm/C falls from 27.8 GHz to 12.5 GHz. The receiver reaches
   1.14 GHz there against the limit of 1.5 GHz. Wider devices, other p/n ratios,
   other gain splits and narrower pfet fingers did not close it. The gain-stage node
   resistance is 1/gm, which spreads 4.7 times between ss_cold and ff_cold, so L_T
   spans 17 times and a coil that keeps ff_cold under 15% overshoot adds almost
   nothing at ss_cold (1.07 to 1.16 GHz from 0.4 to 1.6 times the chosen coils).
   The row stands in signoff/pending. Stages whose current is set apart from the sum
   of the thresholds are the next candidate.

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
