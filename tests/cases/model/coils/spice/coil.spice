* ============================================================================
*  coil.spice    Coil with 1 ohm per nH, for known answers
* ============================================================================
.subckt coil a b l=1n
L1 a m {l}
R1 m b {l*1e9}
.ends coil
