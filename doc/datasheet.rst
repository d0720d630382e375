.. ============================================================================
..  datasheet.rst    Kokpeak optical receiver front end datasheet
.. ============================================================================

Kokpeak optical receiver front end
==================================

1. Description
--------------

Kokpeak is the optical receiver front end of a time-of-flight ranging sensor. It
turns the photodiode's return pulses into voltage pulses for the sensor's timing
comparator, while a DC-restore loop removes the ambient photocurrent. It is built in
SKY130 on nfet_01v8 and pfet_01v8 from one 1.8 V supply.

The signal path is a five-stage inverter-configuration transimpedance amplifier with
multiple inductive series peaking, after Wu et al., "CMOS Wideband Amplifiers Using
Multiple Inductive-Series Peaking Technique", Section II. Stage 1 is an inverter TIA
whose feedback resistor Rf1 (res_high_po, 1.18 kohm) carries the transimpedance.
Stages 2 to 5 are inverters loaded by diode-connected inverters. Their gain is a
width ratio of like transistors, and their own feedback resistors only set the DC
point, so the transimpedance follows Rf1 alone over the resistor corners. A coil
between each pair of stages forms the third-order ladder of equation (2) of the
reference with the output capacitance of one stage and the input capacitance of the
next. Two m-derived half-sections match the photodiode to stage 1 and stage 5 to the
load. The five stages and their feedback resistors form the drawn core, tia_chain.
The coils and half-sections are lumped models outside it.

The DC-restore loop senses the DC voltage across Rf1 through two matched RC
low-passes (dcr_filter). A five-transistor OTA (dcr_ota) with a designed input
offset of about 17 mV drives the hold capacitor at the gate of a degenerated NMOS
sink (dcr_sink) on the stage-1 input. The sink carries the ambient current plus a
standing current of about 16 uA, so it never cuts off and the output operating point
does not follow the ambient light. The loop's unity-gain frequency lies between 29
and 115 kHz over the corners and the ambient range (dcr_loop bench, run of commit
1d961c8). A preset in dcr_sink brings the hold node near its operating point at
power-up.

The well bias (well_bias) holds a replica of stage 1 at a PTAT reference current.
Where the replica draws less than the reference, which happens at the slow corners,
its OTA pulls the n-well of the chain pfets below vdd and restores the stage
currents (Section 7).

The block diagram below shows the receiver kokpeak_rx. The feedback resistors of
stages 2 to 5 are drawn inside their stages.

::

           mderived_in          xl1           xl2           xl3           xl4         mderived_out
   pd -------LLL-------+-[S1]-+-o1-LLL-i2-[S2]-o2-LLL-i3-[S3]-o3-LLL-i4-[S4]-o4-LLL-i5-[S5]-o5---LLL--- out
   photodiode          i1 '-Rf1-' f1                                                           250 fF load
                       |     |                  n-well of every chain pfet <--- nw --- well_bias
                       |     '-- dcr_filter --- sense_fb --+                          (replica, PTAT
                       +-------- dcr_filter --- sense_in --+-- dcr_ota --- hold --+    reference,
                       |                                                          |    limited sink)
                       '------------------------------------------ dcr_sink <-----'

The main figures are listed in the table below, from the run ``signoff run
signoff/kokpeak.toml`` in the CI run of commit 1d961c8 (.ci/run on a clean clone), with
tia_chain extracted from its layout.

=====================================  ==============  =========================
Parameter                              Typical (tt)    Worst over five corners
=====================================  ==============  =========================
Transimpedance at 100 MHz              66.2 dBohm      62.7 dBohm (ff_hot)
Bandwidth, -3 dB                       2.40 GHz        1.77 GHz (ss_cold)
Overshoot, 20 uA 1 ns return           4.6 %           8.2 % (ff_cold)
Input noise, 1 MHz to 2 GHz average    7.30 pA/rtHz    8.48 pA/rtHz (ff_hot)
Supply power                           16.0 mW         tt only
Model bandwidth against transistors    0.54 %          0.61 % (ss_cold)
=====================================  ==============  =========================

2. Pins
-------

The receiver kokpeak_rx has the four pins listed below, with output levels from the
run of commit 1d961c8.

=====  =========  ==========================================================================
Pin    Type       Use
=====  =========  ==========================================================================
pd     input      Photocurrent into the receiver, ambient and returns together
out    output     Output voltage into the 250 fF load. It rests at 0.86 V at tt with 1 uA of
                  ambient and falls with photocurrent (41.7 mV for the 20 uA return)
vdd    supply     1.8 V supply
vss    supply     Ground
=====  =========  ==========================================================================

The drawn core tia_chain has the pins listed below. kokpeak_rx ties each f_k to its
o_k and joins the stages through the coils. The f_k pins let the stages bench open
each local loop of the extracted core.

=========  ========  ===========================================================================
Pin        Type      Use
=========  ========  ===========================================================================
i1         input     Stage-1 input, from the input half-section. The DC-restore sink and the
                     sense_in filter connect here
i2 to i5   input     Inputs of stages 2 to 5, from coils xl1 to xl4
o1 to o4   output    Outputs of stages 1 to 4, into coils xl1 to xl4
o5         output    Output of stage 5, into the output half-section
f1         feedback  Far end of Rf1, tied to o1 and sensed by the sense_fb filter
f2 to f5   feedback  Far ends of Rf2 to Rf5, tied to o2 to o5
nw         bias      n-well of the chain pfets, driven by well_bias
vdd        supply    1.8 V supply
vss        supply    Ground
=========  ========  ===========================================================================

3. Operating conditions
-----------------------

The receiver is specified under the conditions in the table below. The benches place
the photodiode model at pd and the load at out.

==============================  ========================================================
Condition                       Value
==============================  ========================================================
Supply vdd                      1.71 to 1.89 V, 1.80 V typical
Temperature                     -20 to 85 C, 27 C typical
Photodiode (bench model)        250 fF junction, 20 ohm series, 10 Mohm shunt
Load on out                     250 fF
Ambient (DC) photocurrent       1 to 100 uA
Return pulse                    20 uA, 1 ns, 100 ps edges
Overload pulse                  2 mA, 1 ns, 100 ps edges
==============================  ========================================================

The five corners below span the specification's supply and temperature ranges, with
resistors and capacitors at their high ends for ss and their low ends for ff.

=========  =======  ========  ===========  =========  ==========
Corner     Process  vdd (V)   Temp. (C)    Resistor   Capacitor
=========  =======  ========  ===========  =========  ==========
tt         tt       1.80      27           typical    typical
ss_cold    ss       1.71      -20          high       high
ss_hot     ss       1.71      85           high       high
ff_cold    ff       1.89      -20          low        low
ff_hot     ff       1.89      85           low        low
=========  =======  ========  ===========  =========  ==========

Passives and transistors move independently, so the four crossings below are held
as well. Their configuration, signoff/crossings.toml, judges the transimpedance,
bandwidth, overshoot, overload recovery, operating-point shift and substrate current
there. ``make crossings`` runs the ac, pulse, dcop and well_loop
benches once at each crossing and writes records/crossings.txt.

==============  =======  ========  ===========  =================
Crossing        Process  vdd (V)   Temp. (C)    Resistor and cap.
==============  =======  ========  ===========  =================
ss_lores_cold   ss       1.71      -20          low
ff_lowv_hot     ff       1.71      85           low
ff_hires_cold   ff       1.89      -20          high
ff_hires_hot    ff       1.89      85           high
==============  =======  ========  ===========  =================

4. Electrical characteristics
-----------------------------

The table below is generated from the values of a whole sign-off run, which its
caption names, and holds the rows of the sign-off configurations with their limits.

.. include:: datasheet_characteristics.rst

The stretch rows are printed and gate nothing. In the run of commit 1d961c8 the
2.0 GHz bandwidth stretch is met at tt and the fast corners and missed at ss_cold and
ss_hot, where the stage currents rather than the coils set the bandwidth. The
10 pA/rtHz noise stretch is met at tt. The model's speed, 971 times the transistors'
on the first microsecond of a ranging train, falls just short of the design's aim of
1000 (Section 8).

"Extracted" means here that tia_chain is simulated from its Magic extraction, which
holds capacitance only, with its parallel fingers joined by m
(scripts/merge_fingers.py). The loop and well-bias cells (dcr_filter, dcr_ota,
dcr_sink and well_bias) are simulated from their schematics, with junction areas and
estimated wire loads. The coils and half-sections are the lumped models of Section 6,
and the photodiode and load are bench models. The sign-off tool writes "schematic"
beside every figure because the loop and well-bias cells are not drawn.

At the fast corners the ac bench finds the first -3 dB point at 10.5 to 11.2 GHz,
with 1.9 dB of peaking at ff_cold (run of commit 1d961c8). The response there stays
within 3 dB of its 100 MHz level up to a hump near 10 GHz, a resonance of the later
coils and the output half-section with the extracted capacitances (Kokpeak design
notes, Section 1.8), so the figure moves by GHz for a few tenths of a dB.

5. Typical curves
-----------------

The curves below are from the extracted core. ``make datasheet`` draws the first four,
``make sweep-lt`` the L_T sweep and ``make layout-png`` the layout. Each of the five
plots prints the command and commit that made it.

.. figure:: figures/zt_corners.png

   Transimpedance against frequency at the five corners (make datasheet).

.. figure:: figures/pulse.png

   Output for the 20 uA, 1 ns return at tt, ss_cold and ff_cold (make datasheet).

.. figure:: figures/noise.png

   Input-referred noise density at tt and ff_hot, from .noise (make datasheet).

.. figure:: figures/overload.png

   Output after the 2 mA, 1 ns pulse at tt and ff_cold, with the 5 mV band shaded (make datasheet).

.. figure:: figures/sweep_lt.png

   Transimpedance with the inter-stage coils at 0.4 to 1.6 times their values and shorted (make sweep-lt).

.. figure:: tia_chain_layout.png

   Layout of tia_chain, 94.3 by 11.3 um (make layout-png).

6. Coils and half-sections
--------------------------

tia_chain expects the inter-stage coils and the half-sections of spice/kokpeak_rx.spice
around it. Each coil is a lumped inductance with a series resistance that gives a Q of
8 at 2 GHz, R = 2 pi (2 GHz) L / 8. The inter-stage coils are listed below.

=====  ==========  ==========  ===============  ========================
Coil   From, to    L (nH)      Series R (ohm)   Fraction of L_T at tt
=====  ==========  ==========  ===============  ========================
xl1    o1, i2      10          15.71            0.37
xl2    o2, i3      2.9         4.56             0.94
xl3    o3, i4      2.9         4.56             0.94
xl4    o4, i5      2.2         3.46             0.64
=====  ==========  ==========  ===============  ========================

The half-sections have m = 0.6 and a 12 GHz cutoff, and their shunt arm, with its
flat image impedance, faces the stage. Their elements are listed below. The shunt
capacitor is the kit's MIM capacitor (sky130_fd_pr__cap_mim_m3_1).

==================  ===============  ==================  ===============
Half-section        Element          Value               Series R (ohm)
==================  ===============  ==================  ===============
mderived_in         series coil      1.19 nH             1.87
pd to i1            shunt coil       2.12 nH             3.33
150 ohm image       shunt capacitor  5.15 x 5.15 um
mderived_out        series coil      0.836 nH            1.31
o5 to out           shunt coil       1.49 nH             2.34
105 ohm image       shunt capacitor  6.16 x 6.16 um
==================  ===============  ==================  ===============

These lumped coils have no self-resonance, no shunt capacitance and no substrate loss,
and Magic extracts no inductance. A drawn coil must therefore be modelled with all
three before the values above can stand for it.

``make ladder`` characterises each stage of the extracted core with its well bias at
each corner and solves equation (2) of Wu et al. for the maximally flat L_T of each
inter-stage section. The table below gives the L_T that it printed in the CI run of
commit 1d961c8.

=========  ===============  ===============  ===============
Corner     Section 1 (nH)   Sections 2, 3    Section 4 (nH)
                            (nH)
=========  ===============  ===============  ===============
tt         26.9             3.08             3.46
ss_cold    65.3             6.17             6.75
ss_hot     57.6             5.31             5.84
ff_cold    8.69             1.09             1.25
ff_hot     8.70             1.38             1.57
=========  ===============  ===============  ===============

L_T spans 1 to 65 nH over the corners, so a fixed coil cannot sit at L_T
everywhere. The coils were chosen on the pulse response of the extracted core at tt,
ss_cold and ff_cold, as the fractions of the tt L_T given above. The first coil sets
the overshoot at ff_cold and adds little bandwidth at the slow corners, where the
stage currents limit it.

``make sweep-lt`` scales the four inter-stage coils together by 0.4 to 1.6 and repeats
the chain with them shorted, at tt, ss_cold, ss_hot and ff_cold, and prints bandwidth,
transimpedance, peaking and overshoot for each case. Its figures stand in
records/sweep_lt.txt and in the L_T sweep figure of Section 5.

``make sweep-q`` doubles the series resistance of every coil (a Q of 4 at 2 GHz) at the
same corners and prints the change of transimpedance and bandwidth beside the figures
of Wu et al., Section II, who report a gain 2 dB lower and a bandwidth 3 % lower for a
halved Q. The sweep is reported and never judged. For its figures, see the record
records/sweep_q.txt.

7. Well bias
------------

At ss, -20 C and 1.71 V the thresholds of nfet_01v8 and pfet_01v8 add up to about
1.65 V (Kokpeak design notes, Section 1.5), and a self-biased inverter runs near
threshold. The well bias lowers the pfet threshold there by forward-biasing the
n-well of the chain pfets (nw).

A replica of stage 1, with the same 8 um nfet fingers and 30 pfet units drawn as
separate instances, is held at a reference current from a PTAT reference, a
weak-inversion current loop over a res_high_po resistor. An OTA with a 2.5 pF Miller
capacitor drives an nfet sink that pulls nw below vdd until the replica reaches its
reference. At tt and the fast corners the replica already draws more than its
reference, the sink is off and nw rests at vdd. nw is decoupled to vdd by 9.8 pF, so
it follows the supply ramp.

Each forward-biased pfet source is the emitter of a vertical PNP whose collector is
the substrate, and the pfet model hides that current. The sink is therefore limited
near 1 uA, which stops the well current at 0.82 uA at the worst crossing
(records/crossings.txt). The operating-point row takes 19 times the whole well
current as the substrate current. The start-up row reads the collector current of the
kit's vertical PNP (sky130_fd_pr__pnp_05v5) at the chain's source area through a 1 us
supply ramp. At ss_cold the well bias lifts the stage-1 nfet gm from 0.37 to 0.82 of
its tt value (scratch run of the schematic).

The well voltage and the substrate current at each corner are given below, from the
ac, well_loop and startup benches of the run of commit 1d961c8, extracted core.

=========  ===============  ==================  ================  =====================
Corner     nw below vdd     Substrate, 19 x     Ramp peak, kit    Well-loop margin
           (mV)             well current (uA)   PNP (uA)          (crossover)
=========  ===============  ==================  ================  =====================
tt         0.10             0.008               0.79              well at vdd
ss_cold    628              4.5                 1.6               70.8 deg (31 kHz)
ss_hot     166              0.071               1.2               70.3 deg (26 kHz)
ff_cold    0.13             0.019               0.68              well at vdd
ff_hot     0.72             0.010               0.61              well at vdd
=========  ===============  ==================  ================  =====================

At the crossing ss_lores_cold the reference asks for more current than the well can
give, and the well sits at the sink's limit, 666 mV below vdd with 15.6 uA of
substrate current (records/crossings.txt). Where the well rests at vdd the loop gain
stays below -40 dB and no margin exists to print.

8. Real-number model
--------------------

The real-number SystemVerilog model model/kokpeak_rx.sv (module kokpeak_rx) lets the
sensor chip run long pulse trains without transistors. It contains the photodiode
model and the 250 fF load, as the benches do, so it is driven with the photocurrent
alone. Its ports and parameters are listed below.

=========  ======================  =================================================================
Name       Kind                    Meaning
=========  ======================  =================================================================
pd         ``input var real``      Photocurrent in amperes into the pd pin, ambient and returns
                                   together
out        ``output var real``     Voltage at the out pin in volts
PARAMS     parameter               Path of the parameter file of one corner, kokpeak_rx.params by
                                   default (read from the folder the simulator runs in)
STEP_PS    parameter               Fixed time step in ps, 20 by default
=========  ======================  =================================================================

The parameter file is written for each corner by the model bench. For tt the command
``signoff sim signoff/kokpeak.toml model --corner tt`` writes kokpeak_rx.params into
build/signoff/kokpeak.sim.model/spec/model/tt/. The bench characterises each stage
of the extracted core at that corner by its admittance parameters, with the
DC-restore loop and well_bias setting nw as in the receiver, and prints the well
voltage. It reads the loop gain and unity-gain frequency at 1, 50 and 100 uA of
ambient, the sink's largest current, and each stage's output range from a 2 mA pulse
into the input and one out of it. The model is compiled with Icarus Verilog and
instantiated as below. Icarus takes the file name as a literal in the instance.

::

    iverilog -g2012 -o build/kokpeak_rx_tb model/kokpeak_rx.sv model/kokpeak_rx_tb.sv

    kokpeak_rx #(
        .PARAMS  ("build/signoff/kokpeak.sim.model/spec/model/tt/kokpeak_rx.params"),
        .STEP_PS (20)
    ) receiver (
        .pd  (photocurrent),
        .out (output_voltage)
    );

The testbench model/kokpeak_rx_tb.sv reads a stimulus file of time and current pairs
(+stimulus=FILE), taken as piecewise linear, and writes the output every N steps
(+output=FILE, +every=N). It prints the number of returns that take the output more
than 10 mV below its starting level (+threshold_mv).

The model holds the parts listed below, each characterised at the run's corner.

- Each stage as a transconductance Gm into the inter-stage ladder of R_T, C1, L_T and
  C2 of equation (2) of Wu et al., with its own feedback resistor and capacitance
  between input and output, and a first-order lag of 1.4 to 2.5 ps on Gm
- Both m-derived half-sections, and the series resistance of each coil from its Q
- The DC-restore loop as a first-order high-pass with its unity-gain frequency, its
  static error from the loop gain, its standing current and the range of its sink
- The output range of each stage, which holds its output node

The model bench compares the model with the extracted transistors on the same
stimuli at every corner: a 1 uA step on 1 uA of ambient with a 20 ps edge for the
bandwidth and the transimpedance at 100 MHz, taken from the ratio of the spectra of
the two waveforms' derivatives, the 20 uA return of the pulse bench for the overshoot,
and the output at rest at 1, 50 and 100 uA of ambient. Its figures in the CI run of
commit 1d961c8 are listed below. At 1 uA, the characterisation point, the baseline
agrees by construction.

=========  ==========================  ==============  ==================  =====================
Corner     Bandwidth, transistors      Bandwidth       Overshoot,          Baseline error at
           and model (GHz)             error (%)       transistors and     50 and 100 uA (mV)
                                                       model (%)
=========  ==========================  ==============  ==================  =====================
tt         2.405, 2.392                0.54            4.59, 4.77          0.19, 0.21
ss_cold    1.770, 1.759                0.61            6.11, 6.16          0.30, 0.31
ss_hot     1.826, 1.816                0.55            5.83, 5.86          0.28, 0.30
ff_cold    11.23, 11.24                0.07            8.16, 7.28          0.13, 0.14
ff_hot     10.55, 10.51                0.35            1.56, 1.75          0.14, 0.15
=========  ==========================  ==============  ==================  =====================

The transimpedance at 100 MHz agrees within 0.05 dB at every corner. The model runs
the first microsecond of a ranging train (returns of 20 uA and 200 uA in turn on
50 uA of ambient, one each 100 ns) in 0.25 s of CPU time against 239 s for the
transistors, 971 times faster, each without its start-up (0.51 s and 0.93 s). It runs
100 us of the same train, 1000 returns, in 33 s and sees every return. These CPU times
scatter by about a third from run to run, and a scratch run of the same bench gave
1193 times.

The coils and half-sections inside the model are the values of Section 6. A top
level whose coils differ from them no longer agrees with the model, which is how the
planted fault with the digits of the third coil swapped is caught.

The 27-state network is updated at the fixed step by its exact discrete form, which
is exact for a photocurrent that is straight between steps. Between returns, once
the photocurrent has stood still for 1 ns and every node lies within 1 uV of its DC
state, the chain is no longer stepped. It is set to its DC state at each update of the
slow sink current, until the photocurrent moves again.

9. What was not verified
------------------------

The following was not run or not modelled.

- The coils and half-sections are lumped models with a fixed Q. No coil is drawn, and
  self-resonance, shunt capacitance and substrate loss are not modelled.
- The extraction of tia_chain holds capacitance only, with no wire resistance.
- The loop and well-bias cells are not drawn. All rows are judged on the extracted
  core with these cells from their schematics and estimated wire loads.
- The extracted fingers are joined by m, which share one mismatch draw, so the
  chain's own mismatch reads high. The mismatch run covers dcop at tt and ac at
  ss_cold only.
- The deep n-well of the chain nfets, forward-biased like the pfet well, is the
  remaining lever for the bandwidth stretch at the slow corners and was not tried.
- The kit's vertical PNP conducts about 35 times less per unit area than the pfet
  model's source junction (Kokpeak design notes, Section 3.6). The substrate current
  through the supply ramp is read from the kit's PNP and may therefore read low. The
  operating-point row takes the bound of 19 times the well current instead.
- ngspice devices are silent in transient. The noise figures come from .noise alone,
  and the ranging bench, which counts missed and spurious returns, runs without noise.
- At the crossings only the ac, pulse, overload, dcop and well_loop benches run. Noise,
  loop margins, start-up, power and ranging are not run there.
- Start-up settles in 38.7 us at ss_cold (run of commit 1d961c8), within the
  specification's 50 us but over the 35 us budget of the design, because the well
  loop settles last there.
- Two tests of the design review were not run: a copy of the receiver with one feedback
  resistor halved, to show that the stages bench sees it, and a small step of the
  DC-restore loop, to check its phase margin against its overshoot.
- DRC of tia_chain runs without antenna and density rules.
- The model is compared with the transistors on bandwidth, transimpedance, overshoot
  of the 20 uA return and the output baseline at 1, 50 and 100 uA. Its overload
  recovery, its response to the 200 uA returns and its delay are not compared with
  the transistors. It holds no noise, and its parameters hold for one corner at a
  time.
- The CPU times of the model bench scatter by about a third from run to run on this
  machine, so the speed ratio is a rough figure.
- The matched second channel for differential ranging is not built.
