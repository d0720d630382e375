v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==========================================
 tia_input.sch    Input inverter TIA stage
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
T {30 x 2.4 um in 1.2 um fingers: p/n of 1.5 keeps the input at 0.77 to 0.88 V, narrow fingers give 13% more gm at ss_cold} 160 -210 0 0 0.2 0.2 {}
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
T {48 um in six 8 um fingers: 19 mS with M2 at tt, twenty times 1/R1, so the transimpedance rests on R1} 160 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=M3
L=0.15
W=4
nf=2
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
C {lab_pin.sym} 20 130 0 1 {name=l12 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 190 0 1 {name=l13 sig_type=std_logic lab=fb}
C {lab_pin.sym} -20 160 0 0 {name=l14 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 160 0 1 {name=l15 sig_type=std_logic lab=vss}
T {Limiter, 4 um in two 2 um fingers with gate and drain on in: off below about 0.5 V across Rf1 (2 pA at the loop's 19 mV and 0.4 nA at 240 mV, ff at 85 C), and past it takes what Rf1 cannot of a 2 mA return, so in stays under vdd. Adds 3.3 fF at in at tt, 1.0 fF of it across Rf1, and its drawn wiring 1.2 fF more, 0.9 fF of it across Rf1} 160 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 360 0 0 {name=R1
W=1.41
L=3.9
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 330 0 1 {name=l9 sig_type=std_logic lab=in}
C {lab_pin.sym} 0 390 0 1 {name=l10 sig_type=std_logic lab=fb}
C {lab_pin.sym} -20 360 0 0 {name=l11 sig_type=std_logic lab=vss}
T {1.41 x 3.9 um, 1.18 kohm at tt: sets the transimpedance, 3.8 pA/rtHz of noise} 160 350 0 0 0.2 0.2 {}
