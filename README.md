# Kokpeak

Kokpeak is the optical receiver front end of a time-of-flight ranging sensor chip. It converts the photodiode's current pulses into voltage pulses for the sensor's timing comparator, while a DC-restore loop removes the ambient photocurrent. The signal path is a five-stage inverter-configuration transimpedance amplifier with multiple inductive series peaking, after C.-H. Wu, C.-H. Lee, W.-S. Chen and S.-I. Liu, "CMOS Wideband Amplifiers Using Multiple Inductive-Series Peaking Technique" (IEEE Journal of Solid-State Circuits, 2005, Section II). It is built in SKY130 on nfet_01v8 and pfet_01v8 from one 1.8 V supply.

## 1. Block diagram

Stage 1 is an inverter TIA whose feedback resistor Rf1 (1.18 kohm) carries the transimpedance. Stages 2 to 5 are inverters loaded by diode-connected inverters, so their gain is a ratio of like transistors and the transimpedance follows Rf1 alone over resistor corners. A coil between each pair of stages forms the third-order ladder of equation (2) of the reference with the stage capacitances, and m-derived half-sections match the photodiode and the load. The coils and half-sections are lumped models with a Q of 8 at 2 GHz and lie outside the drawn core (tia_chain, drawn in layout/tia_chain.tcl).

```
        mderived_in            L1            L2            L3           L4           mderived_out
 pd ───────mmm──────┬─[S1]─┬─o1─mmm─i2─[S2]─o2─mmm─i3─[S3]─o3─mmm─i4─[S4]─o4─mmm─i5─[S5]─o5───mmm───── out
 250 fF            i1 └Rf1┘f1                                                                      250 fF
                    │  │   supply of every stage ◄── vddc ── chain_supply ◄── drive ──┐
                    │  │   n-well of every chain pfet ◄── nw ─────────────────────────┴── well_bias (replicas,
                    │  │                                                                             two thresholds)
                    │  └─ dcr_filter ─ sense_fb ─┐
                    ├──── dcr_filter ─ sense_in ─┤ dcr_ota ─ hold ─┐
                    └──────────────────────────── dcr_sink ◄───────┘
```

The loop senses the DC voltage across Rf1 through two matched RC low-passes. The OTA has a designed input offset of about 17 mV, so the loop holds a standing current of about 16 uA in Rf1 and the sink carries the ambient current plus that amount. The sink never cuts off, and the output operating point, set by the self-biased chain, does not follow the ambient light. A preset in dcr_sink brings the hold node near its operating point at power-up.

The five stages run on their own supply, vddc, which a 7.5 mm pfet header (chain_supply) takes from vdd. Two replicas of stage 1 on vddc in well_bias hold the chain from both sides in split range. Where the chain would draw more than an upper threshold (about 4.4 mA at -20 C, 5.9 mA at 27 C and 8 mA at 85 C, whatever the resistor corner), the header lowers vddc until it draws exactly that, and the well rests at vdd. Where it would draw less than a lower threshold, a PTAT reference kept just under the upper one, the header is fully on and an OTA pulls the n-well of every chain pfet below vdd, which lowers the pfet threshold and restores the stage currents. Between the two thresholds neither moves, and the well sink is turned off whenever the header drops. The current that pulls the well is limited to under 1 uA, because each forward-biased pfet source is the emitter of a vertical PNP into the substrate. A power-good condition holds nw at vdd and the header fully on until vddc and both replicas are up. Holding the fast corners near the current of the slow ones lets the coils sit near the typical flat L_T.

## 2. Results

The table below gives every row of the specification, with its typical figure at tt (1.80 V, 27 C) and its worst figure over the five corners (ss and ff at 1.71 and 1.89 V, -20 and 85 C, with resistors and capacitors at their slow and fast ends). Every figure is from `signoff run signoff/kokpeak.toml` in the CI run of commit 3b65caf (.ci/run on a clean clone with an empty HOME, 24 minutes on 8 cores). In that run tia_chain is extracted from its layout, and dcr_filter, dcr_ota, dcr_sink, well_bias and chain_supply are simulated from their schematics, so the sign-off table labels every row "schematic". The full table is in the report that the same run leaves in build/signoff/kokpeak/spec/table.md, and in the datasheet, doc/datasheet.rst.

| Row | Typical | Worst (corner) | Limit |
|---|---|---|---|
| Transimpedance at 100 MHz | 66.0 dBohm | 62.5 dBohm (ff_hot) | at least 60 dBohm |
| Bandwidth, -3 dB | 3.06 GHz | 2.00 GHz (ss_cold) | at least 1.5 GHz |
| Bandwidth, stretch | 3.06 GHz | 1.996 GHz (ss_cold), missed there | at least 2.0 GHz, printed only |
| Overshoot, 20 uA 1 ns pulse | 7.95 % | 9.96 % (ff_cold) | at most 15 % |
| Input noise, 1 MHz to 2 GHz average | 7.37 pA/rtHz | 8.93 pA/rtHz (ff_hot) | at most 15 pA/rtHz |
| Input noise, stretch | 7.37 pA/rtHz | at tt only | at most 10 pA/rtHz, printed only |
| Overload recovery after 2 mA, 1 ns | 0.97 mV | 3.83 mV (ff_cold) | at most 5 mV |
| Operating point shift, 1 uA to 100 uA | 3.04 mV | 4.25 mV (ss_hot) | at most 20 mV |
| The same over 30 mismatch samples at tt | 2.73 to 3.31 mV | 3.31 mV (sample 23) | at most 20 mV |
| DC-restore loop phase margin | 81.3 deg | 79.4 deg (ff_cold) | at least 60 deg |
| Least stage loop phase margin | 73.0 deg | 66.4 deg (ss_cold) | at least 45 deg |
| Start-up | 20.3 us | 26.2 us (ss_cold) | at most 50 us |
| Supply power | 19.7 mW | at tt only | at most 60 mW |
| Ranging pulses missed, misplaced or spurious | 0 | 0 (every corner) | 0 |
| Model bandwidth against the extracted transistors | 1.18 % | at tt only | at most 10 % |

The project's own rows are held in the same run.

| Row | Typical | Worst (corner) | Limit |
|---|---|---|---|
| Least sink current at 1 uA | 15.6 uA | 11.7 uA (ss_cold), 14.2 uA over 30 mismatch samples | at least 5 uA |
| Well-bias loop phase margin where it regulates | well at vdd | 68.4 deg (ss_hot), 75.8 deg (ss_cold) | at least 60 deg |
| Substrate current, 19 times the well current | 0.008 uA | 5.8 uA (ss_cold) | at most 20 uA |
| Substrate current through the supply ramp (kit PNP) | 0.84 uA | 1.65 uA (ss_cold) | at most 20 uA |
| Bandwidth at ss_cold over 30 mismatch samples | | 1.88 to 2.07 GHz | at least 1.5 GHz |
| Header loop phase margin where it regulates | 89.4 deg | 65.2 deg (ff_hot), 66.3 deg (ff_cold) | at least 60 deg |
| Header drop at ss_cold, fully on | | 4.24 mV | at most 5 mV |
| Peaking above the 100 MHz level | 0.46 dB | 0.77 dB (ff_cold) | at most 1 dB |
| Bandwidth ceiling | 3.06 GHz | 4.64 GHz (ff_hot) | at most 5.5 GHz |
| Model bandwidth against the transistors, every corner | 1.18 % | 1.76 % (ff_cold) | at most 5 % |
| Model output baseline at 100 uA against the transistors | 0.20 mV | 0.31 mV (ss_cold) | at most 1 mV |
| Model speed, transistors' CPU time over the model's on the first microsecond of a ranging train | 3349 | at tt only | at least 1000, printed only |

The chain supply holds the chain current at 6.12 mA at tt (vddc 1.78 V), 4.49 mA at ff_cold (1.70 V) and 8.14 mA at ff_hot (1.67 V), and is fully on at ss_cold and ss_hot, where the well sits 639 and 199 mV below vdd (supply and ac benches of the same run). The coils extend the bandwidth 1.71 times at tt and 1.30 times at ss_cold over the coils-shorted chain (records/sweep_lt.txt, run of commit 914b0a3), where the plan aims for 1.8 and 1.3 times.

The crossings of transistor and resistor corners are held by signoff/crossings.toml, and the drawn core alone by signoff/tia_chain.toml (DRC, LVS and the chain's transimpedance). In that run kokpeak_crossings and tia_chain end in SIGNOFF PASS. kokpeak ends in SIGNOFF OPEN, because one of its five planted faults is no longer caught: the model now reads its coils from the netlist that the transistors simulate, so the slip in the third coil's digits reaches both, and the model agreement row reads 1.38 % with it. The same slip fails the bandwidth ceiling at ff_cold and ff_hot, and that entry is caught, as are the DC-restore OTA's inputs swapped, the header error OTA's inputs swapped, a slip in the model bench's reading of the feedback capacitance, and the chain's n-well tied to vdd in the layout. signoff/pending lists the fault that is not caught, the design budgets that are missed (the vddc ripple under the overload pulse, the coils' extension, the replica current's sigma at ss_cold, the bandwidth stretch at ss_cold and the DC-restore crossover), and the second channel, which is not built yet.

## 3. Real-number model

model/kokpeak_rx.sv is a timed real-number SystemVerilog model of the receiver for long pulse-train runs of the sensor chip. Each stage is a transconductance into the inter-stage ladder of equation (2) of the reference, with its feedback resistor and capacitance, both half-sections, the coils and their series resistance, the DC-restore loop as a first-order high-pass with its unity-gain frequency, standing current and sink range, and the stages' output range. The whole network is updated at a fixed 20 ps step by its exact discrete form. The model bench (`signoff sim signoff/kokpeak.toml model --corner tt`) characterises every stage and the loop of the extracted core at the run's corner, on the vddc that the chain supply sets there (it prints vddc beside the well voltage), reads the coils and half-section capacitors from the netlist that ngspice simulates, writes the parameter file kokpeak_rx.params into its run folder, and compares the model in Icarus Verilog with the transistors on the same stimuli. The datasheet, doc/datasheet.rst, describes its use.

Kokpeak has no logic. The SystemVerilog in model/ models the analog receiver and is not synthesised, so the project has no logic bench, reset test or flow, and signoff/ holds none.

## 4. Tools

The project needs the sign-off command `signoff`, which runs every bench at every corner of signoff/kokpeak.limits.toml and judges each figure against the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending. The project also needs ngspice, xschem, Magic, Netgen, KLayout, Icarus Verilog (iverilog and vvp), the SKY130 PDK under $PDK_ROOT (sky130A), GNU make, and Python 3.11 or newer with NumPy. The plots of `make sweep-lt` and `make datasheet` use matplotlib, which those targets install into a virtual environment in build/venv.

## 5. Use

The main benches of the receiver run at the typical corner with

    make sim

and the project's own tests pass with

    make test

`make netlist` writes the netlists of the xschem schematics to build/netlist. `make layout` draws tia_chain with Magic into build/layout, `make extract` extracts it (build/extracted/tia_chain.spice) and joins its parallel fingers (tia_chain_merged.spice, which the receiver's benches simulate), and `make layout-png` redraws doc/tia_chain_layout.png. `make ladder` prints the inter-stage ladder solve on the extracted core with its well bias and chain supply at every corner (CORNERS=ss_hot, for example, selects one, and VDDC=1.7 puts the chain on an ideal supply instead). `make crossings` runs the shortest bench of each block at the crossings of signoff/crossings.toml and rewrites records/crossings.txt. `make sweep-lt` runs the ac and pulse benches with the inter-stage coils at 0.4 to 1.6 times their values and shorted, at the five corners, prints the coils' bandwidth extension over the coils-shorted chain, and rewrites records/sweep_lt.txt and doc/figures/sweep_lt.png. `make sweep-q` halves every coil's Q at the same corners and rewrites records/sweep_q.txt. `make datasheet DATASHEET_RUN="..."` redraws the datasheet's curves in doc/figures and regenerates its characteristics table from the whole sign-off runs in build/signoff, which the argument names. CI runs `bash .ci/run`, which builds the netlists and the layout, runs the tests and the ladder solve, runs `signoff run` on every configuration in signoff/, and prints signoff/pending.

## 6. Repository

The files are laid out as follows.

| Folder | Contents |
|---|---|
| xschem/ | Leaf cells (tia_input, tia_gain, tia_output, dcr_filter, dcr_ota, dcr_sink, well_bias, chain_supply) and the chain tia_chain, each size with its reason |
| layout/ | The Magic Tcl script that draws tia_chain |
| spice/ | Hand-written lumped coil, m-derived half-sections and the top level kokpeak_rx |
| benches/ | One ngspice testbench a figure group, the photodiode model, the ranging pulse detector, and the model bench |
| model/ | The real-number model of the receiver and its stimulus testbench |
| scripts/ | The inter-stage ladder solve, the finger merge of the extraction, the coil sweeps and the datasheet's plots and table |
| records/ | Recorded runs of make targets outside CI, each written by its target |
| signoff/ | The sign-off configurations, the copy of the locked limits, and the pending list |
| tests/ | Tests of the project's own measurements and scripts, with their inputs in tests/cases, and the planted faults in tests/faults |
| doc/ | The datasheet with its curves in doc/figures, the design review table, the design notes and a picture of the layout |
