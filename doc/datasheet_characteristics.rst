.. datasheet_characteristics.rst    written by scripts/datasheet_table.py from CI run of commit 5896b1d, do not edit

Every figure below comes from CI run of commit 5896b1d. The typical figure is at tt
(1.80 V, 27 C), and the minimum and maximum are taken over the corners tt, ss_cold,
ss_hot, ff_cold and ff_hot (1.71 to 1.89 V, -20 to 85 C). The crossings column gives the
range over ff_hires_cold, ff_hires_hot, ff_lowv_hot and ss_lores_cold, where resistor
and transistor corners cross. The mismatch column gives the range over the fixed-seed
mismatch run and the number of samples. A row whose figure is missing from the run is
printed as not run.

The rows of the specification are held in the table below.

.. list-table:: Electrical characteristics, CI run of commit 5896b1d
   :header-rows: 1
   :widths: 30 7 7 7 11 16 11 11

   * - Parameter
     - Min
     - Typ
     - Max
     - Crossings
     - Mismatch
     - Limit
     - Netlist [#netlist-datasheet-characteristics]_
   * - Transimpedance at 100 MHz
     - 62.5
     - 66.0
     - 68.7
     - 62.5 to 65.7
     - –
     - min 60 dBohm
     - extracted core
   * - Bandwidth, -3 dB
     - 1.94
     - 2.95
     - 4.62
     - 2.31 to 4.36
     - 1.87 to 1.98, 30 at ss_cold
     - min 1.5 GHz
     - extracted core
   * - Overshoot, 20 uA 1 ns pulse
     - 7.22
     - 7.22
     - 8.35
     - 0.845 to 8.47
     - 6.55 to 10.3, 30 at ff_cold
     - max 15 %
     - extracted core
   * - Input noise current, 1 MHz to 2 GHz average
     - 7.06
     - 7.42
     - 8.97
     - –
     - –
     - max 15 pA/rtHz
     - extracted core
   * - Overload error from 3 ns after a 2 mA 1 ns pulse
     - 0.524
     - 0.598
     - 3.28
     - 0.436 to 3.02
     - –
     - max 5 mV
     - extracted core
   * - Output operating point shift, 1 uA to 100 uA
     - 2.08
     - 3.03
     - 4.25
     - 2.22 to 2.94
     - 2.87 to 3.21, 30 at tt
     - max 20 mV
     - extracted core
   * - Output operating point shift over the mismatch run
     - –
     - –
     - –
     - –
     - 2.87 to 3.21, 30 at tt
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
     - 20.2
     - 20.2
     - 20.2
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
     - 67.0
     - 73.5
     - 80.5
     - –
     - –
     - min 45 deg
     - extracted core
   * - Settling time after a 1 us supply ramp
     - 7.56
     - 14.3
     - 35.6
     - –
     - –
     - max 50 us
     - extracted core
   * - Model bandwidth error against the transistors
     - 1.39
     - 1.39
     - 1.39
     - –
     - –
     - max 10 %
     - extracted core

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
     - Netlist [#netlist-datasheet-characteristics]_
   * - Least sink current at 1 uA ambient
     - 11.7
     - 15.6
     - 21.4
     - –
     - 13.6 to 17.6, 30 at tt
     - min 5 uA
     - extracted core
   * - Least sink current over the mismatch run
     - –
     - –
     - –
     - –
     - 13.6 to 17.6, 30 at tt
     - min 5 uA
     - extracted core
   * - Well-bias loop phase margin where it regulates
     - 71.8
     - –
     - 76.0
     - –
     - –
     - min 60 deg
     - extracted core
   * - Substrate current at the operating point
     - 0.00835
     - 0.00835
     - 4.71
     - 0.0103 to 3.22
     - –
     - max 20 uA
     - extracted core
   * - Substrate current during a 1 us supply ramp
     - 0.712
     - 0.861
     - 0.944
     - –
     - –
     - max 20 uA
     - extracted core
   * - Bandwidth over the mismatch run
     - –
     - –
     - –
     - –
     - 1.87 to 1.98, 30 at ss_cold
     - min 1.5 GHz
     - extracted core
   * - Phase margin of the header loop where it regulates
     - 64.6
     - 89.2
     - 89.2
     - 68.0 to 84.3
     - –
     - min 60 deg
     - extracted core
   * - Drop across the fully-on header, vdd - vddc
     - 4.17
     - –
     - 4.17
     - 4.07
     - –
     - max 5 mV
     - extracted core
   * - Largest node excursion beyond the rails in the supply ramp
     - 0.0484
     - 0.0522
     - 0.0642
     - –
     - –
     - max 0.3 V
     - extracted core
   * - Largest rise of the transimpedance above its 100 MHz level
     - 0.156
     - 0.363
     - 0.595
     - 0.000180 to 0.287
     - 0.418 to 0.734, 30 at ff_cold
     - max 1 dB
     - extracted core
   * - Overshoot for a 20 uA, 1 ns pulse over the fixed-seed mismatch run, every sample
     - –
     - –
     - –
     - –
     - 6.55 to 10.3, 30 at ff_cold
     - max 15 %
     - extracted core
   * - Largest rise of the transimpedance above its 100 MHz level over the fixed-seed mismatch run, every sample
     - –
     - –
     - –
     - –
     - 0.418 to 0.734, 30 at ff_cold
     - max 1 dB
     - extracted core
   * - \-3 dB bandwidth with 250 fF source and load, upper bound
     - 1.94
     - 2.95
     - 4.62
     - 2.31 to 4.36
     - –
     - max 5.5 GHz
     - extracted core
   * - Stage 1 input peak during a 2 mA 1 ns pulse
     - 1.21
     - 1.35
     - 1.48
     - 1.28 to 1.37
     - –
     - max 1.95 V
     - extracted core
   * - Real-number model -3 dB bandwidth against the transistors, every corner
     - 0.772
     - 1.39
     - 2.50
     - –
     - –
     - max 5 %
     - extracted core
   * - Real-number model output baseline at 100 uA of ambient against the transistors
     - 0.117
     - 0.201
     - 0.305
     - –
     - –
     - max 1 mV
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
     - Netlist [#netlist-datasheet-characteristics]_
   * - Bandwidth, -3 dB
     - 1.94
     - 2.95
     - 4.62
     - –
     - –
     - min 2 GHz
     - extracted core
   * - Input noise current, 1 MHz to 2 GHz average
     - 7.42
     - 7.42
     - 7.42
     - –
     - –
     - max 10 pA/rtHz
     - extracted core
   * - Sigma over mean of the chain's current over the fixed-seed mismatch run, printed only
     - –
     - –
     - –
     - –
     - 0.0275, sigma/mean of 30 at ff_cold
     - max 0.03
     - extracted core
   * - Transistors' CPU time over the model's on the first microsecond of a ranging train
     - 2637
     - 2637
     - 2637
     - –
     - –
     - min 1000 x
     - extracted core

.. [#netlist-datasheet-characteristics] Every receiver testbench simulates tia_chain as
   extracted from its layout, and the sign-off report names the netlist of each row as
   schematic because the cells dcr_filter, dcr_ota, dcr_sink, well_bias, chain_supply,
   bias_reference, reference_load and supply_decap are simulated from their schematics.
