* ============================================================================
*  mderived_out.spice    Output m-derived half-section, stage 5 to the load
* ============================================================================
* m = 0.6, 105 ohm image impedance and 12 GHz cutoff, set on the pulse
* response. The shunt arm, with its flat image impedance, faces stage 5.
.subckt mderived_out a b vss
xseries a b      coil l=0.836n
xshunt  a shunt  coil l=1.49n
xcap    shunt vss sky130_fd_pr__cap_mim_m3_1 w=6.16 l=6.16 mf=1 m=1
.ends mderived_out
