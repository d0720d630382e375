* ============================================================================
*  kokpeak_rx2.spice    Two receivers of known passives, return listed first
* ============================================================================
.include ../build/netlist/bias_reference.spice
.include kokpeak_rx.spice
.include coil.spice

* The return channel's third coil is 5.2 nH against the start channel's
* 4.7 nH, so each channel must be read from its own instance.
.subckt kokpeak_rx_echo_open pd out vdd vss o1 o2 o3 o4 o5 pull nw
xin    pd i1 vss mderived_in
rstage1 i1 o1 1k
xl1    o1 i2 coil l=11n
rstage2 i2 o2 1k
xl2    o2 i3 coil l=3.1n m=2
rstage3 i3 o3 1k
xl3    o3 i4 coil l=5.2n
rstage4 i4 o4 1k
xl4    o4 i5 coil l=2.3n
rstage5 i5 o5 1k
xout   o5 out vss mderived_out
rheader vdd vddc 10
rchain  vddc vss 1k
rwell   vdd nw 1k
rpull   pull vss 99k
.ends kokpeak_rx_echo_open

.subckt kokpeak_rx_echo pd out vdd vss
xrx pd out vdd vss o1 o2 o3 o4 o5 nw nw kokpeak_rx_echo_open
.ends kokpeak_rx_echo

.subckt kokpeak_rx2 pd_start pd_return out_start out_return vdd_start vss_start vdd_return vss_return
xecho  pd_return out_return vdd_return vss_return kokpeak_rx_echo
xlaser pd_start out_start vdd_start vss_start kokpeak_rx
.ends kokpeak_rx2
