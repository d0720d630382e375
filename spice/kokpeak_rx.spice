* ============================================================================
*  kokpeak_rx.spice    Kokpeak receiver top level
* ============================================================================
.include ../build/netlist/tia_chain.spice
.include ../build/netlist/dcr_filter.spice
.include ../build/netlist/dcr_ota.spice
.include ../build/netlist/dcr_sink.spice
.include ../build/netlist/well_bias.spice
.include ../build/netlist/chain_supply.spice
.include coil.spice
.include mderived_in.spice
.include mderived_out.spice

* ----------------------------------------------------------------------------
*  Receiver with every local loop open
* ----------------------------------------------------------------------------
* The stage loops close through f1 to f5, the DC-restore loop through ota
* and hold, the well bias through pull and nw, and the header through drive
* and supply_drive, so one netlist serves the stability benches and the
* receiver.
.subckt kokpeak_rx_open pd out vdd vss o1 o2 o3 o4 o5 f1 f2 f3 f4 f5 ota hold pull nw drive supply_drive
xin    pd i1 vss mderived_in
xchain i1 i2 i3 i4 i5 o1 o2 o3 o4 o5 f1 f2 f3 f4 f5 nw vddc vss tia_chain
* Coils are 0.37 L_T (section 1), 0.94 L_T (sections 2, 3) and 0.64 L_T
* (section 4) of the flat solve on the extracted core at tt. L_T spans 1 to
* 65 nH over corners, so the values were picked on the pulse response at tt,
* ss_cold and ff_cold: the first coil sets the overshoot at ff_cold and adds
* little bandwidth at the slow corners, where the stage currents limit it.
xl1    o1 i2 coil l=10n
xl2    o2 i3 coil l=2.9n
xl3    o3 i4 coil l=2.9n
xl4    o4 i5 coil l=2.2n
xout   o5 out vss mderived_out

* DC-restore loop
xfilter_in  i1 sense_in vss dcr_filter
xfilter_fb  f1 sense_fb vss dcr_filter
xota        sense_in sense_fb ota vdd vss dcr_ota
xsink       i1 hold vdd vss dcr_sink

* Well bias and chain supply
xwell       nw pull drive vddc vdd vss well_bias
xsupply     vddc supply_drive vdd vss chain_supply
.ends kokpeak_rx_open

* ----------------------------------------------------------------------------
*  Receiver
* ----------------------------------------------------------------------------
.subckt kokpeak_rx pd out vdd vss
xrx pd out vdd vss o1 o2 o3 o4 o5 o1 o2 o3 o4 o5 hold hold nw nw drive drive kokpeak_rx_open
.ends kokpeak_rx
