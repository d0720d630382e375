* three fingers of one pfet, one drawn the other way round, and a lone nfet
.subckt pair in out vdd vss
X0 vdd in out vdd sky130_fd_pr__pfet_01v8 ad=0.372 pd=3.02 as=0.198 ps=1.53 w=1.2 l=0.15
X1 out in vdd vdd sky130_fd_pr__pfet_01v8 ad=0.198 pd=1.53 as=0.372 ps=3.02 w=1.2 l=0.15
X2 out in vdd vdd sky130_fd_pr__pfet_01v8 ad=0.198 pd=1.53 as=0.198 ps=1.53 w=1.2 l=0.15
X3 out in vss vss sky130_fd_pr__nfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X4 out out vss vss sky130_fd_pr__nfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
C0 out vss 1.5e-15
.ends pair
