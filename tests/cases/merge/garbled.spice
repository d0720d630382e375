* a size without its value
.subckt pair in out vdd vss
X0 out in vdd vdd sky130_fd_pr__pfet_01v8 ad=0.198 pd w=1.2 l=0.15
.ends pair
