* a device with no subcircuit around it
X0 out in vdd vdd sky130_fd_pr__pfet_01v8 ad=0.198 pd=1.53 as=0.198 ps=1.53 w=1.2 l=0.15
