.. datasheet_characteristics.rst    written by scripts/datasheet_table.py from CI run of commit 1d961c8 (.ci/run on a clean clone), do not edit

Every figure below comes from CI run of commit 1d961c8 (.ci/run on a clean clone). The
typical figure is at tt (1.80 V, 27 C), and the minimum and maximum are taken over the
corners tt, ss_cold, ss_hot, ff_cold and ff_hot (1.71 to 1.89 V, -20 to 85 C). The
crossings column gives the range over ff_hires_cold, ff_hires_hot, ff_lowv_hot and
ss_lores_cold, where resistor and transistor corners cross. The mismatch column gives
the range over the fixed-seed mismatch run and the number of samples. A row whose figure
is missing from the run is printed as not run.

The rows of the specification are held in the table below.

.. list-table:: Electrical characteristics, CI run of commit 1d961c8 (.ci/run on a clean clone)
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
     - 62.7
     - 66.2
     - 68.7
     - 62.7 to 66.5
     - –
     - min 60 dBohm
     - extracted core
   * - Bandwidth, -3 dB
     - 1.77
     - 2.40
     - 11.2
     - 2.13 to 11.0
     - 1.71 to 1.81, 30 at ss_cold
     - min 1.5 GHz
     - extracted core
   * - Overshoot, 20 uA 1 ns pulse
     - 1.56
     - 4.59
     - 8.16
     - 0.132 to 6.04
     - –
     - max 15 %
     - extracted core
   * - Input noise current, 1 MHz to 2 GHz average
     - 6.94
     - 7.30
     - 8.48
     - –
     - –
     - max 15 pA/rtHz
     - extracted core
   * - Overload error from 3 ns after a 2 mA 1 ns pulse
     - 0.794
     - 0.984
     - 1.14
     - 0.686 to 1.16
     - –
     - max 5 mV
     - extracted core
   * - Output operating point shift, 1 uA to 100 uA
     - 2.22
     - 3.09
     - 4.27
     - 2.28 to 3.07
     - 2.80 to 3.51, 30 at tt
     - max 20 mV
     - extracted core
   * - Output operating point shift over the mismatch run
     - –
     - –
     - –
     - –
     - 2.80 to 3.51, 30 at tt
     - max 20 mV
     - extracted core
   * - DC-restore loop phase margin
     - 79.2
     - 81.3
     - 83.3
     - –
     - –
     - min 60 deg
     - extracted core
   * - Supply power
     - 16.0
     - 16.0
     - 16.0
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
     - 65.9
     - 72.7
     - 82.4
     - –
     - –
     - min 45 deg
     - extracted core
   * - Settling time after a 1 us supply ramp
     - 5.24
     - 8.57
     - 38.7
     - –
     - –
     - max 50 us
     - extracted core
   * - Model bandwidth error against the transistors
     - 0.535
     - 0.535
     - 0.535
     - –
     - –
     - max 10 %
     - extracted core

The design's own rows, from the design review and the well bias, are held in the same
run.

.. list-table:: Design rows, CI run of commit 1d961c8 (.ci/run on a clean clone)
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
     - 21.3
     - –
     - 14.4 to 16.6, 30 at tt
     - min 5 uA
     - extracted core
   * - Least sink current over the mismatch run
     - –
     - –
     - –
     - –
     - 14.4 to 16.6, 30 at tt
     - min 5 uA
     - extracted core
   * - Well-bias loop phase margin where it regulates
     - 70.3
     - –
     - 70.8
     - –
     - –
     - min 60 deg
     - extracted core
   * - Substrate current at the operating point
     - 0.00821
     - 0.00821
     - 4.52
     - 0.00842 to 15.6
     - –
     - max 20 uA
     - extracted core
   * - Substrate current during a 1 us supply ramp
     - 0.609
     - 0.786
     - 1.60
     - –
     - –
     - max 20 uA
     - extracted core
   * - Bandwidth over the mismatch run
     - –
     - –
     - –
     - –
     - 1.71 to 1.81, 30 at ss_cold
     - min 1.5 GHz
     - extracted core
   * - Real-number model -3 dB bandwidth against the transistors, every corner
     - 0.0742
     - 0.535
     - 0.607
     - –
     - –
     - max 5 %
     - extracted core
   * - Real-number model output baseline at 100 uA of ambient against the transistors
     - 0.140
     - 0.207
     - 0.309
     - –
     - –
     - max 1 mV
     - extracted core

The stretch rows, the specification's and the design's own, are printed only and gate
nothing.

.. list-table:: Stretch rows, CI run of commit 1d961c8 (.ci/run on a clean clone)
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
     - 1.77
     - 2.40
     - 11.2
     - –
     - –
     - min 2 GHz
     - extracted core
   * - Input noise current, 1 MHz to 2 GHz average
     - 7.30
     - 7.30
     - 7.30
     - –
     - –
     - max 10 pA/rtHz
     - extracted core
   * - Transistors' CPU time over the model's on the first microsecond of a ranging train
     - 971
     - 971
     - 971
     - –
     - –
     - min 1000 x
     - extracted core

.. [#netlist-cells] Every receiver testbench simulates tia_chain as extracted from its
   layout, and the sign-off report names the netlist of each row as schematic because
   the cells dcr_filter, dcr_ota, dcr_sink and well_bias of the DC-restore loop and the
   well bias are simulated from their schematics.
