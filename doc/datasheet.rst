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
whose feedback resistor Rf1 (res_high_po, 1.18 kohm) carries the transimpedance,
with a diode-connected 4 um nfet across Rf1 that limits the input when a large return
saturates the stage. Stages 2 to 5 are inverters loaded by diode-connected inverters. Their gain is a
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
and 112 kHz over the corners and the ambient range (dcr_loop bench, CI run of commit
5896b1d). A preset in dcr_sink brings the hold node near its operating point at
power-up.

The five stages run on their own supply vddc, which a pfet header (chain_supply)
takes from vdd. Two replicas of stage 1 on vddc in the well bias (well_bias) hold the
chain current from both sides in split range. Above an upper threshold the header
lowers vddc, and below a lower one the header is fully on and an OTA pulls the
n-well of the chain pfets below vdd, which restores the stage currents at the slow
corners. The thresholds come as currents from bias_reference (Section 7).

Kokpeak comes as one channel, kokpeak_rx, and as the matched pair for differential
ranging, kokpeak_rx2. In the pair the start channel receives the laser's own light
and the return channel the echo, so every delay that both share cancels and the range
follows from the difference of their delays. Each channel (kokpeak_channel) is a
whole receiver with its own vdd and vss pads and its own damped decoupling
(supply_decap), and both take their thresholds from one bias_reference on the return
channel's supply (Section 8).

The block diagram below shows the receiver kokpeak_rx. The feedback resistors of
stages 2 to 5 are drawn inside their stages.

::

           mderived_in          xl1           xl2           xl3           xl4         mderived_out
   pd -------LLL-------+-[S1]-+-o1-LLL-i2-[S2]-o2-LLL-i3-[S3]-o3-LLL-i4-[S4]-o4-LLL-i5-[S5]-o5---LLL--- out
   photodiode          i1 '-Rf1-' f1                                                           250 fF load
                       |     |      supply of every stage <--- vddc --- chain_supply <--- drive ---+
                       |     |      n-well of every chain pfet <--- nw ----------------------------+-- well_bias
                       |     '-- dcr_filter --- sense_fb --+                                           (replicas)
                       +-------- dcr_filter --- sense_in --+-- dcr_ota --- hold --+                    thresholds
                       |                                                          |                    <-- bias_reference
                       |                                                          |
                       '------------------------------------------ dcr_sink <-----'

The main figures are listed in the table below, from the runs ``signoff run
signoff/kokpeak.toml`` and ``signoff run signoff/kokpeak_rx2.toml`` in the CI run of
commit 5896b1d (.ci/run on a clean clone), with tia_chain extracted from its layout
and the other cells from their schematics.

=====================================  ==============  =========================
Parameter                              Typical (tt)    Worst over five corners
=====================================  ==============  =========================
Transimpedance at 100 MHz              66.0 dBohm      62.5 dBohm (ff_hot)
Bandwidth, -3 dB                       2.95 GHz        1.94 GHz (ss_cold)
Peaking above the 100 MHz level        0.36 dB         0.59 dB (ff_cold)
Overshoot, 20 uA 1 ns return           7.22 %          8.35 % (ff_cold)
Input noise, 1 MHz to 2 GHz average    7.42 pA/rtHz    8.97 pA/rtHz (ff_hot)
Output noise, 1 MHz to 20 GHz rms      1.46 mV         1.55 mV (ff_hot)
Supply power, one channel              20.2 mW         tt only
Delay difference of the pair, 30       3.18 ps         tt only
mismatch samples
Model bandwidth against transistors    1.39 %          2.50 % (ff_cold)
=====================================  ==============  =========================

2. Pins
-------

The receiver kokpeak_rx has the four pins listed below, with output levels from the
CI run of commit 5896b1d.

=====  =========  ==========================================================================
Pin    Type       Use
=====  =========  ==========================================================================
pd     input      Photocurrent into the receiver, ambient and returns together
out    output     Output voltage into the 250 fF load. It rests at 0.85 V at tt with 1 uA of
                  ambient and falls with photocurrent (41.0 mV for the 20 uA return)
vdd    supply     1.8 V supply
vss    supply     Ground
=====  =========  ==========================================================================

The pair kokpeak_rx2 has the eight pins listed below. Each output rests and swings as
kokpeak_rx's out.

====================  =========  ================================================================
Pin                   Type       Use
====================  =========  ================================================================
pd_start              input      Start photocurrent, the laser's own light, into the start channel
pd_return             input      Return photocurrent, the echo, into the return channel
out_start             output     Start channel's output into 250 fF on vss_start
out_return            output     Return channel's output into 250 fF on vss_return
vdd_start, vss_start  supply     Start channel's pads
vdd_return,           supply     Return channel's pads, which also supply bias_reference
vss_return
====================  =========  ================================================================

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
Package of kokpeak_rx2          1 nH and 0.2 ohm in each of the four supply pins;
                                each photodiode and load on its channel's on-chip vss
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
bandwidth, peaking, bandwidth ceiling, overshoot, overload recovery, stage 1's input
peak, operating-point shift, substrate current and the header's margin and drop
there. ``make crossings``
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

The stretch rows are printed and gate nothing. In the CI run of commit 5896b1d the
2.0 GHz bandwidth stretch is met at every corner but ss_cold, where it reads
1.94 GHz. The 10 pA/rtHz noise stretch is met at tt. The model runs the first
microsecond of a ranging train 2637 times faster than the transistors (Section 9).

"Extracted" means here that tia_chain is simulated from its Magic extraction, which
holds capacitance only, with its parallel fingers joined by m and mult
(scripts/merge_fingers.py), so each joined device keeps the mismatch of its separate
fingers. The loop, well-bias, chain-supply, reference and decoupling cells
(dcr_filter, dcr_ota, dcr_sink, well_bias, chain_supply, bias_reference,
reference_load and supply_decap) are simulated from their schematics, with junction
areas and estimated wire loads. The coils and half-sections are the lumped models of
Section 6, and the photodiode, load and package are bench models. The sign-off tool
writes "schematic" beside every figure because those cells are not drawn.

The chain supply holds the fast corners near the chain current of the slow ones, so
the response is alike at every corner: bandwidth 1.94 to 4.62 GHz and peaking 0.16 to
0.59 dB over the five corners, with no rise past the -3 dB point. Over 30 mismatch
samples at ff_cold the overshoot stays within 6.5 to 10.3 % and the peaking within
0.42 to 0.73 dB. The output rms noise from 1 MHz to 20 GHz, which the comparator
behind the receiver sees, is 1.11 to 1.55 mV over the corners.

A 2 mA return takes stage 1's input to 1.21 to 1.48 V over the corners, within the
supply, because the limiter across Rf1 takes what Rf1 cannot. Its output level and
the spread of that level over the mismatch run are given in Section 8 with the
pair's other tables.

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

tia_chain expects the inter-stage coils and the half-sections of
spice/kokpeak_channel.spice around it. Each coil is a lumped inductance with a series resistance that gives a Q of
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
the CI run of commit 5896b1d.

=========  ===============  ===============  ===============
Corner     Section 1 (nH)   Sections 2, 3    Section 4 (nH)
                            (nH)
=========  ===============  ===============  ===============
tt         31.4             3.56             3.96
ss_cold    70.3             6.32             6.90
ss_hot     62.0             5.38             5.91
ff_cold    21.1             3.22             3.61
ff_hot     16.5             2.75             3.08
=========  ===============  ===============  ===============

With the chain supply the stage resistance of sections 2 to 4 spreads 1.43 times over
the corners (119 to 171 ohm), and L_T spans 2.8 to 6.9 nH there and 17 to 70 nH in
section 1. The coils were chosen on the pulse response of the extracted core at every
corner. The first coil sits near ff_cold's flat value, the inner two near twice tt's,
and the last below tt's, because ff_cold's overshoot, against the design's 10 %
budget, bounds the whole set.

``make sweep-lt`` scales the four inter-stage coils together by 0.4 to 1.6 and repeats
the chain with them shorted, at the five corners, and prints bandwidth,
transimpedance, peaking, overshoot and the bandwidth's extension over the coils-shorted
chain for each case. The chosen coils extend the bandwidth 1.69 times at tt, 1.29 at
ss_cold, 1.33 at ss_hot, 2.12 at ff_cold and 2.57 at ff_hot (run of commit 1612b0f).
Its figures stand in records/sweep_lt.txt and in the L_T sweep figure of Section 5.

``make sweep-q`` doubles the series resistance of every coil (a Q of 4 at 2 GHz) at the
same corners and prints the change of transimpedance and bandwidth beside the figures
of Wu et al., Section II, who report a gain 2 dB lower and a bandwidth 3 % lower for a
halved Q. The sweep is reported and never judged. In the run of commit c49438f the
transimpedance falls by 0.08 to 0.10 dB and the bandwidth by 2.4 % at ss_cold to
11.7 % at ff_hot (records/sweep_q.txt).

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
its threshold current. The lower replica, in nw, is held at the lower threshold.
Where it draws less, an OTA with a Miller capacitor drives an nfet sink, limited near
1 uA, that pulls nw below vdd, and a detector on the sink's source holds the OTA's
output once the sink reaches its limit, so the loop does not wind up while the chain
starts. The upper replica sits in a well of its own on vdd and is held at the upper
threshold. Where it draws more, a second OTA pulls drive down, the header's driver
conducts, and the header lowers vddc until the replica comes back to its threshold.
The well sink is turned off while the header's driver conducts, so the two actuators
never pull against each other. Until the references, vddc and both replicas are up,
a power-good condition holds nw at vdd and the header fully on, and weak pull-downs
hold the replicas' nodes.

bias_reference forms the thresholds once for both channels. The lower threshold is a
PTAT current from a weak-inversion current loop over a res_high_po resistor. The
upper threshold is the difference of two weak-inversion references whose resistor
corners cancel (n-diffusion against p-diffusion, and n-diffusion against res_high_po
with generic poly), which rises about twice from -20 to 85 C. The subtraction is made
once, and each channel receives a 1:1 copy of each threshold, cut below at 0.99 of
the upper one, and of a bias current, as currents into its own diodes. At tt each
output carries about 39 uA and the bias output 1.6 uA, and bias_reference draws
0.68 mA with both channels' outputs.

The thresholds and the operating point at each corner are given below, in chain
current, from the supply, ac and well_loop benches of the CI run of commit 5896b1d.
The supply bench runs only at the corners whose rows read it, so ss_hot's figures
come from the ac and well_loop benches.

=======  ==========  ==========  ==========  ========  =================  ===================  =================
Corner   Lower (mA)  Upper (mA)  Chain (mA)  vddc (V)  nw below vdd (mV)  Header loop margin   Well loop margin
=======  ==========  ==========  ==========  ========  =================  ===================  =================
tt       5.49        5.86        6.05        1.777     0.07               89.2 deg (79 kHz)    well at vdd
ss_cold  4.12        4.17        4.16        1.706     633                header fully on      76.0 deg (19 kHz)
ss_hot                                       1.704     197                header fully on      71.8 deg (21 kHz)
ff_cold  4.12        4.15        4.38        1.695     0.09               65.7 deg (1.78 MHz)  well at vdd
ff_hot   7.48        7.75        8.13        1.669     0.09               64.6 deg (1.74 MHz)  well at vdd
=======  ==========  ==========  ==========  ========  =================  ===================  =================

The header drops 4.17 mV at ss_cold, where it is fully on. Over 30 fixed-seed
mismatch samples at ff_cold the chain current has a sigma of 2.75 % of its mean,
which the upper threshold's mismatch sets. The upper threshold reads 4.05 mA at
-20 C at tt against the plan's 4.4 mA, and spreads 8.5 % with the resistor corners at
85 C, because holding ff_cold's response came first (Kokpeak design notes,
Section 4.19).

The header gives the chain a supply rejection that it lacked. With the loop closed,
the output lies 8.0, 7.9 and 2.0 dB below a ripple on vdd at 1 MHz, 100 MHz and 1 GHz
at tt, and 17.4, 11.6 and 7.8 dB below it at ff_hot, where the header regulates.
Under the 2 mA overload pulse vddc moves 18.5 mV at tt and 46.1 mV at ff_cold, because
the chain's diode loads draw about 15 pC more during the pulse. The design's 2 mV
budget would need about 7.5 nF on vddc, and is missed (Kokpeak design notes,
Section 7.7).

Each forward-biased pfet source is the emitter of a vertical PNP whose collector is
the substrate, and the pfet model hides that current. The sink is therefore limited
near 1 uA. The operating-point row takes 19 times the whole well current as the
substrate current, 4.7 uA at ss_cold. The start-up row reads the collector current of
the kit's vertical PNP (sky130_fd_pr__pnp_05v5) at the chain's source area through a
1 us supply ramp, 0.94 uA or less. The forward bias and the substrate current at every
corner are given in Section 8. The chain's sources sit up to 0.63 V forward of their
well at ss_cold, which is the design's operating point. The layout will therefore
place a substrate tap and an n-well tap beside every well that is forward-biased (nw,
which holds the chain's pfets and the lower replica), within the distances of the
kit's latch-up rules.

The start-up bench ramps the supply from 0 V in 1 us and judges the output, nw and
vddc against the operating point of a run long enough to reach it. Each loop's
settling is given below from the same run, with the largest excursion of any node of
the receiver beyond the rails during the ramp.

=========  ================  ==============  ==============  ======================
Corner     Output (us)       nw (us)         vddc (us)       Largest node excursion
                                                             beyond the rails (mV)
=========  ================  ==============  ==============  ======================
tt         14.3              11.7            19.7            52
ss_cold    35.6              48.1            7.4             55
ss_hot     25.7              36.9            6.1             49
ff_cold    7.6               9.5             10.9            64
ff_hot     9.7               8.9             12.9            48
=========  ================  ==============  ==============  ======================

The output settles within the design's 35 us budget at every corner but ss_cold,
where the sink's 1 uA limit slews nw by 630 mV and the output takes 35.6 us, and nw
settles last there. The start-up row's limit is 50 us. Every node of the receiver
stays within 64 mV of the rails during the ramp.

8. Two channels
---------------

kokpeak_rx2 holds the start channel and the return channel, each a kokpeak_channel,
and one bias_reference on the return channel's supply. Each channel has its own vdd
and vss pads, and its photodiode and load return to its own on-chip vss, so the start
pulse's supply current never flows through the return channel's package. Each
channel also holds supply_decap, fifty units of a 9.8 pF MIM capacitor in series with
125 ohm of res_high_po (490 pF and 2.5 ohm in all) between its vdd and vss, which damps
the ring of its pads with the chip's capacitance. Only currents cross between the
channels, so the two compare their replicas against the same thresholds and differ
only by their own mismatch.

The benches of the pair (channels, crosstalk, ranging2 and model_channels) reach each
channel's vdd and vss through 1 nH and 0.2 ohm, and read each output against its
channel's on-chip vss. A channel's delay runs from the 50 % point of a 20 uA, 1 ns
return's leading edge to the output's fall through half its own peak excursion; at tt
it is 269 ps. The table below is generated from the values of the whole sign-off run
of signoff/kokpeak_rx2.toml, which its caption names.

.. include:: datasheet_channels.rst

Two rows of the pair are missed and listed in signoff/pending. The two channels'
transimpedance differs by up to 1.22 dB in one of the 30 mismatch samples at tt
(sigma 0.42 dB), because the gain-stage nfets of each chain spread its transimpedance
by about 0.26 dB. At ff_cold the start output, released after a 2 mA start pulse,
rises about 25 mV above its baseline and falls back 13 mV below it 0.8 ns later, and
the ranging detector counts that fall as a second start. The drift of the delay
difference from -20 C to 85 C misses its 2 ps budget in 8 of the 30 samples. The
design notes give each with the attempts made (Kokpeak design notes, Sections 8.2 to
8.4).

A 2 mA start pulse moves the return output by 0.0023 mV or less, and the start output
is within 2.72 mV of its own baseline from 3 ns after that pulse. Each header's drop
at ss_cold, read from its channel's on-chip vdd, is 4.19 mV, and the two pads of each
channel take 2.9 to 3.1 mV more before it. The model serves the pair as two instances
on their own parameter files, and its delay agrees with each channel's within 0.43 ps
at tt (Section 9).

The sensor corrects its range for the walk of the delay with the return's amplitude,
and the comparator behind each output must track its level. The tables below give
both, with the pair's matching and the well's forward bias and substrate current at
every corner, from the same run.

.. include:: datasheet_figures.rst

9. Real-number model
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
commit 5896b1d are listed below. At 1 uA, the characterisation point, the baseline
agrees by construction.

=========  ==========================  ==============  ==================  =====================
Corner     Bandwidth, transistors      Bandwidth       Overshoot,          Baseline error at
           and model (GHz)             error (%)       transistors and     50 and 100 uA (mV)
                                                       model (%)
=========  ==========================  ==============  ==================  =====================
tt         2.952, 2.911                1.39            7.22, 7.30          0.19, 0.20
ss_cold    1.942, 1.925                0.90            8.29, 8.18          0.30, 0.31
ss_hot     2.045, 2.027                0.90            8.01, 7.97          0.28, 0.30
ff_cold    3.990, 3.890                2.50            8.35, 7.32          0.11, 0.12
ff_hot     4.620, 4.584                0.77            7.82, 7.20          0.11, 0.12
=========  ==========================  ==============  ==================  =====================

The transimpedance at 100 MHz agrees within 0.05 dB at every corner. The model runs
the first microsecond of a ranging train (returns of 20 uA and 200 uA in turn on
50 uA of ambient, one each 100 ns) in 0.10 s of CPU time against 270 s for the
transistors, 2637 times faster, each without its start-up (0.24 s and 1.1 s). It runs
100 us of the same train, 1000 returns, in 10 s and sees every return. These CPU
times scatter by about a third from run to run.

model/kokpeak_rx2_tb.sv runs the pair as two instances of kokpeak_rx, each on the
parameter file of its own channel (kokpeak_rx_start.params and
kokpeak_rx_return.params) and with a stimulus file of its own
(+stimulus_start=FILE, +stimulus_return=FILE). The two-channel model bench
(``signoff sim signoff/kokpeak_rx2.toml model_channels --corner tt``) characterises
each channel of kokpeak_rx2 on the supply that it sees behind its own pads and
compares each channel's delay from the model with the transistors'. In the CI run of
commit 5896b1d both channels' delays agree within 0.43 ps at tt (268.9 ps from the
transistors), and the delay difference is 0.002 ps from the transistors against
0.006 ps from the model. The pair's model runs a microsecond of a two-channel ranging
train, laser samples on the start channel and echoes on the return channel, 3752
times faster than the transistors, whose time is scaled from their first 200 ns.

The model holds no supply node, so what vddc does below about 100 MHz is left out of
it. Because it reads its coils from the netlist that the transistors simulate, a coil
entered wrongly in spice/kokpeak_channel.spice reaches both and the model still agrees with
the transistors. The response rows of the transistors catch such a slip instead.

The 27-state network is updated at the fixed step by its exact discrete form, which
is exact for a photocurrent that is straight between steps. Between returns, once
the photocurrent has stood still for 1 ns and every node lies within 1 uV of its DC
state, the chain is no longer stepped, and the model sleeps until the photocurrent
moves or the DC-restore loop's next update, where the chain is set to its DC state.

10. What was not verified
-------------------------

The following was not run or not modelled.

- The coils and half-sections are lumped models with a fixed Q. No coil is drawn, and
  self-resonance, shunt capacitance and substrate loss are not modelled.
- The extraction of tia_chain holds capacitance only, with no wire resistance.
- The loop, well-bias, chain-supply, reference and decoupling cells are not drawn. All
  rows are judged on the extracted core with these cells from their schematics and
  estimated wire loads. The two channels' chains are two instances of one
  extraction, not a matched pair drawn side by side.
  The diffusion resistors of the upper threshold's references are plain resistor
  elements with the kit's models, without their junctions, and the kit has no
  mismatch model for them, so the threshold's sigma may read low.
- The mismatch run covers dcop at tt, ac at ss_cold and ff_cold, pulse at ff_cold and
  the pair's channels bench at tt. The crosstalk, the pair's ranging train and the
  start-up are not run over mismatch.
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
- The header loop's margin over mismatch was not judged, and the peaking and
  overshoot over mismatch only at ff_cold.
- The package is 1 nH and 0.2 ohm in each supply pin with no coupling between pins,
  and the substrate between the two channels is not modelled, so the crosstalk
  figure holds only the path through bias_reference.
- Two tests of the design review were not run: a copy of the receiver with one feedback
  resistor halved, to show that the stages bench sees it, and a small step of the
  DC-restore loop, to check its phase margin against its overshoot.
- DRC of tia_chain runs without antenna and density rules.
- The model is compared with the transistors on bandwidth, transimpedance, overshoot
  of the 20 uA return and the output baseline at 1, 50 and 100 uA, and on each
  channel's delay at tt in the pair. Its overload recovery and its response to the
  200 uA returns are not compared with the transistors. It holds no noise, and its
  parameters hold for one corner at a time and the nominal devices, so it does not
  follow the two channels' mismatch.
- The CPU times of the model bench scatter by about a third from run to run on this
  machine, so the speed ratio is a rough figure.
- The standby mode is not built, so the design review's findings on standby (24, 27
  and 33) are open.
