# Kokpeak

Kokpeak is the optical receiver front end of a time-of-flight ranging sensor chip. It converts the photodiode's current pulses into voltage pulses for the sensor's timing comparator, while a DC-restore loop removes the ambient photocurrent. The signal path is a five-stage inverter-configuration transimpedance amplifier with multiple inductive series peaking, after C.-H. Wu, C.-H. Lee, W.-S. Chen and S.-I. Liu, "CMOS Wideband Amplifiers Using Multiple Inductive-Series Peaking Technique" (IEEE Journal of Solid-State Circuits, 2005, Section II). It is built in SKY130 on nfet_01v8 and pfet_01v8 from one 1.8 V supply.

## 1. Block diagram

Stage 1 is an inverter TIA whose feedback resistor Rf1 (1.18 kohm) carries the transimpedance. Stages 2 to 5 are inverters loaded by diode-connected inverters, so their gain is a ratio of like transistors and the transimpedance follows Rf1 alone over resistor corners. A coil between each pair of stages forms the third-order ladder of equation (2) of the reference with the stage capacitances, and m-derived half-sections match the photodiode and the load. The coils and half-sections are lumped models with a Q of 8 at 2 GHz and lie outside the drawn core.

```
        mderived_in            L1            L2            L3           L4           mderived_out
 pd ───────mmm──────┬─[S1]─┬─o1─mmm─i2─[S2]─o2─mmm─i3─[S3]─o3─mmm─i4─[S4]─o4─mmm─i5─[S5]─o5───mmm───── out
 250 fF            i1 └Rf1┘f1                                                                      250 fF
                    │  │
                    │  └─ dcr_filter ─ sense_fb ─┐
                    ├──── dcr_filter ─ sense_in ─┤ dcr_ota ─ hold ─┐
                    └──────────────────────────── dcr_sink ◄───────┘
```

The loop senses the DC voltage across Rf1 through two matched RC low-passes. The OTA has a designed input offset of about 17 mV, so the loop holds a standing current of about 16 uA in Rf1 and the sink carries the ambient current plus that amount. The sink never cuts off, and the output operating point, set by the self-biased chain, does not follow the ambient light. A preset in dcr_sink brings the hold node near its operating point at power-up.

## 2. Results at the typical corner

The table below gives every row of the specification at tt (1.80 V, 27 C). Every figure is from the schematic, with estimated wire loads, in the run `signoff run signoff/kokpeak.toml` of commit 00d074e. The other corners are in doc/design_review.rst and in the report that the same run leaves in build/signoff/kokpeak/spec/table.md.

| Row | Figure | Limit |
|---|---|---|
| Transimpedance at 100 MHz | 66.1 dBohm | at least 60 dBohm |
| Bandwidth, -3 dB | 2.77 GHz | at least 1.5 GHz (2.0 GHz stretch) |
| Overshoot, 20 uA 1 ns pulse | 5.1 % | at most 15 % |
| Input noise, 1 MHz to 2 GHz average | 7.26 pA/rtHz | at most 15 pA/rtHz (10 pA/rtHz stretch) |
| Overload recovery after 2 mA, 1 ns | 0.98 mV | at most 5 mV |
| Operating point shift, 1 uA to 100 uA | 3.07 mV (2.86 to 3.30 mV over 30 mismatch samples) | at most 20 mV |
| DC-restore loop phase margin | 81.3 deg | at least 60 deg |
| Least stage loop phase margin | 73.6 deg | at least 45 deg |
| Start-up | 8.5 us | at most 50 us |
| Supply power | 11.7 mW | at most 60 mW |
| Ranging pulses missed, misplaced or spurious | 0 | 0 |

The bandwidth row is missed at ss_cold (1.14 GHz). That row stands in signoff/pending with its cause.

## 3. Tools

The project needs the sign-off command `signoff`, which runs every bench at every corner of signoff/kokpeak.limits.toml and judges each figure against the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending. The project also needs ngspice, xschem, the SKY130 PDK under $PDK_ROOT (sky130A), GNU make and Python 3.11 or newer.

## 4. Use

The main benches of the receiver run at the typical corner with

    make sim

and the project's own tests pass with

    make test

`make netlist` writes the netlists of the xschem schematics to build/netlist, and `make ladder` prints the inter-stage ladder solve for the chain netlist (CORNER=ss_hot, for example, selects a corner). CI runs `bash .ci/run`, which builds the netlists, runs the tests and the ladder solve, runs `signoff run` on every configuration in signoff/, and prints signoff/pending.

## 5. Repository

The files are laid out as follows.

| Folder | Contents |
|---|---|
| xschem/ | Leaf cells (tia_input, tia_gain, tia_output, dcr_filter, dcr_ota, dcr_sink) and the chain tia_chain, each size with its reason |
| spice/ | Hand-written lumped coil, m-derived half-sections and the top level kokpeak_rx |
| benches/ | One ngspice testbench a figure group, the photodiode model, and the ranging pulse detector |
| scripts/ | The inter-stage ladder solve |
| signoff/ | The sign-off configurations, the copy of the locked limits, and the pending list |
| tests/ | Tests of the project's own measurements, with their inputs in tests/cases |
| doc/ | The design review table and the design notes |
