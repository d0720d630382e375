v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=======================================================================
 chain_supply.sch    Header, its amplifier and the decoupling of vddc
=======================================================================} -600 -900 0 0 0.3 0.3 {}
C {iopin.sym} -560 -760 0 0 {name=p1 lab=vddc}
C {iopin.sym} -560 -720 0 0 {name=p2 lab=drive}
C {iopin.sym} -560 -680 0 0 {name=p3 lab=vdd}
C {iopin.sym} -560 -640 0 0 {name=p4 lab=vss}
T {Header from vdd to vddc} -300 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -400 0 0 {name=Mheader
L=0.15
W=5
nf=1
mult=1500
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} -180 -430 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 -370 0 1 {name=l2 sig_type=std_logic lab=vddc}
C {lab_pin.sym} -220 -400 0 0 {name=l3 sig_type=std_logic lab=gate}
C {lab_pin.sym} -180 -400 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {7.5 mm in 5 um units: 0.57 ohm fully on at ss_cold, 4.3 mV for the 7.5 mA of the chain and both replicas, and 6.5 to 9 pF of gate} -110 -410 0 0 0.2 0.2 {}
T {Header amplifier, referred to vdd so that the gate follows the supply} 1300 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -400 0 0 {name=Mdrive
L=0.5
W=128
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -370 0 1 {name=l6 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1380 -400 0 0 {name=l7 sig_type=std_logic lab=drive}
C {lab_pin.sym} 1420 -400 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {W 128 L 0.5 um: 90 to 165 uA into Rgate where the header regulates, and 1.3 to 2 mS, so the gate pole lies far above the crossover} 1490 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1420 -200 0 0 {name=Rgate
W=0.35
L=7.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1420 -230 0 0 {name=l9 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1420 -170 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 -200 0 0 {name=l11 sig_type=std_logic lab=vss}
T {0.35 x 7.5 um, about 8.4 kohm at tt: pulls the gate to vss, so the header is fully on while Mdrive is off} 1490 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 0 0 0 {name=Cc model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l12 sig_type=std_logic lab=drive}
C {lab_pin.sym} 1420 30 0 0 {name=l13 sig_type=std_logic lab=gate}
T {45 x 45 um, 4.1 pF Miller capacitor across Mdrive: 1.7 MHz crossover and 65 deg or more where the header regulates} 1460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 200 0 0 {name=Cff model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l14 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1420 230 0 0 {name=l15 sig_type=std_logic lab=vddc}
T {70 x 70 um, 9.8 pF from vddc to the gate: the gate follows a fast dip of vddc, so the header answers the chain's overload current within a ns} 1460 190 0 0 0.2 0.2 {}
T {Decoupling of vddc} 2900 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3020 -400 0 0 {name=Cdec model=cap_mim_m3_1 W=50 L=50 MF=30 spiceprefix=X}
C {lab_pin.sym} 3020 -430 0 0 {name=l16 sig_type=std_logic lab=vddc}
C {lab_pin.sym} 3020 -370 0 0 {name=l17 sig_type=std_logic lab=vss}
T {30 of 50 x 50 um, 151 pF: carries vddc through the chain's overload current} 3060 -410 0 0 0.2 0.2 {}
T {Estimated wire loads} 2900 480 0 0 0.2 0.2 {}
C {capa.sym} 3000 600 0 0 {name=Cwire_gate value=50f m=1}
C {lab_pin.sym} 3000 570 0 0 {name=l18 sig_type=std_logic lab=gate}
C {lab_pin.sym} 3000 630 0 0 {name=l19 sig_type=std_logic lab=vss}
C {capa.sym} 3120 600 0 0 {name=Cwire_vddc value=200f m=1}
C {lab_pin.sym} 3120 570 0 0 {name=l20 sig_type=std_logic lab=vddc}
C {lab_pin.sym} 3120 630 0 0 {name=l21 sig_type=std_logic lab=vss}
