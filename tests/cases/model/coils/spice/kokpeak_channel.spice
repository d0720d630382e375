* ============================================================================
*  kokpeak_channel.spice    Channel passives with known values
* ============================================================================
.include coil.spice
.include mderived_in.spice
.include mderived_out.spice

* The chain is left out, and a resistor closes each stage instead. xl2 and
* the output half-section's capacitor carry m = 2. Dividers set vddc to
* 1.8 V x 100/101 and nw 18 mV below vdd.
.subckt kokpeak_channel_open pd out lower upper bias vdd vss o1 o2 o3 o4 o5 pull nw
xin    pd i1 vss mderived_in
rstage1 i1 o1 1k
xl1    o1 i2 coil l=11n
rstage2 i2 o2 1k
xl2    o2 i3 coil l=3.1n m=2
rstage3 i3 o3 1k
xl3    o3 i4 coil l=4.7n
rstage4 i4 o4 1k
xl4    o4 i5 coil l=2.3n
rstage5 i5 o5 1k
xout   o5 out vss mderived_out
rheader vdd vddc 10
rchain  vddc vss 1k
rwell   vdd nw 1k
rpull   pull vss 99k
rlower  lower vss 1meg
rupper  upper vss 1meg
rbias   bias vss 1meg
.ends kokpeak_channel_open
