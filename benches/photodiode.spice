* ============================================================================
*  photodiode.spice    Photodiode bench model for the receiver input
* ============================================================================
.subckt photodiode junction pd vss
cjunction junction vss 250f
rshunt    junction vss 10meg
rseries   junction pd  20
.ends
