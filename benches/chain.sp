* Kokpeak drawn chain transimpedance
* ============================================================================
*  chain.sp    Low-frequency transimpedance of the chain alone
* ============================================================================
.include ../build/netlist/tia_chain.spice

* ----------------------------------------------------------------------------
*  Chain with its stages joined, every f_k on o_k and the well on vdd
* ----------------------------------------------------------------------------
vground  vss   0    0
vsupply  vdd   vss  {vdd}
iin      vss   i1   dc 0  ac 1
cpd      i1    vss  250f
xchain   i1 i2 i3 i4 i5 i2 i3 i4 i5 o5 i2 i3 i4 i5 o5 vdd vdd vss tia_chain
cload    o5    vss  250f

* ----------------------------------------------------------------------------
*  Measurements
* ----------------------------------------------------------------------------
* The first point of a short sweep is read straight from the vector, so no
* measure can fail silently.
.control
set num_threads=1
save v(o5)
ac dec 1 1meg 10meg
let zt_dbohm = db(v(o5))[0]
print zt_dbohm
.endc
.end
