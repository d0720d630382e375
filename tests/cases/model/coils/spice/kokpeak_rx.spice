* ============================================================================
*  kokpeak_rx.spice    Receiver passives with known values
* ============================================================================
.include ../build/netlist/bias_reference.spice
.include kokpeak_channel.spice

* A resistor stands in for each current of the references.
.subckt kokpeak_rx pd out vdd vss
xrx        pd out lower upper bias vdd vss o1 o2 o3 o4 o5 nw nw kokpeak_channel_open
rreference vdd lower 10meg
.ends kokpeak_rx
