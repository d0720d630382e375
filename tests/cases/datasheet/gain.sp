* Datasheet table test deck
* ============================================================================
*  gain.sp    Deck that instantiates the drawn cell through an include
* ============================================================================
.include wrapper.spice
vsupply  vdd  0    1.8
xdut     in   out  vdd  0  wrapper
.end
