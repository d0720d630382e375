.. datasheet_characteristics.rst    written by scripts/datasheet_table.py from CI of commit 3b65caf, do not edit

Every figure below comes from CI of commit 3b65caf. The typical figure is at tt (1.80 V,
27 C), and the minimum and maximum are taken over the corners tt, ss_cold, ss_hot,
ff_cold and ff_hot (1.71 to 1.89 V, -20 to 85 C). The crossings column gives the range
over ff_hires_cold, ff_hires_hot, ff_lowv_hot and ss_lores_cold, where resistor and
transistor corners cross. The mismatch column gives the range over the fixed-seed
mismatch run and the number of samples. A row whose figure is missing from the run is
printed as not run.

The rows of the specification are held in the table below.

.. list-table:: Electrical characteristics, CI of commit 3b65caf
   :header-rows: 1
   :widths: 30 7 7 7 11 16 11 11

   * - Parameter
     - Min
     - Typ
     - Max
     - Crossings
     - Mismatch
     - Limit
     - Netlist [#netlist-cells]_
   * - Transimpedance at 100 MHz
     - 62.5
     - 66.0
     - 68.7
     - 62.5 to 65.7
     - –
     - min 60 dBohm
     - extracted core
   * - Bandwidth, -3 dB
     - 2.00
     - 3.06
     - 4.64
     - 2.39 to 4.43
     - 1.88 to 2.07, 30 at ss_cold
     - min 1.5 GHz
     - extracted core
   * - Overshoot, 20 uA 1 ns pulse
     - 7.95
     - 7.95
     - 9.96
     - 0.807 to 8.91
     - –
     - max 15 %
     - extracted core
   * - Input noise current, 1 MHz to 2 GHz average
     - 7.01
     - 7.37
     - 8.93
     - –
     - –
     - max 15 pA/rtHz
     - extracted core
   * - Overload error from 3 ns after a 2 mA 1 ns pulse
     - 0.873
     - 0.967
     - 3.83
     - 0.673 to 4.13
     - –
     - max 5 mV
     - extracted core
   * - Output operating point shift, 1 uA to 100 uA
     - 2.09
     - 3.04
     - 4.25
     - 2.23 to 2.94
     - 2.73 to 3.31, 30 at tt
     - max 20 mV
     - extracted core
   * - Output operating point shift over the mismatch run
     - –
     - –
     - –
     - –
     - 2.73 to 3.31, 30 at tt
     - max 20 mV
     - extracted core
   * - DC-restore loop phase margin
     - 79.4
     - 81.3
     - 83.3
     - –
     - –
     - min 60 deg
     - extracted core
   * - Supply power
     - 19.7
     - 19.7
     - 19.7
     - –
     - –
     - max 60 mW
     - extracted core
   * - Ranging pulses missed or misplaced, typical corner
     - 0
     - 0
     - 0
     - –
     - –
     - max 0 pulses
     - extracted core
   * - Ranging pulses missed or misplaced
     - 0
     - 0
     - 0
     - –
     - –
     - max 0 pulses
     - extracted core
   * - Least phase margin of the five stage loops
     - 66.4
     - 73.0
     - 79.9
     - –
     - –
     - min 45 deg
     - extracted core
   * - Settling time after a 1 us supply ramp
     - 6.83
     - 20.3
     - 26.2
     - –
     - –
     - max 50 us
     - extracted core
   * - Model bandwidth error against the transistors
     - 1.18
     - 1.18
     - 1.18
     - –
     - –
     - max 10 %
     - extracted core

The design's own rows, from the design review and the well bias, are held in the same
run.

.. list-table:: Design rows, CI of commit 3b65caf
   :header-rows: 1
   :widths: 30 7 7 7 11 16 11 11

   * - Parameter
     - Min
     - Typ
     - Max
     - Crossings
     - Mismatch
     - Limit
     - Netlist [#netlist-cells]_
   * - Least sink current at 1 uA ambient
     - 11.7
     - 15.6
     - 21.4
     - –
     - 14.2 to 17.3, 30 at tt
     - min 5 uA
     - extracted core
   * - Least sink current over the mismatch run
     - –
     - –
     - –
     - –
     - 14.2 to 17.3, 30 at tt
     - min 5 uA
     - extracted core
   * - Well-bias loop phase margin where it regulates
     - 68.4
     - –
     - 75.8
     - –
     - –
     - min 60 deg
     - extracted core
   * - Substrate current at the operating point
     - 0.00833
     - 0.00833
     - 5.78
     - 0.0102 to 4.91
     - –
     - max 20 uA
     - extracted core
   * - Substrate current during a 1 us supply ramp
     - 0.606
     - 0.835
     - 1.65
     - –
     - –
     - max 20 uA
     - extracted core
   * - Bandwidth over the mismatch run
     - –
     - –
     - –
     - –
     - 1.88 to 2.07, 30 at ss_cold
     - min 1.5 GHz
     - extracted core
   * - Phase margin of the header loop where it regulates
     - 65.2
     - 89.4
     - 89.4
     - 68.3 to 84.9
     - –
     - min 60 deg
     - extracted core
   * - Drop across the fully-on header, vdd - vddc
     - 4.24
     - –
     - 4.24
     - 4.19
     - –
     - max 5 mV
     - extracted core
   * - Largest rise of the transimpedance above its 100 MHz level
     - 0.191
     - 0.456
     - 0.773
     - 0.000660 to 0.414
     - –
     - max 1 dB
     - extracted core
   * - \-3 dB bandwidth with 250 fF source and load, upper bound
     - 2.00
     - 3.06
     - 4.64
     - 2.39 to 4.43
     - –
     - max 5.5 GHz
     - extracted core
   * - Real-number model -3 dB bandwidth against the transistors, every corner
     - 0.809
     - 1.18
     - 1.76
     - –
     - –
     - max 5 %
     - extracted core
   * - Real-number model output baseline at 100 uA of ambient against the transistors
     - 0.117
     - 0.201
     - 0.306
     - –
     - –
     - max 1 mV
     - extracted core

The stretch rows, the specification's and the design's own, are printed only and gate
nothing.

.. list-table:: Stretch rows, CI of commit 3b65caf
   :header-rows: 1
   :widths: 30 7 7 7 11 16 11 11

   * - Parameter
     - Min
     - Typ
     - Max
     - Crossings
     - Mismatch
     - Limit
     - Netlist [#netlist-cells]_
   * - Bandwidth, -3 dB
     - 2.00
     - 3.06
     - 4.64
     - –
     - –
     - min 2 GHz
     - extracted core
   * - Input noise current, 1 MHz to 2 GHz average
     - 7.37
     - 7.37
     - 7.37
     - –
     - –
     - max 10 pA/rtHz
     - extracted core
   * - Transistors' CPU time over the model's on the first microsecond of a ranging train
     - 3349
     - 3349
     - 3349
     - –
     - –
     - min 1000 x
     - extracted core

.. [#netlist-cells] Every receiver testbench simulates tia_chain as extracted from its
   layout, and the sign-off report names the netlist of each row as schematic because
   the cells dcr_filter, dcr_ota, dcr_sink, well_bias and chain_supply are simulated
   from their schematics.
