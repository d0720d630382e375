* ============================================================================
*  package.spice    Bond wire and pad of one supply pin
* ============================================================================
.subckt package board chip
lwire board wire 1n
rwire wire  chip 0.2
.ends
