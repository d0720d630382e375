.. datasheet_channels.rst    written by scripts/datasheet_table.py from CI run of commit 5896b1d, do not edit

Every figure below comes from CI run of commit 5896b1d. The typical figure is at tt
(1.80 V, 27 C), and the minimum and maximum are taken over the corners tt, ss_cold,
ss_hot, ff_cold and ff_hot (1.71 to 1.89 V, -20 to 85 C). The mismatch column gives the
range over the fixed-seed mismatch run and the number of samples. A row whose figure is
missing from the run is printed as not run.

The design's own rows, beyond the specification, are held in the same run.

.. list-table:: Design rows, CI run of commit 5896b1d
   :header-rows: 1
   :widths: 30 7 7 7 11 16 11 11

   * - Parameter
     - Min
     - Typ
     - Max
     - Crossings
     - Mismatch
     - Limit
     - Netlist [#netlist-datasheet-channels]_
   * - Real-number model delay of each channel, 50 % of its own peak after a 20 uA return, against kokpeak_rx2, the larger of the two errors
     - 0.428
     - 0.428
     - 0.428
     - –
     - –
     - max 2 ps
     - extracted core
   * - Transimpedance at 100 MHz of the weaker channel, each on its own pads
     - 62.5
     - 66.0
     - 68.7
     - –
     - –
     - min 60 dBohm
     - extracted core
   * - \-3 dB bandwidth of the slower channel, each on its own pads
     - 1.94
     - 2.95
     - 4.61
     - –
     - –
     - min 1.5 GHz
     - extracted core
   * - Drop across the fully-on header of either channel, from its on-chip vdd
     - 4.19
     - –
     - 4.19
     - –
     - –
     - max 5 mV
     - extracted core
   * - Difference of the two channels' transimpedance at 100 MHz
     - 0.000000533
     - 0.000182
     - 0.000182
     - –
     - 0.00467 to 1.22, 30 at tt
     - max 1 dB
     - extracted core
   * - The same over the fixed-seed mismatch run, every sample
     - –
     - –
     - –
     - –
     - 0.00467 to 1.22, 30 at tt
     - max 1 dB
     - extracted core
   * - Difference of the two channels' delays for a 20 uA, 1 ns return
     - 0.00100
     - 0.00200
     - 0.0390
     - –
     - 0.0220 to 3.18, 30 at tt
     - max 10 ps
     - extracted core
   * - The same over the fixed-seed mismatch run, every sample
     - –
     - –
     - –
     - –
     - 0.0220 to 3.18, 30 at tt
     - max 10 ps
     - extracted core
   * - Largest move of the return output against its on-chip vss while the start channel takes 2 mA and 200 uA, 1 ns pulses
     - 0.00100
     - 0.00180
     - 0.00230
     - –
     - –
     - max 4 mV
     - extracted core
   * - Start output's largest error from 3 ns after a 2 mA, 1 ns pulse until the next pulse, on its own pads
     - 0.513
     - 1.47
     - 2.72
     - –
     - –
     - max 5 mV
     - extracted core
   * - Ranging pulses missed or misplaced
     - 0
     - 0
     - 4.00
     - –
     - –
     - max 0 pulses
     - extracted core

The stretch rows, the specification's and the design's own, are printed only and gate
nothing.

.. list-table:: Stretch rows, CI run of commit 5896b1d
   :header-rows: 1
   :widths: 30 7 7 7 11 16 11 11

   * - Parameter
     - Min
     - Typ
     - Max
     - Crossings
     - Mismatch
     - Limit
     - Netlist [#netlist-datasheet-channels]_
   * - Transistors' CPU time over the two-channel model's on the first microsecond of a two-channel ranging train
     - 3752
     - 3752
     - 3752
     - –
     - –
     - min 1000 x
     - extracted core
   * - Change of the delay difference from -20 C to 85 C within each mismatch sample
     - –
     - –
     - –
     - –
     - 0.0320 to 2.76, 30 at tt
     - max 2 ps
     - extracted core
   * - Change of the return channel's delay from 20 uA to 2 mA, 50 % of its own peak
     - 48.7
     - 68.1
     - 112
     - –
     - –
     - none
     - extracted core

.. [#netlist-datasheet-channels] Every receiver testbench simulates tia_chain as
   extracted from its layout, and the sign-off report names the netlist of each row as
   schematic because the cells dcr_filter, dcr_ota, dcr_sink, well_bias, chain_supply,
   bias_reference, reference_load and supply_decap are simulated from their schematics.
