* ============================================================================
*  mderived_in.spice    Input m-derived half-section, photodiode to stage 1
* ============================================================================
* m = 0.6, 150 ohm image impedance and 12 GHz cutoff, set on the pulse
* response. The shunt arm, with its flat image impedance, faces stage 1.
.subckt mderived_in a b vss
xseries a b      coil l=1.19n
xshunt  b shunt  coil l=2.12n
xcap    shunt vss sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15 mf=1 m=1
.ends mderived_in
