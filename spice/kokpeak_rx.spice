* ============================================================================
*  kokpeak_rx.spice    Kokpeak receiver top level
* ============================================================================
.include ../build/netlist/tia_chain.spice
.include ../build/netlist/dcr_filter.spice
.include ../build/netlist/dcr_ota.spice
.include ../build/netlist/dcr_sink.spice
.include coil.spice
.include mderived_in.spice
.include mderived_out.spice

* ----------------------------------------------------------------------------
*  Receiver with every local loop open
* ----------------------------------------------------------------------------
* The stage loops close through f1 to f5 and the DC-restore loop through ota
* and hold, so one netlist serves the stability benches and the receiver.
.subckt kokpeak_rx_open pd out vdd vss o1 o2 o3 o4 o5 f1 f2 f3 f4 f5 ota hold
xin    pd i1 vss mderived_in
xchain i1 i2 i3 i4 i5 o1 o2 o3 o4 o5 f1 f2 f3 f4 f5 vdd vss tia_chain
* Coils are 0.6 L_T (sections 1, 4) and 0.9 L_T (sections 2, 3) of the tt
* ladder solve. The gain-stage node resistance is 1/gm, so L_T spans 1 to 16 nH
* over corners. The values were picked on ff_cold overshoot and ss_hot bandwidth.
xl1    o1 i2 coil l=12.4n
xl2    o2 i3 coil l=2.35n
xl3    o3 i4 coil l=2.35n
xl4    o4 i5 coil l=1.8n
xout   o5 out vss mderived_out

* DC-restore loop
xfilter_in  i1 sense_in vss dcr_filter
xfilter_fb  f1 sense_fb vss dcr_filter
xota        sense_in sense_fb ota vdd vss dcr_ota
xsink       i1 hold vdd vss dcr_sink
.ends kokpeak_rx_open

* ----------------------------------------------------------------------------
*  Receiver
* ----------------------------------------------------------------------------
.subckt kokpeak_rx pd out vdd vss
xrx pd out vdd vss o1 o2 o3 o4 o5 o1 o2 o3 o4 o5 hold hold kokpeak_rx_open
.ends kokpeak_rx
