* ============================================================================
*  kit.spice    Supply and MIM stand-in of 1 fF/um2
* ============================================================================
.param vdd=1.8
.temp -20

.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1 mf=1
c1 c0 c1 {1e-15*w*l}
.ends sky130_fd_pr__cap_mim_m3_1
