* ============================================================================
*  mderived_out.spice    Output half-section with known values
* ============================================================================
.subckt mderived_out a b vss
xseries a b      coil l=0.9n
xshunt  a shunt  coil l=1.7n
xcap    shunt vss sky130_fd_pr__cap_mim_m3_1 w=7 l=4 mf=1 m=2
.ends mderived_out
