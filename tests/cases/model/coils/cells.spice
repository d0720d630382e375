* ============================================================================
*  cells.spice    No cells: the reader's receiver holds only passives
* ============================================================================
