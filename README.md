# Kokpeak

Kokpeak is the optical receiver front end of a time-of-flight ranging sensor chip. It converts the photodiode's current pulses into voltage pulses for the sensor's timing comparator, while a DC-restore loop removes the ambient photocurrent. The signal path is a five-stage inverter-configuration transimpedance amplifier with multiple inductive series peaking, after C.-H. Wu, C.-H. Lee, W.-S. Chen and S.-I. Liu, "CMOS Wideband Amplifiers Using Multiple Inductive-Series Peaking Technique" (IEEE Journal of Solid-State Circuits, 2005, Section II). It is built in SKY130 on nfet_01v8 and pfet_01v8 from one 1.8 V supply.

Kokpeak comes as one channel, kokpeak_rx, and as the matched pair for differential ranging, kokpeak_rx2. In the pair the start channel receives the laser's own light and the return channel the echo, so every delay that both channels share cancels, and the range follows from the difference of their delays. What remains is the two channels' mismatch, its drift with temperature, the start pulse reaching the return channel, and the walk of the delay with the return's amplitude.

## 1. Block diagram

Stage 1 is an inverter TIA whose feedback resistor Rf1 (1.18 kohm) carries the transimpedance. A diode-connected 4 um nfet across Rf1 limits stage 1's input when a large return saturates the stage, so the input stays within the supply. Stages 2 to 5 are inverters loaded by diode-connected inverters, so their gain is a ratio of like transistors and the transimpedance follows Rf1 alone over resistor corners. A coil between each pair of stages forms the third-order ladder of equation (2) of the reference with the stage capacitances, and m-derived half-sections match the photodiode and the load. The coils and half-sections are lumped models with a Q of 8 at 2 GHz and lie outside the drawn core (tia_chain, drawn in layout/tia_chain.tcl).

```
        mderived_in            L1            L2            L3           L4           mderived_out
 pd ───────mmm──────┬─[S1]─┬─o1─mmm─i2─[S2]─o2─mmm─i3─[S3]─o3─mmm─i4─[S4]─o4─mmm─i5─[S5]─o5───mmm───── out
 250 fF            i1 └Rf1┘f1                                                                      250 fF
                    │  │   supply of every stage ◄── vddc ── chain_supply ◄── drive ──┐
                    │  │   n-well of every chain pfet ◄── nw ─────────────────────────┴── well_bias (replicas)
                    │  │                                                        thresholds ◄── bias_reference
                    │  └─ dcr_filter ─ sense_fb ─┐
                    ├──── dcr_filter ─ sense_in ─┤ dcr_ota ─ hold ─┐
                    └──────────────────────────── dcr_sink ◄───────┘
```

The loop senses the DC voltage across Rf1 through two matched RC low-passes. The OTA has a designed input offset of about 17 mV, so the loop holds a standing current of about 16 uA in Rf1 and the sink carries the ambient current plus that amount. The sink never cuts off, and the output operating point, set by the self-biased chain, does not follow the ambient light. A preset in dcr_sink brings the hold node near its operating point at power-up.

The five stages run on their own supply, vddc, which a 7.5 mm pfet header (chain_supply) takes from vdd. Two replicas of stage 1 on vddc in well_bias hold the chain from both sides in split range. Where the chain would draw more than an upper threshold (about 4.1 mA at -20 C, 5.9 mA at 27 C and 8 mA at 85 C, whatever the resistor corner), the header lowers vddc until it draws exactly that, and the well rests at vdd. Where it would draw less than a lower threshold, a PTAT current cut at 0.99 of the upper one, the header is fully on and an OTA pulls the n-well of every chain pfet below vdd, which lowers the pfet threshold and restores the stage currents. Between the two thresholds neither moves, and the well sink is turned off whenever the header drops. The current that pulls the well is limited to under 1 uA, because each forward-biased pfet source is the emitter of a vertical PNP into the substrate, and a detector holds the OTA's output once the sink reaches that limit, so the loop does not wind up at start-up. A power-good condition holds nw at vdd and the header fully on until vddc and both replicas are up. The PTAT reference and the two threshold references with their start-up form bias_reference, which sources each threshold and a bias current as a current into the channel's own diodes. Holding the fast corners near the current of the slow ones lets the coils sit near the typical flat L_T.

### Two channels

kokpeak_rx2 holds two channels (kokpeak_channel) and one bias_reference. Each channel is a whole receiver: half-sections, coils, tia_chain on its own vddc, the DC-restore loop, its own well bias and replicas, its chain supply, and supply_decap, 490 pF of MIM in series with 2.5 ohm between its vdd and vss. Each channel has its own vdd and vss pads, and its photodiode and load return to its own vss, so the start pulse's supply current never flows through the return channel's package, and the damped capacitor keeps each channel's own pads from ringing. Only currents cross between the channels: bias_reference forms each threshold once and sources a copy of it into each channel, so both compare their replicas against the same thresholds and differ only by their own mismatch. bias_reference sits on the return channel's supply, the quieter one while the start pulse and its overload draw current. kokpeak_rx, every single-channel bench's receiver, is one channel with its own bias_reference, whose second set of outputs ends in reference_load, the load that the start channel would put on it.

```
          vdd_start  vss_start                                   vdd_return  vss_return
              │          │                                            │           │
 pd_start ──► kokpeak_channel (start) ──► out_start   pd_return ──► kokpeak_channel (return) ──► out_return
                   ▲  lower, upper, bias                                   ▲  lower, upper, bias
                   └────────────────────── bias_reference ────────────────┘  (on vdd_return, vss_return)

 kokpeak_channel: mderived_in, coils, tia_chain on vddc, mderived_out, dcr_filter x2, dcr_ota, dcr_sink,
                  well_bias (replicas, well OTA, header error OTA, power-good), chain_supply, supply_decap
```

The pins of kokpeak_rx2 are listed below. Its output levels are those of kokpeak_rx.

| Pin | Type | Use |
|---|---|---|
| pd_start | input | Start photodiode's current, the laser's own light; 250 fF photodiode returned to vss_start |
| pd_return | input | Return photodiode's current, the echo; 250 fF photodiode returned to vss_return |
| out_start | output | Start channel's output, inverting, 0.78 to 0.87 V at rest over the corners, for 250 fF on vss_start |
| out_return | output | Return channel's output, as out_start, for 250 fF on vss_return |
| vdd_start, vss_start | supply | Start channel's pads, 1.71 to 1.89 V |
| vdd_return, vss_return | supply | Return channel's pads, which also supply bias_reference |

## 2. Results

The table below gives every row of the specification, with its typical figure at tt (1.80 V, 27 C) and its worst figure over the five corners (ss and ff at 1.71 and 1.89 V, -20 and 85 C, with resistors and capacitors at their slow and fast ends). Every figure is from `signoff run signoff/kokpeak.toml` in the CI run of commit 5896b1d (.ci/run on a clean clone with an empty HOME, 25 minutes on 8 cores). In that run tia_chain is extracted from its layout, and dcr_filter, dcr_ota, dcr_sink, well_bias, chain_supply, bias_reference, reference_load and supply_decap are simulated from their schematics, so the sign-off table labels every row "schematic". The full table is in the report that the same run leaves in build/signoff/kokpeak/spec/table.md, and in the datasheet, doc/datasheet.rst.

| Row | Typical | Worst (corner) | Limit |
|---|---|---|---|
| Transimpedance at 100 MHz | 66.0 dBohm | 62.5 dBohm (ff_hot) | at least 60 dBohm |
| Bandwidth, -3 dB | 2.95 GHz | 1.94 GHz (ss_cold) | at least 1.5 GHz |
| Bandwidth, stretch | 2.95 GHz | 1.94 GHz (ss_cold), missed there | at least 2.0 GHz, printed only |
| Overshoot, 20 uA 1 ns pulse | 7.22 % | 8.35 % (ff_cold) | at most 15 % |
| Input noise, 1 MHz to 2 GHz average | 7.42 pA/rtHz | 8.97 pA/rtHz (ff_hot) | at most 15 pA/rtHz |
| Input noise, stretch | 7.42 pA/rtHz | at tt only | at most 10 pA/rtHz, printed only |
| Overload recovery after 2 mA, 1 ns | 0.60 mV | 3.28 mV (ff_cold) | at most 5 mV |
| Operating point shift, 1 uA to 100 uA | 3.03 mV | 4.25 mV (ss_hot) | at most 20 mV |
| The same over 30 mismatch samples at tt | 2.87 to 3.21 mV | 3.21 mV (sample 23) | at most 20 mV |
| DC-restore loop phase margin | 81.3 deg | 79.4 deg (ff_cold) | at least 60 deg |
| Least stage loop phase margin | 73.5 deg | 67.0 deg (ss_cold) | at least 45 deg |
| Start-up | 14.3 us | 35.6 us (ss_cold) | at most 50 us |
| Supply power | 20.2 mW | at tt only | at most 60 mW |
| Ranging pulses missed, misplaced or spurious | 0 | 0 (every corner) | 0 |
| Model bandwidth against the extracted transistors | 1.39 % | at tt only | at most 10 % |

The project's own rows are held in the same run.

| Row | Typical | Worst (corner) | Limit |
|---|---|---|---|
| Least sink current at 1 uA | 15.6 uA | 11.7 uA (ss_cold), 13.6 uA over 30 mismatch samples | at least 5 uA |
| Well-bias loop phase margin where it regulates | well at vdd | 71.8 deg (ss_hot), 76.0 deg (ss_cold) | at least 60 deg |
| Substrate current, 19 times the well current | 0.008 uA | 4.7 uA (ss_cold) | at most 20 uA |
| Substrate current through the supply ramp (kit PNP) | 0.86 uA | 0.94 uA (ss_cold) | at most 20 uA |
| Largest node excursion beyond the rails in the supply ramp | 0.052 V | 0.064 V (ff_cold) | at most 0.3 V |
| Stage 1 input peak during a 2 mA, 1 ns pulse | 1.35 V | 1.48 V (ss_hot) | at most 1.95 V |
| Bandwidth at ss_cold over 30 mismatch samples | | 1.87 to 1.98 GHz | at least 1.5 GHz |
| Overshoot at ff_cold over 30 mismatch samples | | 6.5 to 10.3 % | at most 15 % |
| Peaking at ff_cold over 30 mismatch samples | | 0.42 to 0.73 dB | at most 1 dB |
| Chain current's sigma over its mean at ff_cold, 30 samples | | 2.75 % | 3 %, printed only |
| Header loop phase margin where it regulates | 89.2 deg | 64.6 deg (ff_hot), 65.7 deg (ff_cold) | at least 60 deg |
| Header drop at ss_cold, fully on | | 4.17 mV | at most 5 mV |
| Peaking above the 100 MHz level | 0.36 dB | 0.59 dB (ff_cold) | at most 1 dB |
| Bandwidth ceiling | 2.95 GHz | 4.62 GHz (ff_hot) | at most 5.5 GHz |
| Model bandwidth against the transistors, every corner | 1.39 % | 2.50 % (ff_cold) | at most 5 % |
| Model output baseline at 100 uA against the transistors | 0.20 mV | 0.31 mV (ss_cold) | at most 1 mV |
| Model speed, transistors' CPU time over the model's on the first microsecond of a ranging train | 2637 | at tt only | at least 1000, printed only |

The chain supply holds the chain current at 6.05 mA at tt (vddc 1.777 V), 4.38 mA at ff_cold (1.695 V) and 8.13 mA at ff_hot (1.669 V), and is fully on at ss_cold and ss_hot, where the well sits 633 and 197 mV below vdd (supply and ac benches of the same run). The coils extend the bandwidth 1.69 times at tt and 1.29 times at ss_cold over the coils-shorted chain (records/sweep_lt.txt, run of commit 1612b0f), where the plan aims for 1.8 and 1.3 times.

The two channels are held by signoff/kokpeak_rx2.toml in the same run, each on its own pads of 1 nH and 0.2 ohm, with the rows below. Every one of them is the project's own.

| Row | Typical | Worst (corner) | Limit |
|---|---|---|---|
| Transimpedance at 100 MHz, weaker channel | 66.0 dBohm | 62.5 dBohm (ff_hot) | at least 60 dBohm |
| Bandwidth, slower channel | 2.95 GHz | 1.94 GHz (ss_cold) | at least 1.5 GHz |
| Header drop at ss_cold from the channel's on-chip vdd | | 4.19 mV, with 2.9 and 3.1 mV across the pads | at most 5 mV |
| Transimpedance difference of the channels | 0.0002 dB | 0.0002 dB | at most 1 dB |
| The same over 30 mismatch samples at tt | | 1.22 dB (sample 3), sigma 0.42 dB, missed | at most 1 dB |
| Delay difference, 20 uA 1 ns return | 0.002 ps | 0.039 ps (ss_cold) | at most 10 ps |
| The same over 30 mismatch samples at tt | | 3.18 ps (sample 27), sigma 1.60 ps | at most 10 ps |
| Change of the delay difference from -20 C to 85 C, 30 samples | | 2.76 ps (sample 27), sigma 1.61 ps, missed | 2 ps, printed only |
| Return output's move while the start channel takes 2 mA and 200 uA | 0.0018 mV | 0.0023 mV (ss_cold, ss_hot) | at most 4 mV |
| Start output's error from 3 ns after its 2 mA pulse, on its pads | 1.47 mV | 2.72 mV (ff_cold) | at most 5 mV |
| Start and return pulses missed, misplaced or spurious | 0 | 4 (ff_cold), missed | 0 |
| Walk of the return channel's delay, 20 uA to 2 mA | 68.1 ps | 111.6 ps (ss_cold) | printed only |
| Model delay of each channel against the transistors | 0.43 ps | at tt only | at most 2 ps |
| Model speed on two channels | 3752 | at tt only | at least 1000, printed only |

Each channel's delay at tt is 269 ps. Two rows of the pair are missed and listed in signoff/pending. The channels' transimpedance differs by up to 1.22 dB in one of the 30 mismatch samples, because the chain's gain-stage nfets spread each channel's transimpedance by about 0.26 dB (sigma). At ff_cold the start output, released after a 2 mA start pulse, overshoots and falls back 13 mV below its baseline 0.8 ns later, and the ranging detector counts that as a second start. The drift of the delay difference misses its 2 ps budget. The design notes give each with the attempts made (Kokpeak design notes, Sections 8.2 to 8.4).

The crossings of transistor and resistor corners are held by signoff/crossings.toml, and the drawn core alone by signoff/tia_chain.toml (DRC, LVS and the chain's transimpedance). In that run kokpeak_crossings and tia_chain end in SIGNOFF PASS. kokpeak ends in SIGNOFF OPEN, because one of its five planted faults is no longer caught: the model reads its coils from the netlist that the transistors simulate, so the slip in the third coil's digits reaches both. The same slip fails the bandwidth ceiling, and that entry is caught, as are the DC-restore OTA's inputs swapped, the header error OTA's inputs swapped, a slip in the model bench's reading of the feedback capacitance, and the chain's n-well tied to vdd in the layout. kokpeak_rx2 ends in SIGNOFF OPEN with its two missed rows, and its planted fault, the return channel's lower threshold taken from the reference's bias output, is caught by the delay difference. signoff/pending lists the fault that is not caught, the two rows of the pair, and the design budgets that are missed (the vddc ripple under the overload pulse, the coils' extension, the replica current's sigma at ss_cold, the bandwidth stretch at ss_cold, the upper threshold's balance over temperature, the start-up budget at ss_cold, the DC-restore crossover and the drift of the channels' delay difference).

## 3. Real-number model

model/kokpeak_rx.sv is a timed real-number SystemVerilog model of the receiver for long pulse-train runs of the sensor chip. Each stage is a transconductance into the inter-stage ladder of equation (2) of the reference, with its feedback resistor and capacitance, both half-sections, the coils and their series resistance, the DC-restore loop as a first-order high-pass with its unity-gain frequency, standing current and sink range, and the stages' output range. The whole network is updated at a fixed 20 ps step by its exact discrete form. The model bench (`signoff sim signoff/kokpeak.toml model --corner tt`) characterises every stage and the loop of the extracted core at the run's corner, on the vddc that the chain supply sets there (it prints vddc beside the well voltage), reads the coils and half-section capacitors from the netlist that ngspice simulates, writes the parameter file kokpeak_rx.params into its run folder, and compares the model in Icarus Verilog with the transistors on the same stimuli. The datasheet, doc/datasheet.rst, describes its use.

model/kokpeak_rx2_tb.sv serves the pair: two instances of the model, each on the parameter file of its own channel, with a stimulus file for each. The two-channel model bench (`signoff sim signoff/kokpeak_rx2.toml model_channels --corner tt`) characterises the start and return channels of kokpeak_rx2 each on the supply that it sees behind its own pads, and prints each channel's delay and their difference from the model beside those of the transistors.

Kokpeak has no logic. The SystemVerilog in model/ models the analog receiver and is not synthesised, so the project has no logic bench, reset test or flow, and signoff/ holds none.

## 4. Tools

The project needs the sign-off command `signoff`, which runs every bench at every corner of signoff/kokpeak.limits.toml and judges each figure against the specification, and the benches of the pair at the same corners against the rows of signoff/kokpeak_rx2.toml. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending. The project also needs ngspice, xschem, Magic, Netgen, KLayout, Icarus Verilog (iverilog and vvp), the SKY130 PDK under $PDK_ROOT (sky130A), GNU make, and Python 3.11 or newer with NumPy. The plots of `make sweep-lt` and `make datasheet` use matplotlib, which those targets install into a virtual environment in build/venv.

## 5. Use

The main benches of the receiver run at the typical corner with

    make sim

the benches of the pair, for example, with

    signoff sim signoff/kokpeak_rx2.toml channels --corner tt

and the project's own tests pass with

    make test

`make netlist` writes the netlists of the xschem schematics to build/netlist. `make layout` draws tia_chain with Magic into build/layout, `make extract` extracts it (build/extracted/tia_chain.spice) and joins its parallel fingers (tia_chain_merged.spice, which the receiver's benches simulate), and `make layout-png` redraws doc/tia_chain_layout.png. `make ladder` prints the inter-stage ladder solve on the extracted core with its well bias and chain supply at every corner (CORNERS=ss_hot, for example, selects one, and VDDC=1.7 puts the chain on an ideal supply instead). `make crossings` runs the shortest bench of each block at the crossings of signoff/crossings.toml and rewrites records/crossings.txt. `make sweep-lt` runs the ac and pulse benches with the inter-stage coils at 0.4 to 1.6 times their values and shorted, at the five corners, prints the coils' bandwidth extension over the coils-shorted chain, and rewrites records/sweep_lt.txt and doc/figures/sweep_lt.png. `make sweep-q` halves every coil's Q at the same corners and rewrites records/sweep_q.txt. `make datasheet DATASHEET_RUN="..."` redraws the datasheet's curves in doc/figures and regenerates its characteristics tables, and its tables of walk, matching, output level and well bias, from the whole sign-off runs in build/signoff, which the argument names. CI runs `bash .ci/run`, which builds the netlists and the layout, runs the tests and the ladder solve, runs `signoff run` on every configuration in signoff/, and prints signoff/pending.

## 6. Repository

The files are laid out as follows.

| Folder | Contents |
|---|---|
| xschem/ | Leaf cells (tia_input, tia_gain, tia_output, dcr_filter, dcr_ota, dcr_sink, well_bias, chain_supply, bias_reference, reference_load, supply_decap) and the chain tia_chain, each size with its reason |
| layout/ | The Magic Tcl script that draws tia_chain |
| spice/ | Hand-written lumped coil, m-derived half-sections, one channel kokpeak_channel, and the top levels kokpeak_rx and kokpeak_rx2 |
| benches/ | One ngspice testbench a figure group, the photodiode and package models, the ranging pulse detector, the start-up node scan, and the model benches of one and two channels |
| model/ | The real-number model of the receiver and its stimulus testbenches for one and two channels |
| scripts/ | The inter-stage ladder solve, the finger merge of the extraction, the coil sweeps and the datasheet's plots and tables |
| records/ | Recorded runs of make targets outside CI, each written by its target |
| signoff/ | The sign-off configurations, the copy of the locked limits, and the pending list |
| tests/ | Tests of the project's own measurements and scripts, with their inputs in tests/cases, and the planted faults in tests/faults |
| doc/ | The datasheet with its curves in doc/figures, the design review table, the design notes and a picture of the layout |
