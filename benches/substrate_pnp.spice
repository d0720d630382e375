* ============================================================================
*  substrate_pnp.spice    Vertical PNP of the chain's n-well
* ============================================================================
* Each pfet source in nw is the emitter of a vertical PNP whose collector is
* the substrate, and the pfet model leaves that device out. The chain has 155
* pfet units (30 + 3 x 25 + 50) and the replica 60, each of W 2.4 um in two
* fingers with two 1.2 x 0.29 um source strips, so 215 x 0.696 = 149.6 um2 of
* emitter, or 12.9 times the 3.4 x 3.4 = 11.56 um2 of the kit's device. The
* header and the upper replica sit in wells of their own on vdd and take no
* part. The collector current is read through vsubstrate.
*
* Those sources sit on vddc, which the benches cannot reach, so the emitter
* is tied to vdd. Where the well is forward-biased the header is fully on and
* vddc lies a few mV below vdd, so the current reads slightly high.
xpnp       substrate nw vdd sky130_fd_pr__pnp_05v5_W3p40L3p40 mult=13 m=13
vsubstrate substrate vss 0
