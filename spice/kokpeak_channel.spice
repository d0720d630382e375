* ============================================================================
*  kokpeak_channel.spice    One Kokpeak receiver channel
* ============================================================================
.include ../build/netlist/tia_chain.spice
.include ../build/netlist/dcr_filter.spice
.include ../build/netlist/dcr_ota.spice
.include ../build/netlist/dcr_sink.spice
.include ../build/netlist/well_bias.spice
.include ../build/netlist/chain_supply.spice
.include ../build/netlist/supply_decap.spice
.include coil.spice
.include mderived_in.spice
.include mderived_out.spice

* ----------------------------------------------------------------------------
*  Channel with every local loop open
* ----------------------------------------------------------------------------
* The stage loops close through f1 to f5, the DC-restore loop through ota
* and hold, the well bias through pull and nw, and the header through drive
* and supply_drive, so one netlist serves the stability benches and the
* receiver. lower, upper and bias take the channel's threshold and bias
* currents from bias_reference, each into a diode on this channel's vss.
.subckt kokpeak_channel_open pd out lower upper bias vdd vss o1 o2 o3 o4 o5 f1 f2 f3 f4 f5 ota hold pull nw drive supply_drive
xin    pd i1 vss mderived_in
xchain i1 i2 i3 i4 i5 o1 o2 o3 o4 o5 f1 f2 f3 f4 f5 nw vddc vss tia_chain
* Coils chosen on the pulse response at every corner, with the chain held
* to its upper current threshold by the chain supply. The ladder solve puts
* the flat L_T of section 1 at 19, 29 and 66 nH at ff_cold, tt and ss_cold,
* and of sections 2 and 3 at 3.1, 3.5 and 6.3 nH. Larger coils would still
* help tt and ss_cold, so the set sits on ff_cold's 10 % overshoot budget.
*   xl1  ff_cold's flat value, twice the drawn core's 10 nH
*   xl2  twice the drawn core's 2.9 nH, the most bandwidth at tt for each
*        point of overshoot at ff_cold
*   xl3  as xl2
*   xl4  0.77 of tt's flat value, because 4.4 nH raises ff_cold's overshoot
*        from 10.0 to 13.4 % and its peaking past 1 dB
xl1    o1 i2 coil l=20n
xl2    o2 i3 coil l=5.8n
xl3    o3 i4 coil l=5.8n
xl4    o4 i5 coil l=3n
xout   o5 out vss mderived_out

* DC-restore loop
xfilter_in  i1 sense_in vss dcr_filter
xfilter_fb  f1 sense_fb vss dcr_filter
xota        sense_in sense_fb ota vdd vss dcr_ota
xsink       i1 hold vdd vss dcr_sink

* Well bias and chain supply
xwell       nw pull drive vddc lower upper bias vdd vss well_bias
xsupply     vddc supply_drive vdd vss chain_supply

* Damped decoupling of the channel's own pads
xdecap      vdd vss supply_decap
.ends kokpeak_channel_open

* ----------------------------------------------------------------------------
*  Channel
* ----------------------------------------------------------------------------
.subckt kokpeak_channel pd out lower upper bias vdd vss
xrx pd out lower upper bias vdd vss o1 o2 o3 o4 o5 o1 o2 o3 o4 o5 hold hold nw nw drive drive kokpeak_channel_open
.ends kokpeak_channel
