v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==========================================
 tia_output.sch    Output gm-ratio stage for 250 fF
==========================================} -600 -700 0 0 0.3 0.3 {}
C {iopin.sym} -560 -520 0 0 {name=p1 lab=in}
C {iopin.sym} -560 -480 0 0 {name=p2 lab=out}
C {iopin.sym} -560 -440 0 0 {name=p3 lab=fb}
C {iopin.sym} -560 -400 0 0 {name=p4 lab=nw}
C {iopin.sym} -560 -360 0 0 {name=p5 lab=vdd}
C {iopin.sym} -560 -320 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M2
L=0.15
W=2.4
nf=2
mult=30
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -170 0 1 {name=l2 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 -200 0 0 {name=l3 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -200 0 1 {name=l4 sig_type=std_logic lab=nw}
T {30 x 2.4 um: p/n of 1.5} 160 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=M1
L=0.15
W=48
nf=6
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
C {lab_pin.sym} 20 -90 0 1 {name=l5 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 -30 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -60 0 0 {name=l7 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -60 0 1 {name=l8 sig_type=std_logic lab=vss}
T {48 um in six fingers: twice the gain stage, so that its load can be wide} 160 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 80 0 0 {name=M4
L=0.15
W=2.4
nf=2
mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 50 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 110 0 1 {name=l10 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 80 0 0 {name=l11 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 80 0 1 {name=l12 sig_type=std_logic lab=nw}
T {20 x 2.4 um: load pfet at the same p/n} 160 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=M3
L=0.15
W=32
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
C {lab_pin.sym} 20 190 0 1 {name=l13 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 250 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 220 0 0 {name=l15 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 220 0 1 {name=l16 sig_type=std_logic lab=vss}
T {32 um diode-connected: 60 ohm output resistance at tt drives the half-section and 250 fF} 160 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 360 0 0 {name=R1
W=0.35
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 330 0 1 {name=l17 sig_type=std_logic lab=in}
C {lab_pin.sym} 0 390 0 1 {name=l18 sig_type=std_logic lab=fb}
C {lab_pin.sym} -20 360 0 0 {name=l19 sig_type=std_logic lab=vss}
T {0.35 x 10 um, 10.9 kohm: sets the DC point only} 160 350 0 0 0.2 0.2 {}
