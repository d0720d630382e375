* ============================================================================
*  kokpeak_rx.spice    Kokpeak receiver, one channel and its references
* ============================================================================
.include ../build/netlist/bias_reference.spice
.include ../build/netlist/reference_load.spice
.include kokpeak_channel.spice

* ----------------------------------------------------------------------------
*  Receiver with every local loop open
* ----------------------------------------------------------------------------
* The receiver is the return channel of the two-channel top, which carries
* bias_reference on its supply. The start channel's three outputs end in
* reference_load, copies of the diodes that take them in well_bias and of
* the gate area behind them, so the references carry the current, output
* voltage and start-up load that they have in kokpeak_rx2.
.subckt kokpeak_rx_open pd out vdd vss o1 o2 o3 o4 o5 f1 f2 f3 f4 f5 ota hold pull nw drive supply_drive
xrx        pd out lower upper bias vdd vss o1 o2 o3 o4 o5 f1 f2 f3 f4 f5 ota hold pull nw drive supply_drive kokpeak_channel_open
xreference lower_start upper_start bias_start lower upper bias vdd vss bias_reference
xstart     lower_start upper_start bias_start vss reference_load
.ends kokpeak_rx_open

* ----------------------------------------------------------------------------
*  Receiver
* ----------------------------------------------------------------------------
.subckt kokpeak_rx pd out vdd vss
xrx        pd out lower upper bias vdd vss o1 o2 o3 o4 o5 o1 o2 o3 o4 o5 hold hold nw nw drive drive kokpeak_channel_open
xreference lower_start upper_start bias_start lower upper bias vdd vss bias_reference
xstart     lower_start upper_start bias_start vss reference_load
.ends kokpeak_rx
