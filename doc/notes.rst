.. ============================================================================
..  notes.rst    Design failures met on the way, with cause and fix
.. ============================================================================

Kokpeak design notes
====================

Each entry below is a failure met while the first circuit was built, with its cause
and the fix that was kept. Figures are from the schematic, in the scratch runs that
found them, unless a run of the sign-off configuration is named.

1. DC-restore loop
------------------

1.1 PMOS input pair
   The plan leaned towards a PMOS pair for the OTA. pfet_01v8 at L = 0.15 um has a
   gm/gds of only 8 to 11, and from L = 0.25 um up its threshold reaches 1.03 V at
   ss_cold, which leaves no headroom under 1.71 V with i1 at 0.77 V. A long NMOS
   pair (L = 6 um, gm/gds of 200 to 300) was used instead, with a narrow, short sink
   whose gate stays at 0.70 V or more at ff_hot and 1 uA, above the pair's floor.

1.2 OTA sized in moderate inversion
   Pair units of W = 2 um, L = 8 um ran in moderate inversion, so a 3:2 width ratio
   gave 24.6 mV of offset instead of 17 mV, and the W = 2 um, L = 8 um tail was in
   triode at tt. Units of W = 12 um, L = 6 um and a W = 8 um, L = 4 um tail fixed
   both.

1.3 Sense filters loaded unequally
   Unequal pair widths gave the two sense filters different input capacitance, so
   their corners were 704 kHz and 771 kHz and a fast input step appeared as a
   differential error. The pair was made symmetric and the designed offset moved
   into the mirror load (three output units against two diode units). Both corners
   are now 772 kHz.

1.4 Preset too slow
   A half-size replica fed through 150 kohm charged the hold node with a 1.3 us time
   constant, so it reached the replica level only at release. A full copy of the
   sink fed through 57 kohm (0.5 us) fixed it.

1.5 Preset level 30 to 50 mV high
   The 0.42 um release switch added about 2.9 kohm to the replica's degeneration. It
   was widened to 2 um.

1.6 Release kick
   With a skewed second inverter the feed stayed on for a few ns after the replica
   opened, which kicked the hold node by +9.5 mV (2.3 mV at the output). A minimum
   symmetric inverter opens both switches together, and the kick is now between
   -3.9 mV and +5.5 mV at the hold node and under 1 mV at the output.

1.7 NMOS switch to the replica
   A plain NMOS switch cannot pass about 0.83 V at ss_cold with its gate at 1.71 V,
   because its threshold with body effect is about 0.95 V. This was found by hand
   calculation before it was simulated. The preset now switches a feed from vdd and
   the replica's foot to vss, both against a rail.

2. Benches
----------

2.1 Noise average short of 2 GHz
   A decade sweep stopped at 1.995 GHz, and ``meas`` does not run on a ``.noise``
   result. The noise bench uses a linear sweep of 2000 points that ends at 2 GHz
   exactly, and integrates in the control language.

2.2 Missing vector read as false
   An ``if`` on a vector that a failed ``meas`` never made is silently false, which
   would have printed a margin without the stage that failed. Every margin starts
   at an impossible value and no figure is printed while one keeps it.

2.3 Sub-millivolt figures
   The sign-off tool takes a figure below 0.6 of its unit as one that lacks its
   prefix. recovery_mv and shift_mv are real sub-millivolt values, so their benches
   list them in as_printed.
