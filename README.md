# Kokpeak

Kokpeak is the optical receiver front end of a time-of-flight ranging sensor chip. It converts the photodiode's current pulses into voltage pulses for the sensor's timing comparator, while a DC-restore loop removes the ambient photocurrent. The signal path is a five-stage inverter-configuration transimpedance amplifier with multiple inductive series peaking, after C.-H. Wu, C.-H. Lee, W.-S. Chen and S.-I. Liu, "CMOS Wideband Amplifiers Using Multiple Inductive-Series Peaking Technique" (IEEE Journal of Solid-State Circuits, 2005, Section II). It is built in SKY130 on nfet_01v8 and pfet_01v8 from one 1.8 V supply.

## 1. Block diagram

Stage 1 is an inverter TIA whose feedback resistor Rf1 (1.18 kohm) carries the transimpedance. Stages 2 to 5 are inverters loaded by diode-connected inverters, so their gain is a ratio of like transistors and the transimpedance follows Rf1 alone over resistor corners. A coil between each pair of stages forms the third-order ladder of equation (2) of the reference with the stage capacitances, and m-derived half-sections match the photodiode and the load. The coils and half-sections are lumped models with a Q of 8 at 2 GHz and lie outside the drawn core (tia_chain, drawn in layout/tia_chain.tcl).

```
        mderived_in            L1            L2            L3           L4           mderived_out
 pd ───────mmm──────┬─[S1]─┬─o1─mmm─i2─[S2]─o2─mmm─i3─[S3]─o3─mmm─i4─[S4]─o4─mmm─i5─[S5]─o5───mmm───── out
 250 fF            i1 └Rf1┘f1                                                                      250 fF
                    │  │                 n-well of every chain pfet ◄── nw ── well_bias (replica, PTAT
                    │  │                                                      reference, limited sink)
                    │  └─ dcr_filter ─ sense_fb ─┐
                    ├──── dcr_filter ─ sense_in ─┤ dcr_ota ─ hold ─┐
                    └──────────────────────────── dcr_sink ◄───────┘
```

The loop senses the DC voltage across Rf1 through two matched RC low-passes. The OTA has a designed input offset of about 17 mV, so the loop holds a standing current of about 16 uA in Rf1 and the sink carries the ambient current plus that amount. The sink never cuts off, and the output operating point, set by the self-biased chain, does not follow the ambient light. A preset in dcr_sink brings the hold node near its operating point at power-up.

The well bias holds a replica of stage 1 at a PTAT reference current. Where the replica draws less than the reference (the slow corners), its OTA pulls the n-well of the replica and of every chain pfet below vdd, which lowers the pfet threshold and restores the stage currents. At tt and the fast corners the replica draws more and the well rests at vdd. The sink that pulls the well is limited to under 1 uA, because each forward-biased pfet source is the emitter of a vertical PNP into the substrate.

## 2. Results

The table below gives every row of the specification, with its typical figure at tt (1.80 V, 27 C) and its worst figure over the five corners (ss and ff at 1.71 and 1.89 V, -20 and 85 C, with resistors and capacitors at their slow and fast ends). Every figure is from `signoff run signoff/kokpeak.toml` in the CI run of commit 1d961c8 (.ci/run on a clean clone), with tia_chain extracted from its layout and the loop and well-bias cells simulated from their schematics. The full table is in the report that the same run leaves in build/signoff/kokpeak/spec/table.md, and in the datasheet, doc/datasheet.rst.

| Row | Typical | Worst (corner) | Limit |
|---|---|---|---|
| Transimpedance at 100 MHz | 66.2 dBohm | 62.7 dBohm (ff_hot) | at least 60 dBohm |
| Bandwidth, -3 dB | 2.40 GHz | 1.77 GHz (ss_cold) | at least 1.5 GHz |
| Bandwidth, stretch | 2.40 GHz | 1.77 GHz (ss_cold), missed at ss_cold and ss_hot | at least 2.0 GHz, printed only |
| Overshoot, 20 uA 1 ns pulse | 4.6 % | 8.2 % (ff_cold) | at most 15 % |
| Input noise, 1 MHz to 2 GHz average | 7.30 pA/rtHz | 8.48 pA/rtHz (ff_hot) | at most 15 pA/rtHz |
| Input noise, stretch | 7.30 pA/rtHz | at tt only | at most 10 pA/rtHz, printed only |
| Overload recovery after 2 mA, 1 ns | 0.98 mV | 1.14 mV (ff_cold) | at most 5 mV |
| Operating point shift, 1 uA to 100 uA | 3.09 mV | 4.27 mV (ss_hot) | at most 20 mV |
| The same over 30 mismatch samples at tt | 2.80 to 3.51 mV | 3.51 mV (sample 26) | at most 20 mV |
| DC-restore loop phase margin | 81.3 deg | 79.2 deg (ff_cold) | at least 60 deg |
| Least stage loop phase margin | 72.7 deg | 65.9 deg (ss_cold) | at least 45 deg |
| Start-up | 8.6 us | 38.7 us (ss_cold) | at most 50 us |
| Supply power | 16.0 mW | at tt only | at most 60 mW |
| Ranging pulses missed, misplaced or spurious | 0 | 0 (every corner) | 0 |
| Model bandwidth against the extracted transistors | 0.54 % | at tt only | at most 10 % |

The project's own rows are held in the same run.

| Row | Typical | Worst (corner) | Limit |
|---|---|---|---|
| Least sink current at 1 uA | 15.6 uA | 11.7 uA (ss_cold), 14.4 uA over 30 mismatch samples | at least 5 uA |
| Well-bias loop phase margin where it regulates | well at vdd | 70.3 deg (ss_hot), 70.8 deg (ss_cold) | at least 60 deg |
| Substrate current, 19 times the well current | 0.008 uA | 4.5 uA (ss_cold) | at most 20 uA |
| Substrate current through the supply ramp (kit PNP) | 0.79 uA | 1.6 uA (ss_cold) | at most 20 uA |
| Bandwidth at ss_cold over 30 mismatch samples | | 1.71 to 1.81 GHz | at least 1.5 GHz |
| Model bandwidth against the transistors, every corner | 0.54 % | 0.61 % (ss_cold) | at most 5 % |
| Model output baseline at 100 uA against the transistors | 0.21 mV | 0.31 mV (ss_cold) | at most 1 mV |
| Model speed, transistors' CPU time over the model's on the first microsecond of a ranging train | 971 | at tt only | at least 1000, printed only |

The crossings of transistor and resistor corners are held by signoff/crossings.toml, and the drawn core alone by signoff/tia_chain.toml (DRC, LVS and the chain's transimpedance). All three configurations end in SIGNOFF PASS in that run, and their three planted faults (the DC-restore OTA's inputs swapped, the digits of the third coil swapped, the chain's n-well tied to vdd in the layout) are each caught. signoff/pending is empty. The model's speed is a stretch row, printed only, and its CPU times scatter by about a third from run to run (1193 in a scratch run of the same bench).

## 3. Real-number model

model/kokpeak_rx.sv is a timed real-number SystemVerilog model of the receiver for long pulse-train runs of the sensor chip. Each stage is a transconductance into the inter-stage ladder of equation (2) of the reference, with its feedback resistor and capacitance, both half-sections, the coils' series resistance from their Q, the DC-restore loop as a first-order high-pass with its unity-gain frequency, standing current and sink range, and the stages' output range. The whole network is updated at a fixed 20 ps step by its exact discrete form. The model bench (`signoff sim signoff/kokpeak.toml model --corner tt`) characterises every stage and the loop of the extracted core at the run's corner, writes the parameter file kokpeak_rx.params into its run folder, and compares the model in Icarus Verilog with the transistors on the same stimuli. The datasheet, doc/datasheet.rst, describes its use.

Kokpeak has no logic. The SystemVerilog in model/ models the analog receiver and is not synthesised, so the project has no logic bench, reset test or flow, and signoff/ holds none.

## 4. Tools

The project needs the sign-off command `signoff`, which runs every bench at every corner of signoff/kokpeak.limits.toml and judges each figure against the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending. The project also needs ngspice, xschem, Magic, Netgen, KLayout, Icarus Verilog (iverilog and vvp), the SKY130 PDK under $PDK_ROOT (sky130A), GNU make, and Python 3.11 or newer with NumPy. The plots of `make sweep-lt` and `make datasheet` use matplotlib, which those targets install into a virtual environment in build/venv.

## 5. Use

The main benches of the receiver run at the typical corner with

    make sim

and the project's own tests pass with

    make test

`make netlist` writes the netlists of the xschem schematics to build/netlist. `make layout` draws tia_chain with Magic into build/layout, `make extract` extracts it (build/extracted/tia_chain.spice) and joins its parallel fingers (tia_chain_merged.spice, which the receiver's benches simulate), and `make layout-png` redraws doc/tia_chain_layout.png. `make ladder` prints the inter-stage ladder solve on the extracted core with its well bias at every corner (CORNERS=ss_hot, for example, selects one). `make crossings` runs the shortest bench of each block at the crossings of signoff/crossings.toml and rewrites records/crossings.txt. `make sweep-lt` runs the ac and pulse benches with the inter-stage coils at 0.4 to 1.6 times their values and shorted, at tt, ss_cold, ss_hot and ff_cold, and rewrites records/sweep_lt.txt and doc/figures/sweep_lt.png. `make sweep-q` halves every coil's Q and rewrites records/sweep_q.txt. `make datasheet DATASHEET_RUN="..."` redraws the datasheet's curves in doc/figures and regenerates its characteristics table from the whole sign-off runs in build/signoff, which the argument names. CI runs `bash .ci/run`, which builds the netlists and the layout, runs the tests and the ladder solve, runs `signoff run` on every configuration in signoff/, and prints signoff/pending.

## 6. Repository

The files are laid out as follows.

| Folder | Contents |
|---|---|
| xschem/ | Leaf cells (tia_input, tia_gain, tia_output, dcr_filter, dcr_ota, dcr_sink, well_bias) and the chain tia_chain, each size with its reason |
| layout/ | The Magic Tcl script that draws tia_chain |
| spice/ | Hand-written lumped coil, m-derived half-sections and the top level kokpeak_rx |
| benches/ | One ngspice testbench a figure group, the photodiode model, the ranging pulse detector, and the model bench |
| model/ | The real-number model of the receiver and its stimulus testbench |
| scripts/ | The inter-stage ladder solve, the finger merge of the extraction, the coil sweeps and the datasheet's plots and table |
| records/ | Recorded runs of make targets outside CI, each written by its target |
| signoff/ | The sign-off configurations, the copy of the locked limits, and the pending list |
| tests/ | Tests of the project's own measurements and scripts, with their inputs in tests/cases, and the planted faults in tests/faults |
| doc/ | The datasheet with its curves in doc/figures, the design review table, the design notes and a picture of the layout |
