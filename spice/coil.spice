* ============================================================================
*  coil.spice    Lumped coil with Q of 8 at 2 GHz
* ============================================================================
.subckt coil a b l=1n
L1 a m {l}
R1 m b {2*3.14159265*2e9*l/8}
.ends coil
