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
does not follow the ambient light. The loop's unity-gain frequency lies between 28.9
and 112 kHz over the corners and the ambient range (dcr_loop bench, CI of commit
3b65caf). A preset in dcr_sink brings the hold node near its operating point at
power-up.

The five stages run on their own supply vddc, which a pfet header (chain_supply)
takes from vdd. Two replicas of stage 1 on vddc in the well bias (well_bias) hold the
chain current from both sides in split range. Above an upper threshold the header
lowers vddc, and below a lower one the header is fully on and an OTA pulls the
n-well of the chain pfets below vdd, which restores the stage currents at the slow
corners (Section 7).

The block diagram below shows the receiver kokpeak_rx. The feedback resistors of
stages 2 to 5 are drawn inside their stages.

::

           mderived_in          xl1           xl2           xl3           xl4         mderived_out
   pd -------LLL-------+-[S1]-+-o1-LLL-i2-[S2]-o2-LLL-i3-[S3]-o3-LLL-i4-[S4]-o4-LLL-i5-[S5]-o5---LLL--- out
   photodiode          i1 '-Rf1-' f1                                                           250 fF load
                       |     |      supply of every stage <--- vddc --- chain_supply <--- drive ---+
                       |     |      n-well of every chain pfet <--- nw ----------------------------+-- well_bias
                       |     '-- dcr_filter --- sense_fb --+                                           (replicas,
                       +-------- dcr_filter --- sense_in --+-- dcr_ota --- hold --+                    two thresholds)
                       |                                                          |
                       '------------------------------------------ dcr_sink <-----'

The main figures are listed in the table below, from the run ``signoff run
signoff/kokpeak.toml`` in the CI run of commit 3b65caf (.ci/run on a clean clone), with
tia_chain extracted from its layout and the other cells from their schematics.

=====================================  ==============  =========================
Parameter                              Typical (tt)    Worst over five corners
=====================================  ==============  =========================
Transimpedance at 100 MHz              66.0 dBohm      62.5 dBohm (ff_hot)
Bandwidth, -3 dB                       3.06 GHz        2.00 GHz (ss_cold)
Peaking above the 100 MHz level        0.46 dB         0.77 dB (ff_cold)
Overshoot, 20 uA 1 ns return           7.95 %          9.96 % (ff_cold)
Input noise, 1 MHz to 2 GHz average    7.37 pA/rtHz    8.93 pA/rtHz (ff_hot)
Output noise, 1 MHz to 20 GHz rms      1.49 mV         1.56 mV (ff_hot)
Supply power                           19.7 mW         tt only
Model bandwidth against transistors    1.18 %          1.76 % (ff_cold)
=====================================  ==============  =========================

2. Pins
-------

The receiver kokpeak_rx has the four pins listed below, with output levels from the
CI run of commit 3b65caf.

=====  =========  ==========================================================================
Pin    Type       Use
=====  =========  ==========================================================================
pd     input      Photocurrent into the receiver, ambient and returns together
out    output     Output voltage into the 250 fF load. It rests at 0.85 V at tt with 1 uA of
                  ambient and falls with photocurrent (41.1 mV for the 20 uA return)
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
vdd        supply    Chain supply, wired to vddc from chain_supply in kokpeak_rx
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
bandwidth, peaking, bandwidth ceiling, overshoot, overload recovery, operating-point
shift, substrate current and the header's margin and drop there. ``make crossings``
runs the ac, pulse, dcop, well_loop and supply benches once at each crossing and
writes records/crossings.txt.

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

The stretch rows are printed and gate nothing. In the CI run of commit 3b65caf the
2.0 GHz bandwidth stretch is met at every corner but ss_cold, where it reads
1.996 GHz. The 10 pA/rtHz noise stretch is met at tt. The model runs the first
microsecond of a ranging train 3349 times faster than the transistors (Section 8).

"Extracted" means here that tia_chain is simulated from its Magic extraction, which
holds capacitance only, with its parallel fingers joined by m
(scripts/merge_fingers.py). The loop, well-bias and chain-supply cells (dcr_filter,
dcr_ota, dcr_sink, well_bias and chain_supply) are simulated from their schematics,
with junction areas and estimated wire loads. The coils and half-sections are the
lumped models of Section 6, and the photodiode and load are bench models. The
sign-off tool writes "schematic" beside every figure because those cells are not
drawn.

The chain supply holds the fast corners near the chain current of the slow ones, so
the response is alike at every corner: bandwidth 2.00 to 4.64 GHz and peaking 0.19 to
0.77 dB over the five corners, with no rise past the -3 dB point. Before the chain
supply the fast corners stayed within 3 dB of their 100 MHz level up to a hump near
10 GHz (Kokpeak design notes, Section 1.8). The output rms noise from 1 MHz to 20 GHz,
which the comparator behind the receiver sees, is 1.13 to 1.56 mV over the corners.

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
xl1    o1, i2      20          31.42            0.69
xl2    o2, i3      5.8         9.11             1.65
xl3    o3, i4      5.8         9.11             1.65
xl4    o4, i5      3.0         4.71             0.77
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

``make ladder`` characterises each stage of the extracted core with its well bias and
chain supply at each corner and solves equation (2) of Wu et al. for the maximally
flat L_T of each inter-stage section. The table below gives the L_T that it printed in
the CI run of commit 3b65caf.

=========  ===============  ===============  ===============
Corner     Section 1 (nH)   Sections 2, 3    Section 4 (nH)
                            (nH)
=========  ===============  ===============  ===============
tt         29.1             3.51             3.90
ss_cold    65.6             6.26             6.83
ss_hot     57.9             5.38             5.90
ff_cold    19.4             3.13             3.52
ff_hot     15.4             2.75             3.07
=========  ===============  ===============  ===============

With the chain supply the stage resistance of sections 2 to 4 spreads 1.43 times over
the corners (119 to 170 ohm), and L_T spans 2.8 to 6.8 nH there and 15 to 66 nH in
section 1. The coils were chosen on the pulse response of the extracted core at every
corner. The first coil sits at ff_cold's flat value, the inner two near twice tt's,
and the last below tt's, because ff_cold's overshoot (9.96 %, against the design's
10 % budget) bounds the whole set.

``make sweep-lt`` scales the four inter-stage coils together by 0.4 to 1.6 and repeats
the chain with them shorted, at the five corners, and prints bandwidth,
transimpedance, peaking, overshoot and the bandwidth's extension over the coils-shorted
chain for each case. The chosen coils extend the bandwidth 1.71 times at tt, 1.30 at
ss_cold, 1.34 at ss_hot, 2.16 at ff_cold and 2.53 at ff_hot (run of commit 914b0a3).
Its figures stand in records/sweep_lt.txt and in the L_T sweep figure of Section 5.

``make sweep-q`` doubles the series resistance of every coil (a Q of 4 at 2 GHz) at the
same corners and prints the change of transimpedance and bandwidth beside the figures
of Wu et al., Section II, who report a gain 2 dB lower and a bandwidth 3 % lower for a
halved Q. The sweep is reported and never judged. In the run of commit b3576d1 the
transimpedance falls by 0.08 to 0.10 dB and the bandwidth by 2.5 % at ss_cold to 11 %
at ff_hot (records/sweep_q.txt).

7. Chain supply and well bias
-----------------------------

At ss, -20 C and 1.71 V the thresholds of nfet_01v8 and pfet_01v8 add up to about
1.65 V (Kokpeak design notes, Section 1.5), and a self-biased inverter runs near
threshold, while at ff it draws about twice its typical current. The five stages
therefore run on their own supply vddc, and the chain current is held from both
sides: a pfet header lowers vddc at the fast corners, and a forward bias of the
chain pfets' n-well (nw) lifts the slow ones.

chain_supply holds the header, 7.5 mm of pfet at L = 0.15 um (0.57 ohm fully on), its
driver, a 128 um pfet from vdd with a res_high_po pull-down to vss that turns the
header fully on while drive is high, and 150 pF of MIM decoupling on vddc. A 4.1 pF
Miller capacitor across the driver sets the header loop's dominant pole, and 9.8 pF
from vddc to the header's gate lets the header answer the chain's current step in
overload within a nanosecond.

well_bias holds two replicas of stage 1 on vddc, each with the same 8 um nfet fingers
and 30 pfet units as stage 1, split at its self-biased node so that each half carries
its threshold current. The lower replica, in nw, is held at the lower threshold, a
PTAT reference from a weak-inversion current loop over a res_high_po resistor. Where
it draws less, an OTA with a Miller capacitor drives an nfet sink, limited near 1 uA,
that pulls nw below vdd. The upper replica sits in a well of its own on vdd and is
held at the upper threshold, the difference of two weak-inversion references whose
resistor corners cancel (n-diffusion against p-diffusion, and n-diffusion against
res_high_po with generic poly), which rises 1.8 times from -20 to 85 C. Where it draws
more, a second OTA pulls drive down, the header's driver conducts, and the header
lowers vddc until the replica comes back to its threshold. The lower threshold is cut at 0.98 of the upper one, and the
well sink is turned off while the header's driver conducts, so the two actuators
never pull against each other. Until the reference, vddc and both replicas are up, a
power-good condition holds nw at vdd and the header fully on.

The thresholds and the operating point at each corner are given below, in chain
current, from the supply, ac and well_loop benches of the CI run of commit 3b65caf.
The supply bench runs only at the corners whose rows read it, so ss_hot's figures
come from the ac and well_loop benches.

=======  ==========  ==========  ==========  ========  =================  ===================  =================
Corner   Lower (mA)  Upper (mA)  Chain (mA)  vddc (V)  nw below vdd (mV)  Header loop margin   Well loop margin
=======  ==========  ==========  ==========  ========  =================  ===================  =================
tt       5.50        5.93        6.12        1.780     0.07               89.4 deg (62 kHz)    well at vdd
ss_cold  4.17        4.27        4.21        1.706     639                header fully on      75.8 deg (25 kHz)
ss_hot                                       1.704     199                header fully on      68.4 deg (28 kHz)
ff_cold  4.16        4.25        4.49        1.699     0.09               66.3 deg (1.78 MHz)  well at vdd
ff_hot   7.37        7.77        8.14        1.670     0.09               65.2 deg (1.74 MHz)  well at vdd
=======  ==========  ==========  ==========  ========  =================  ===================  =================

The header drops 4.24 mV at ss_cold, where it is fully on. At the crossings the chain
draws 4.17 mA at ss_lores_cold with the well 634 mV below vdd and 4.36 to 8.73 mA at
the fast crossings, where the header loop keeps 68.3 deg or more (signoff/crossings.toml,
same run). Over 30 fixed-seed mismatch samples at ss_cold the well voltage has a sigma
of 14 mV, because the lower threshold lies within 2 % of its cut there and takes on
the upper threshold's mismatch, which is about 3 to 4 % of current (Kokpeak design
notes, Section 4.16).

The header gives the chain a supply rejection that it lacked. With the loop closed,
the output lies 8.2, 7.8 and 1.5 dB below a ripple on vdd at 1 MHz, 100 MHz and 1 GHz
at tt, and 16.4, 11.5 and 7.8 dB below it at ff_hot, where the header regulates. Under
the 2 mA overload pulse vddc moves 17.4 mV at tt and 52 mV at ff_cold, because the
chain's diode loads draw about 15 pC more during the pulse. The design's 2 mV budget
would need about 7.5 nF on vddc, and is missed (Kokpeak design notes, Section 7.7).

Each forward-biased pfet source is the emitter of a vertical PNP whose collector is
the substrate, and the pfet model hides that current. The sink is therefore limited
near 1 uA. The operating-point row takes 19 times the whole well current as the
substrate current, 5.8 uA at ss_cold and 4.9 uA at ss_lores_cold. The start-up row
reads the collector current of the kit's vertical PNP (sky130_fd_pr__pnp_05v5) at the
chain's source area through a 1 us supply ramp, 1.65 uA or less. The start-up bench
prints each loop's settling after the ramp, given below from the same run.

=========  ================  ==============  ==============  ======================
Corner     Output (us)       Well (us)       vddc (us)       Largest nw forward
                                                             bias above settled (mV)
=========  ================  ==============  ==============  ======================
tt         20.3              7.6             29.2            53
ss_cold    26.2              28.1            4.0             2.8
ss_hot     19.3              26.0            4.0             0.7
ff_cold    6.8               7.1             8.6             59
ff_hot     7.5               5.8             7.3             52
=========  ================  ==============  ==============  ======================

At tt and the fast corners nw dips about 55 mV below vdd early in the ramp, while the
reference starts, and then rests at vdd. The output settles within the design's
35 us budget at every corner. vddc settles last at tt, where the header sits near
dropout with little gain (Kokpeak design notes, Section 7.3).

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
DC-restore loop, well_bias and chain_supply setting nw and vddc as in the receiver,
and prints vddc beside the well voltage. vddc is held at AC ground in the stage deck
alone, and the deck's vddc and well voltage must match the receiver's within 1 mV.
The bench reads every coil, its series resistance and each half-section capacitor
from the netlist that ngspice simulates, and writes them into the parameter file
(section1_lt to section4_lt with their series resistance, and the half-sections'
arms and capacitors). It reads the loop gain and unity-gain frequency at 1, 50 and 100 uA of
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
- Both m-derived half-sections, and each coil with the series resistance that the
  netlist gives it
- The DC-restore loop as a first-order high-pass with its unity-gain frequency, its
  static error from the loop gain, its standing current and the range of its sink
- The output range of each stage, which holds its output node

The model bench compares the model with the extracted transistors on the same
stimuli at every corner: a 1 uA step on 1 uA of ambient with a 20 ps edge for the
bandwidth and the transimpedance at 100 MHz, taken from the ratio of the spectra of
the two waveforms' derivatives, the 20 uA return of the pulse bench for the overshoot,
and the output at rest at 1, 50 and 100 uA of ambient. Its figures in the CI run of
commit 3b65caf are listed below. At 1 uA, the characterisation point, the baseline
agrees by construction.

=========  ==========================  ==============  ==================  =====================
Corner     Bandwidth, transistors      Bandwidth       Overshoot,          Baseline error at
           and model (GHz)             error (%)       transistors and     50 and 100 uA (mV)
                                                       model (%)
=========  ==========================  ==============  ==================  =====================
tt         3.065, 3.029                1.18            7.95, 8.00          0.19, 0.20
ss_cold    1.998, 1.980                0.90            8.65, 8.55          0.30, 0.31
ss_hot     2.099, 2.080                0.88            8.33, 8.32          0.28, 0.30
ff_cold    4.167, 4.094                1.76            9.96, 8.77          0.11, 0.12
ff_hot     4.640, 4.602                0.81            8.89, 8.23          0.11, 0.12
=========  ==========================  ==============  ==================  =====================

The transimpedance at 100 MHz agrees within 0.05 dB at every corner. The model runs
the first microsecond of a ranging train (returns of 20 uA and 200 uA in turn on
50 uA of ambient, one each 100 ns) in 0.19 s of CPU time against 630 s for the
transistors, 3349 times faster, each without its start-up (0.42 s and 1.1 s). It runs
100 us of the same train, 1000 returns, in 17 s and sees every return. The
transistors' time grew about 2.6 times with the chain supply's two replicas and
references. These CPU times scatter by about a third from run to run.

The model holds no supply node, so what vddc does below about 100 MHz is left out of
it. Because it reads its coils from the netlist that the transistors simulate, a coil
entered wrongly in spice/kokpeak_rx.spice reaches both and the model still agrees with
the transistors. The response rows of the transistors catch such a slip instead.

The 27-state network is updated at the fixed step by its exact discrete form, which
is exact for a photocurrent that is straight between steps. Between returns, once
the photocurrent has stood still for 1 ns and every node lies within 1 uV of its DC
state, the chain is no longer stepped, and the model sleeps until the photocurrent
moves or the DC-restore loop's next update, where the chain is set to its DC state.

9. What was not verified
------------------------

The following was not run or not modelled.

- The coils and half-sections are lumped models with a fixed Q. No coil is drawn, and
  self-resonance, shunt capacitance and substrate loss are not modelled.
- The extraction of tia_chain holds capacitance only, with no wire resistance.
- The loop, well-bias and chain-supply cells are not drawn. All rows are judged on the
  extracted core with these cells from their schematics and estimated wire loads.
  The diffusion resistors of the upper threshold's references are plain resistor
  elements with the kit's models, without their junctions, and the kit has no
  mismatch model for them, so the threshold's sigma may read low.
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
- At the crossings only the ac, pulse, overload, dcop, well_loop and supply benches
  run. Noise, the DC-restore and stage loop margins, start-up, power and ranging are
  not run there.
- The supply bench runs in CI only where its rows read it (tt, ss_cold, ff_cold and
  ff_hot). Its supply rejection and vddc ripple are printed and judged by no row.
- The header loop's margin over mismatch and the peaking and overshoot over mismatch
  at the fast corners were not judged. In a scratch run of 30 samples at ff_cold the
  chain current spread from 4.27 to 5.14 mA, so some samples may overshoot by more
  than the design's 10 % budget. Their overshoot was not simulated.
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
- The matched second channel for differential ranging and the standby mode are not
  built, so the design review's findings on standby (24 and 27) and on the package's
  drop (part of 26) are open.
