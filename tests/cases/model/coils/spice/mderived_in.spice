* ============================================================================
*  mderived_in.spice    Input half-section with known values
* ============================================================================
.subckt mderived_in a b vss
xseries a b      coil l=1.3n
xshunt  b shunt  coil l=2.5n
xcap    shunt vss sky130_fd_pr__cap_mim_m3_1 w=5 l=6 mf=1 m=1
.ends mderived_in
