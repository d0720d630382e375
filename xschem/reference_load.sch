v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=====================================================
 reference_load.sch    Stand-in for an absent channel's inputs
=====================================================} -600 -700 0 0 0.3 0.3 {}
C {iopin.sym} -560 -560 0 0 {name=p1 lab=lower}
C {iopin.sym} -560 -520 0 0 {name=p2 lab=upper}
C {iopin.sym} -560 -480 0 0 {name=p3 lab=bias}
C {iopin.sym} -560 -440 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 -300 0 0 {name=Mlower
L=8
W=16
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -180 -330 0 1 {name=l_Mlower_d sig_type=std_logic lab=lower}
C {lab_pin.sym} -180 -270 0 1 {name=l_Mlower_s sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 -300 0 0 {name=l_Mlower_g sig_type=std_logic lab=lower}
C {lab_pin.sym} -180 -300 0 1 {name=l_Mlower_b sig_type=std_logic lab=vss}
T {As well_bias's Mref_diode, so the output sits at the voltage and current it has in a channel} -110 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=Mlower_gates
L=8
W=432
nf=108
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l_Mlower_gates_d sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -270 0 1 {name=l_Mlower_gates_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 -300 0 0 {name=l_Mlower_gates_g sig_type=std_logic lab=lower}
C {lab_pin.sym} 320 -300 0 1 {name=l_Mlower_gates_b sig_type=std_logic lab=vss}
T {Gate area of Mref with its drain on vss: the load that the output charges while the references start} 390 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 0 0 0 {name=Mupper
L=8
W=16
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -180 -30 0 1 {name=l_Mupper_d sig_type=std_logic lab=upper}
C {lab_pin.sym} -180 30 0 1 {name=l_Mupper_s sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 0 0 0 {name=l_Mupper_g sig_type=std_logic lab=upper}
C {lab_pin.sym} -180 0 0 1 {name=l_Mupper_b sig_type=std_logic lab=vss}
T {As Mref_up_diode} -110 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=Mupper_gates
L=8
W=468
nf=117
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l_Mupper_gates_d sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 30 0 1 {name=l_Mupper_gates_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l_Mupper_gates_g sig_type=std_logic lab=upper}
C {lab_pin.sym} 320 0 0 1 {name=l_Mupper_gates_b sig_type=std_logic lab=vss}
T {Gate area of Mref_up} 390 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 300 0 0 {name=Mbias
L=8
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -180 270 0 1 {name=l_Mbias_d sig_type=std_logic lab=bias}
C {lab_pin.sym} -180 330 0 1 {name=l_Mbias_s sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 300 0 0 {name=l_Mbias_g sig_type=std_logic lab=bias}
C {lab_pin.sym} -180 300 0 1 {name=l_Mbias_b sig_type=std_logic lab=vss}
T {As Mbias} -110 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=Mbias_gates
L=8
W=22.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l_Mbias_gates_d sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 330 0 1 {name=l_Mbias_gates_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 300 0 0 {name=l_Mbias_gates_g sig_type=std_logic lab=bias}
C {lab_pin.sym} 320 300 0 1 {name=l_Mbias_gates_b sig_type=std_logic lab=vss}
T {Gate area of the mirrors behind Mbias, the same as 22.5 um at L 8 um} 390 290 0 0 0.2 0.2 {}
