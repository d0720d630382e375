* ============================================================================
*  kokpeak_rx.spice    Kokpeak receiver, one channel and its references
* ============================================================================
.include ../build/netlist/bias_reference.spice
.include kokpeak_channel.spice

* ----------------------------------------------------------------------------
*  Load of the start channel's reference outputs
* ----------------------------------------------------------------------------
* The receiver is the return channel of the two-channel top, which carries
* bias_reference on its supply. The start channel's three outputs end in
* copies of the diodes that take them in well_bias, so the references carry
* the current and the output voltages that they have there, and in the gate
* area of the mirrors behind those diodes (drain on vss), so the outputs
* also see the start channel's load while the references start.
.subckt start_load lower upper bias vss
xmlower lower lower vss vss sky130_fd_pr__nfet_01v8 L=8 W=16 nf=4
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmlower_gates vss lower vss vss sky130_fd_pr__nfet_01v8 L=8 W=432 nf=108
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmupper upper upper vss vss sky130_fd_pr__nfet_01v8 L=8 W=16 nf=4
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmupper_gates vss upper vss vss sky130_fd_pr__nfet_01v8 L=8 W=468 nf=117
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmbias bias bias vss vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmbias_gates vss bias vss vss sky130_fd_pr__nfet_01v8 L=8 W=22.5 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends start_load

* ----------------------------------------------------------------------------
*  Receiver with every local loop open
* ----------------------------------------------------------------------------
.subckt kokpeak_rx_open pd out vdd vss o1 o2 o3 o4 o5 f1 f2 f3 f4 f5 ota hold pull nw drive supply_drive
xrx        pd out lower upper bias vdd vss o1 o2 o3 o4 o5 f1 f2 f3 f4 f5 ota hold pull nw drive supply_drive kokpeak_channel_open
xreference lower_start upper_start bias_start lower upper bias vdd vss bias_reference
xstart     lower_start upper_start bias_start vss start_load
.ends kokpeak_rx_open

* ----------------------------------------------------------------------------
*  Receiver
* ----------------------------------------------------------------------------
.subckt kokpeak_rx pd out vdd vss
xrx        pd out lower upper bias vdd vss o1 o2 o3 o4 o5 o1 o2 o3 o4 o5 hold hold nw nw drive drive kokpeak_channel_open
xreference lower_start upper_start bias_start lower upper bias vdd vss bias_reference
xstart     lower_start upper_start bias_start vss start_load
.ends kokpeak_rx
