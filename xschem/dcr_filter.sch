v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================
 dcr_filter.sch    RC low-pass for the loop sense
==============================================} -600 -700 0 0 0.3 0.3 {}
C {iopin.sym} -560 -560 0 0 {name=p1 lab=in}
C {iopin.sym} -560 -520 0 0 {name=p2 lab=out}
C {iopin.sym} -560 -480 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -300 -300 0 0 {name=R1
W=0.35
L=200
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -300 -330 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} -300 -270 0 0 {name=l2 sig_type=std_logic lab=out}
C {lab_pin.sym} -320 -300 0 0 {name=l3 sig_type=std_logic lab=vss}
T {200 kohm keeps its noise current at i1 near 0.3
pA/rtHz} -260 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -300 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -330 0 0 {name=l4 sig_type=std_logic lab=out}
C {lab_pin.sym} 300 -270 0 0 {name=l5 sig_type=std_logic lab=vss}
T {0.8 pF sets the corner to 1 MHz alone and to 0.4
to 0.8 MHz with the OTA input, at least 4 times
the loop crossover} 340 -310 0 0 0.2 0.2 {}
T {Estimated wire load} 860 -380 0 0 0.2 0.2 {}
C {capa.sym} 900 -300 0 0 {name=Cwire_out value=2f m=1}
C {lab_pin.sym} 900 -330 0 0 {name=l6 sig_type=std_logic lab=out}
C {lab_pin.sym} 900 -270 0 0 {name=l7 sig_type=std_logic lab=vss}
