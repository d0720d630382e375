v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================
 supply_decap.sch    Damped decoupling of a channel supply
==================================================} -600 -700 0 0 0.3 0.3 {}
C {iopin.sym} -560 -560 0 0 {name=p1 lab=vdd}
C {iopin.sym} -560 -520 0 0 {name=p2 lab=vss}
T {Fifty units of 9.8 pF in series with 125 ohm, 490 pF and 2.5 ohm in all} -600 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} -300 -300 0 0 {name=R1
W=5.73
L=0.9
model=res_high_po
spiceprefix=X
mult=50}
C {lab_pin.sym} -300 -330 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -300 -270 0 0 {name=l2 sig_type=std_logic lab=damp}
C {lab_pin.sym} -320 -300 0 0 {name=l3 sig_type=std_logic lab=vss}
T {5.73 x 0.9 um, 125 ohm a unit: 2.5 ohm in all, near the
2 ohm of 2 nH of bond wire against 490 pF, so the package
resonance near 300 MHz is damped to a Q under 1} -260 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -300 0 0 {name=C1 model=cap_mim_m3_1 W=70 L=70 MF=50 spiceprefix=X}
C {lab_pin.sym} 300 -330 0 0 {name=l4 sig_type=std_logic lab=damp}
C {lab_pin.sym} 300 -270 0 0 {name=l5 sig_type=std_logic lab=vss}
T {70 x 70 um, 9.8 pF a unit: 490 pF, three times the 150 pF of
vddc that the fully-on header joins to vdd, so the damped
branch sets the supply's impedance} 340 -310 0 0 0.2 0.2 {}
