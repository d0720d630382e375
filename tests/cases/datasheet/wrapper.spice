* ============================================================================
*  wrapper.spice    Level above the drawn cell
* ============================================================================
.subckt wrapper in out vdd vss
xcore    in   mid  vdd  vss
+        core
rload    mid  out  1k
.ends wrapper
