* ============================================================================
*  photodiode.spice    Photodiode with a DC path, for the coil reader
* ============================================================================
.subckt photodiode junction pd vss
rshunt  junction vss 10meg
rseries junction pd  20
.ends
