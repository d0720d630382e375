v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
 bias_reference.sch    Shared threshold and bias references
============================================================} -600 -900 0 0 0.3 0.3 {}
C {iopin.sym} -560 -760 0 0 {name=p1 lab=lower_start}
C {iopin.sym} -560 -720 0 0 {name=p2 lab=upper_start}
C {iopin.sym} -560 -680 0 0 {name=p3 lab=bias_start}
C {iopin.sym} -560 -640 0 0 {name=p4 lab=lower_return}
C {iopin.sym} -560 -600 0 0 {name=p5 lab=upper_return}
C {iopin.sym} -560 -560 0 0 {name=p6 lab=bias_return}
C {iopin.sym} -560 -520 0 0 {name=p7 lab=vdd}
C {iopin.sym} -560 -480 0 0 {name=p8 lab=vss}
T {PTAT reference, weak-inversion beta multiplier} -300 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -400 0 0 {name=Mptat_p1
L=8
W=40
nf=4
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
C {lab_pin.sym} -180 -430 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 -370 0 1 {name=l2 sig_type=std_logic lab=ptat}
C {lab_pin.sym} -220 -400 0 0 {name=l3 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -180 -400 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {W 40 L 8 um in 10 um fingers: 1:1 mirror of the core} -110 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -200 0 0 {name=Mptat_p2
L=8
W=40
nf=4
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
C {lab_pin.sym} -180 -230 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 -170 0 1 {name=l6 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -220 -200 0 0 {name=l7 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -180 -200 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {Matches Mptat_p1, and every pfet copy of the PTAT reference takes its gate} -110 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 0 0 0 {name=Mptat_n1
L=2
W=100
nf=10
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
C {lab_pin.sym} -180 -30 0 1 {name=l9 sig_type=std_logic lab=ptat}
C {lab_pin.sym} -180 30 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 0 0 0 {name=l11 sig_type=std_logic lab=ptat}
C {lab_pin.sym} -180 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {W 100 L 2 um in 10 um fingers: weak inversion at 15 to 26 uA, so the current is PTAT over Rptat} -110 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 200 0 0 {name=Mptat_n2
L=2
W=800
nf=80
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
C {lab_pin.sym} -180 170 0 1 {name=l13 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -180 230 0 1 {name=l14 sig_type=std_logic lab=ptat_source}
C {lab_pin.sym} -220 200 0 0 {name=l15 sig_type=std_logic lab=ptat}
C {lab_pin.sym} -180 200 0 1 {name=l16 sig_type=std_logic lab=vss}
T {Eight times Mptat_n1 in the same fingers: 61 to 89 mV across Rptat} -110 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -180 400 0 0 {name=Rptat
W=1.41
L=14.7
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -180 370 0 0 {name=l17 sig_type=std_logic lab=ptat_source}
C {lab_pin.sym} -180 430 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} -200 400 0 0 {name=l19 sig_type=std_logic lab=vss}
T {1.41 x 14.7 um: 19.7 uA at tt, 15.0 uA at ss_cold, 26.8 uA at ff_hot} -110 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 600 0 0 {name=Mstart_up
L=8
W=0.42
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
C {lab_pin.sym} -180 570 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 630 0 1 {name=l21 sig_type=std_logic lab=start}
C {lab_pin.sym} -220 600 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 600 0 1 {name=l23 sig_type=std_logic lab=vdd}
T {W 0.42 L 8 um: a weak pull-up of start, 1 to 2 uA at most} -110 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 800 0 0 {name=Mstart_down
L=2
W=20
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
C {lab_pin.sym} -180 770 0 1 {name=l24 sig_type=std_logic lab=start}
C {lab_pin.sym} -180 830 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 800 0 0 {name=l26 sig_type=std_logic lab=ptat}
C {lab_pin.sym} -180 800 0 1 {name=l27 sig_type=std_logic lab=vss}
T {A fifth of Mptat_n1: 3 to 5 uA pull start low once the core conducts} -110 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 1000 0 0 {name=Mstart
L=1
W=0.42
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
C {lab_pin.sym} -180 970 0 1 {name=l28 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -180 1030 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 1000 0 0 {name=l30 sig_type=std_logic lab=start}
C {lab_pin.sym} -180 1000 0 1 {name=l31 sig_type=std_logic lab=vss}
T {Pulls pbias low while start is high, so the core leaves its zero-current state} -110 990 0 0 0.2 0.2 {}
T {Diffusion reference: n- against p-diffusion, whose resistor corners cancel} 1300 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -400 0 0 {name=Mdiff_p1
L=20
W=200
nf=20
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
C {lab_pin.sym} 1420 -430 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -370 0 1 {name=l33 sig_type=std_logic lab=diff_gate}
C {lab_pin.sym} 1380 -400 0 0 {name=l34 sig_type=std_logic lab=diff_bias}
C {lab_pin.sym} 1420 -400 0 1 {name=l35 sig_type=std_logic lab=vdd}
T {W 200 L 20 um in 10 um fingers at 35 to 45 uA: the longest pfet that the kit models, and wide, because the resistor leg of the diode turns a mirror error into about twice the current error and the upper threshold takes it five to seven times. W/L = 10 keeps 1.4 V of gate at ss_cold} 1490 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=Mdiff_p2
L=20
W=200
nf=20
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
C {lab_pin.sym} 1420 -230 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -170 0 1 {name=l37 sig_type=std_logic lab=diff_bias}
C {lab_pin.sym} 1380 -200 0 0 {name=l38 sig_type=std_logic lab=diff_bias}
C {lab_pin.sym} 1420 -200 0 1 {name=l39 sig_type=std_logic lab=vdd}
T {Matches Mdiff_p1, and every copy of the reference takes its gate} 1490 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=Mdiff_n1
L=2
W=400
nf=40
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
C {lab_pin.sym} 1420 -30 0 1 {name=l40 sig_type=std_logic lab=diff_gate}
C {lab_pin.sym} 1420 30 0 1 {name=l41 sig_type=std_logic lab=diff_foot}
C {lab_pin.sym} 1380 0 0 0 {name=l42 sig_type=std_logic lab=diff_gate}
C {lab_pin.sym} 1420 0 0 1 {name=l43 sig_type=std_logic lab=vss}
T {W 400 L 2 um in 10 um fingers: weak inversion at 35 to 45 uA, and wide, because its threshold error reaches the upper threshold about six times} 1490 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=Mdiff_n2
L=2
W=3200
nf=320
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
C {lab_pin.sym} 1420 170 0 1 {name=l44 sig_type=std_logic lab=diff_bias}
C {lab_pin.sym} 1420 230 0 1 {name=l45 sig_type=std_logic lab=diff_source}
C {lab_pin.sym} 1380 200 0 0 {name=l46 sig_type=std_logic lab=diff_gate}
C {lab_pin.sym} 1420 200 0 1 {name=l47 sig_type=std_logic lab=vss}
T {Eight times Mdiff_n1 in the same fingers} 1490 190 0 0 0.2 0.2 {}
C {res.sym} 1420 400 0 0 {name=Rdiff_n
value="rndiff w=8 l=333.33"
footprint=1206
device=resistor
m=1}
C {lab_pin.sym} 1420 370 0 0 {name=l48 sig_type=std_logic lab=diff_source}
C {lab_pin.sym} 1420 430 0 0 {name=l49 sig_type=std_logic lab=vss}
T {n-diffusion 8 x 333 um, 5 kohm, 7 % corner spread} 1460 390 0 0 0.2 0.2 {}
C {res.sym} 1420 600 0 0 {name=Rdiff_p
value="rpdiff w=10 l=162.51"
footprint=1206
device=resistor
m=1}
C {lab_pin.sym} 1420 570 0 0 {name=l50 sig_type=std_logic lab=diff_foot}
C {lab_pin.sym} 1420 630 0 0 {name=l51 sig_type=std_logic lab=vss}
T {p-diffusion 10 x 163 um, 3.2 kohm, 11 % corner spread: it moves by about the same ohms as Rdiff_n at both resistor corners, and its length sets where the two cancel. It is chosen so that ss_cold and ff_cold, at opposite resistor corners, keep their thresholds} 1460 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 800 0 0 {name=Mdiff_start_up
L=8
W=0.42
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
C {lab_pin.sym} 1420 770 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 830 0 1 {name=l53 sig_type=std_logic lab=diff_start}
C {lab_pin.sym} 1380 800 0 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 800 0 1 {name=l55 sig_type=std_logic lab=vdd}
T {W 0.42 L 8 um: a weak pull-up of diff_start} 1490 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1000 0 0 {name=Mdiff_start_down
L=2
W=80
nf=8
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
C {lab_pin.sym} 1420 970 0 1 {name=l56 sig_type=std_logic lab=diff_start}
C {lab_pin.sym} 1420 1030 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 1000 0 0 {name=l58 sig_type=std_logic lab=diff_gate}
C {lab_pin.sym} 1420 1000 0 1 {name=l59 sig_type=std_logic lab=vss}
T {A fifth of Mdiff_n1: pulls diff_start low once the reference conducts} 1490 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1200 0 0 {name=Mdiff_start
L=1
W=0.8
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
C {lab_pin.sym} 1420 1170 0 1 {name=l60 sig_type=std_logic lab=diff_bias}
C {lab_pin.sym} 1420 1230 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 1200 0 0 {name=l62 sig_type=std_logic lab=diff_start}
C {lab_pin.sym} 1420 1200 0 1 {name=l63 sig_type=std_logic lab=vss}
T {W 0.8 L 1 um: pulls diff_bias low while diff_start is high, so the reference leaves its zero-current state, and strongly, because diff_bias carries about 200 pF of gate} 1490 1190 0 0 0.2 0.2 {}
T {Poly reference: n-diffusion against poly, whose resistor corners cancel} 2900 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -400 0 0 {name=Mpoly_p1
L=20
W=200
nf=20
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
C {lab_pin.sym} 3020 -430 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 -370 0 1 {name=l65 sig_type=std_logic lab=poly_gate}
C {lab_pin.sym} 2980 -400 0 0 {name=l66 sig_type=std_logic lab=poly_bias}
C {lab_pin.sym} 3020 -400 0 1 {name=l67 sig_type=std_logic lab=vdd}
T {W 200 L 20 um in 10 um fingers at 35 to 45 uA: the longest pfet that the kit models, and wide, because the resistor leg of the diode turns a mirror error into about twice the current error and the upper threshold takes it five to seven times. W/L = 10 keeps 1.4 V of gate at ss_cold} 3090 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -200 0 0 {name=Mpoly_p2
L=20
W=200
nf=20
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
C {lab_pin.sym} 3020 -230 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 -170 0 1 {name=l69 sig_type=std_logic lab=poly_bias}
C {lab_pin.sym} 2980 -200 0 0 {name=l70 sig_type=std_logic lab=poly_bias}
C {lab_pin.sym} 3020 -200 0 1 {name=l71 sig_type=std_logic lab=vdd}
T {Matches Mpoly_p1, and every copy of the reference takes its gate} 3090 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=Mpoly_n1
L=2
W=400
nf=40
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
C {lab_pin.sym} 3020 -30 0 1 {name=l72 sig_type=std_logic lab=poly_gate}
C {lab_pin.sym} 3020 30 0 1 {name=l73 sig_type=std_logic lab=poly_foot}
C {lab_pin.sym} 2980 0 0 0 {name=l74 sig_type=std_logic lab=poly_gate}
C {lab_pin.sym} 3020 0 0 1 {name=l75 sig_type=std_logic lab=vss}
T {W 400 L 2 um in 10 um fingers: weak inversion at 35 to 45 uA, and wide, because its threshold error reaches the upper threshold about six times} 3090 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 200 0 0 {name=Mpoly_n2
L=2
W=3200
nf=320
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
C {lab_pin.sym} 3020 170 0 1 {name=l76 sig_type=std_logic lab=poly_bias}
C {lab_pin.sym} 3020 230 0 1 {name=l77 sig_type=std_logic lab=poly_source}
C {lab_pin.sym} 2980 200 0 0 {name=l78 sig_type=std_logic lab=poly_gate}
C {lab_pin.sym} 3020 200 0 1 {name=l79 sig_type=std_logic lab=vss}
T {Eight times Mpoly_n1 in the same fingers} 3090 190 0 0 0.2 0.2 {}
C {res.sym} 3020 400 0 0 {name=Rpoly_n
value="rndiff w=16 l=813.33"
footprint=1206
device=resistor
m=1}
C {lab_pin.sym} 3020 370 0 0 {name=l80 sig_type=std_logic lab=poly_source}
C {lab_pin.sym} 3020 430 0 0 {name=l81 sig_type=std_logic lab=vss}
T {n-diffusion 16 x 813 um, 6.1 kohm: wide, because the small difference of the legs multiplies the diffusion's width spread} 3060 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3020 600 0 0 {name=Rpoly_h
W=11.46
L=110.14
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3020 570 0 0 {name=l82 sig_type=std_logic lab=poly_mid}
C {lab_pin.sym} 3020 630 0 0 {name=l83 sig_type=std_logic lab=poly_foot}
C {lab_pin.sym} 3000 600 0 0 {name=l84 sig_type=std_logic lab=vss}
T {res_high_po 11.46 x 110 um, 3.16 kohm} 3090 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 3020 800 0 0 {name=Rpoly_po
W=10
L=220.24
model=res_generic_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3020 770 0 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 830 0 0 {name=l86 sig_type=std_logic lab=poly_mid}
C {lab_pin.sym} 3000 800 0 0 {name=l87 sig_type=std_logic lab=vss}
T {generic poly 10 x 220 um, 1.07 kohm: its corner is skewed against res_high_po's, so the leg moves by about the same ohms as Rpoly_n at the resistor corners; the legs differ by 1.87 kohm, whose rise with temperature makes the poly reference flat where the diffusion reference rises} 3090 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1000 0 0 {name=Mpoly_start_up
L=8
W=0.42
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
C {lab_pin.sym} 3020 970 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 1030 0 1 {name=l89 sig_type=std_logic lab=poly_start}
C {lab_pin.sym} 2980 1000 0 0 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 1000 0 1 {name=l91 sig_type=std_logic lab=vdd}
T {W 0.42 L 8 um: a weak pull-up of poly_start} 3090 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1200 0 0 {name=Mpoly_start_down
L=2
W=80
nf=8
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
C {lab_pin.sym} 3020 1170 0 1 {name=l92 sig_type=std_logic lab=poly_start}
C {lab_pin.sym} 3020 1230 0 1 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2980 1200 0 0 {name=l94 sig_type=std_logic lab=poly_gate}
C {lab_pin.sym} 3020 1200 0 1 {name=l95 sig_type=std_logic lab=vss}
T {A fifth of Mpoly_n1: pulls poly_start low once the reference conducts} 3090 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1400 0 0 {name=Mpoly_start
L=1
W=0.8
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
C {lab_pin.sym} 3020 1370 0 1 {name=l96 sig_type=std_logic lab=poly_bias}
C {lab_pin.sym} 3020 1430 0 1 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2980 1400 0 0 {name=l98 sig_type=std_logic lab=poly_start}
C {lab_pin.sym} 3020 1400 0 1 {name=l99 sig_type=std_logic lab=vss}
T {W 0.8 L 1 um: pulls poly_bias low while poly_start is high, so the reference leaves its zero-current state, and strongly, because poly_bias carries about 200 pF of gate} 3090 1390 0 0 0.2 0.2 {}
T {Upper threshold: the diffusion reference less the poly reference, folded onto a pfet diode} 4500 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4600 -400 0 0 {name=Mup_diff
L=20
W=893.6
nf=90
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
C {lab_pin.sym} 4620 -430 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4620 -370 0 1 {name=l101 sig_type=std_logic lab=upper_sum}
C {lab_pin.sym} 4580 -400 0 0 {name=l102 sig_type=std_logic lab=diff_bias}
C {lab_pin.sym} 4620 -400 0 1 {name=l103 sig_type=std_logic lab=vdd}
T {4.47 times the diffusion reference into upper_sum, in fingers as Mdiff_p2} 4690 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4600 -200 0 0 {name=Mpoly_copy
L=20
W=200
nf=20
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
C {lab_pin.sym} 4620 -230 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4620 -170 0 1 {name=l105 sig_type=std_logic lab=poly_mirror}
C {lab_pin.sym} 4580 -200 0 0 {name=l106 sig_type=std_logic lab=poly_bias}
C {lab_pin.sym} 4620 -200 0 1 {name=l107 sig_type=std_logic lab=vdd}
T {Copy of the poly reference into its nfet diode, as Mpoly_p2} 4690 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 0 0 0 {name=Mpoly_lift
L=1
W=0.42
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
C {lab_pin.sym} 4620 -30 0 1 {name=l108 sig_type=std_logic lab=poly_mirror}
C {lab_pin.sym} 4620 30 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4580 0 0 0 {name=l110 sig_type=std_logic lab=poly_start}
C {lab_pin.sym} 4620 0 0 1 {name=l111 sig_type=std_logic lab=vss}
T {Holds poly_mirror up while the poly reference starts, because the copy's gate drops by 1.4 V in about 0.3 us and its channel would kick poly_mirror 0.27 V below vss} 4690 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 200 0 0 {name=Mpoly_diode
L=16
W=32
nf=8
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
C {lab_pin.sym} 4620 170 0 1 {name=l112 sig_type=std_logic lab=poly_mirror}
C {lab_pin.sym} 4620 230 0 1 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4580 200 0 0 {name=l114 sig_type=std_logic lab=poly_mirror}
C {lab_pin.sym} 4620 200 0 1 {name=l115 sig_type=std_logic lab=vss}
T {W 32 L 16 um in 4 um fingers: long, because its error reaches the upper threshold about five times} 4690 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 400 0 0 {name=Mup_poly
L=16
W=116.25
nf=28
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
C {lab_pin.sym} 4620 370 0 1 {name=l116 sig_type=std_logic lab=upper_sum}
C {lab_pin.sym} 4620 430 0 1 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4580 400 0 0 {name=l118 sig_type=std_logic lab=poly_mirror}
C {lab_pin.sym} 4620 400 0 1 {name=l119 sig_type=std_logic lab=vss}
T {3.63 times the poly reference out of upper_sum: the poly reference stays flat with temperature where the diffusion reference rises, so the remainder doubles from -20 to 85 C} 4690 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 600 0 0 {name=Mupper_diode
L=16
W=128
nf=32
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
C {lab_pin.sym} 4620 570 0 1 {name=l120 sig_type=std_logic lab=upper_sum}
C {lab_pin.sym} 4620 630 0 1 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4580 600 0 0 {name=l122 sig_type=std_logic lab=upper_sum}
C {lab_pin.sym} 4620 600 0 1 {name=l123 sig_type=std_logic lab=vss}
T {Takes the remainder, 25 to 55 uA, and W 128 L 16 um keeps upper_sum low enough for Mup_poly} 4690 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 800 0 0 {name=Mupper_fold
L=16
W=128
nf=32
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
C {lab_pin.sym} 4620 770 0 1 {name=l124 sig_type=std_logic lab=upper_bias}
C {lab_pin.sym} 4620 830 0 1 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4580 800 0 0 {name=l126 sig_type=std_logic lab=upper_sum}
C {lab_pin.sym} 4620 800 0 1 {name=l127 sig_type=std_logic lab=vss}
T {Matches Mupper_diode, and keeps 100 mV of saturation margin at ss_hot} 4690 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4600 1000 0 0 {name=Mupper_bias
L=8
W=320
nf=32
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
C {lab_pin.sym} 4620 970 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4620 1030 0 1 {name=l129 sig_type=std_logic lab=upper_bias}
C {lab_pin.sym} 4580 1000 0 0 {name=l130 sig_type=std_logic lab=upper_bias}
C {lab_pin.sym} 4620 1000 0 1 {name=l131 sig_type=std_logic lab=vdd}
T {W 320 L 8 um: wide, so that upper_bias leaves Mupper_fold its headroom at 1.71 V} 4690 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4600 1200 0 0 {name=Mupper_start
L=8
W=320
nf=32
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
C {lab_pin.sym} 4620 1170 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4620 1230 0 1 {name=l133 sig_type=std_logic lab=upper_start}
C {lab_pin.sym} 4580 1200 0 0 {name=l134 sig_type=std_logic lab=upper_bias}
C {lab_pin.sym} 4620 1200 0 1 {name=l135 sig_type=std_logic lab=vdd}
T {The start channel's upper threshold, a 1:1 copy: 0.15 % of current sigma} 4690 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4600 1400 0 0 {name=Mupper_return
L=8
W=320
nf=32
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
C {lab_pin.sym} 4620 1370 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4620 1430 0 1 {name=l137 sig_type=std_logic lab=upper_return}
C {lab_pin.sym} 4580 1400 0 0 {name=l138 sig_type=std_logic lab=upper_bias}
C {lab_pin.sym} 4620 1400 0 1 {name=l139 sig_type=std_logic lab=vdd}
T {The return channel's upper threshold, as Mupper_start} 4690 1390 0 0 0.2 0.2 {}
T {Lower threshold: the PTAT reference, held under the upper one and folded onto a pfet diode} 6100 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 6200 -400 0 0 {name=Mcopy_excess
L=8
W=40
nf=4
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
C {lab_pin.sym} 6220 -430 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6220 -370 0 1 {name=l141 sig_type=std_logic lab=excess}
C {lab_pin.sym} 6180 -400 0 0 {name=l142 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 6220 -400 0 1 {name=l143 sig_type=std_logic lab=vdd}
T {Copy of Mptat_p2} 6290 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6200 -200 0 0 {name=Mexcess_up
L=16
W=68.07
nf=16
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
C {lab_pin.sym} 6220 -230 0 1 {name=l144 sig_type=std_logic lab=excess}
C {lab_pin.sym} 6220 -170 0 1 {name=l145 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6180 -200 0 0 {name=l146 sig_type=std_logic lab=upper_sum}
C {lab_pin.sym} 6220 -200 0 1 {name=l147 sig_type=std_logic lab=vss}
T {0.99 of the upper threshold, scaled by the 117 fingers of Mref_up against the 108 of Mref, half of Mupper_diode because the lower path runs at the PTAT current. At ss_cold the two thresholds lie within 1 %, and a cut at 0.98 would take the well's current there, while the mirrors behind the cut read about 0.5 % high} 6290 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6200 0 0 0 {name=Mexcess_diode
L=8
W=32
nf=8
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
C {lab_pin.sym} 6220 -30 0 1 {name=l148 sig_type=std_logic lab=excess}
C {lab_pin.sym} 6220 30 0 1 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6180 0 0 0 {name=l150 sig_type=std_logic lab=excess}
C {lab_pin.sym} 6220 0 0 1 {name=l151 sig_type=std_logic lab=vss}
T {Takes what the PTAT copy carries above that, and nothing when it carries less} 6290 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6200 200 0 0 {name=Mexcess
L=8
W=32
nf=8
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
C {lab_pin.sym} 6220 170 0 1 {name=l152 sig_type=std_logic lab=lower_sum}
C {lab_pin.sym} 6220 230 0 1 {name=l153 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6180 200 0 0 {name=l154 sig_type=std_logic lab=excess}
C {lab_pin.sym} 6220 200 0 1 {name=l155 sig_type=std_logic lab=vss}
T {Removes the excess from lower_sum, so the lower threshold never passes 0.98 of the upper one, as at ff and at ss with resistors low} 6290 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6200 400 0 0 {name=Mcopy
L=8
W=40
nf=4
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
C {lab_pin.sym} 6220 370 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6220 430 0 1 {name=l157 sig_type=std_logic lab=lower_sum}
C {lab_pin.sym} 6180 400 0 0 {name=l158 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 6220 400 0 1 {name=l159 sig_type=std_logic lab=vdd}
T {Second copy of Mptat_p2, as Mcopy_excess} 6290 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6200 600 0 0 {name=Mlower_diode
L=8
W=32
nf=8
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
C {lab_pin.sym} 6220 570 0 1 {name=l160 sig_type=std_logic lab=lower_sum}
C {lab_pin.sym} 6220 630 0 1 {name=l161 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6180 600 0 0 {name=l162 sig_type=std_logic lab=lower_sum}
C {lab_pin.sym} 6220 600 0 1 {name=l163 sig_type=std_logic lab=vss}
T {W 32 L 8 um: takes the lower threshold, 15 to 27 uA} 6290 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6200 800 0 0 {name=Mlower_fold
L=8
W=64.54
nf=16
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
C {lab_pin.sym} 6220 770 0 1 {name=l164 sig_type=std_logic lab=lower_bias}
C {lab_pin.sym} 6220 830 0 1 {name=l165 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6180 800 0 0 {name=l166 sig_type=std_logic lab=lower_sum}
C {lab_pin.sym} 6220 800 0 1 {name=l167 sig_type=std_logic lab=vss}
T {Twice Mlower_diode, so that each channel takes the lower threshold at twice the PTAT current, as the upper one, and 0.85 % more for the lower Vds of the fold and its copies} 6290 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6200 1000 0 0 {name=Mlower_bias
L=8
W=320
nf=32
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
C {lab_pin.sym} 6220 970 0 1 {name=l168 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6220 1030 0 1 {name=l169 sig_type=std_logic lab=lower_bias}
C {lab_pin.sym} 6180 1000 0 0 {name=l170 sig_type=std_logic lab=lower_bias}
C {lab_pin.sym} 6220 1000 0 1 {name=l171 sig_type=std_logic lab=vdd}
T {As Mupper_bias} 6290 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6200 1200 0 0 {name=Mlower_start
L=8
W=320
nf=32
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
C {lab_pin.sym} 6220 1170 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6220 1230 0 1 {name=l173 sig_type=std_logic lab=lower_start}
C {lab_pin.sym} 6180 1200 0 0 {name=l174 sig_type=std_logic lab=lower_bias}
C {lab_pin.sym} 6220 1200 0 1 {name=l175 sig_type=std_logic lab=vdd}
T {The start channel's lower threshold, a 1:1 copy} 6290 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6200 1400 0 0 {name=Mlower_return
L=8
W=320
nf=32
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
C {lab_pin.sym} 6220 1370 0 1 {name=l176 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6220 1430 0 1 {name=l177 sig_type=std_logic lab=lower_return}
C {lab_pin.sym} 6180 1400 0 0 {name=l178 sig_type=std_logic lab=lower_bias}
C {lab_pin.sym} 6220 1400 0 1 {name=l179 sig_type=std_logic lab=vdd}
T {The return channel's lower threshold, as Mlower_start} 6290 1390 0 0 0.2 0.2 {}
T {Bias currents of the channels' OTAs} 7700 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 7800 -400 0 0 {name=Mbias_start
L=8
W=2.9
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
C {lab_pin.sym} 7820 -430 0 1 {name=l180 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7820 -370 0 1 {name=l181 sig_type=std_logic lab=bias_start}
C {lab_pin.sym} 7780 -400 0 0 {name=l182 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 7820 -400 0 1 {name=l183 sig_type=std_logic lab=vdd}
T {W 2.9 L 8 um: 1.2 to 2.2 uA into the start channel's bias diode} 7890 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7800 -200 0 0 {name=Mbias_return
L=8
W=2.9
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
C {lab_pin.sym} 7820 -230 0 1 {name=l184 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7820 -170 0 1 {name=l185 sig_type=std_logic lab=bias_return}
C {lab_pin.sym} 7780 -200 0 0 {name=l186 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 7820 -200 0 1 {name=l187 sig_type=std_logic lab=vdd}
T {As Mbias_start, for the return channel} 7890 -210 0 0 0.2 0.2 {}
T {Estimated wire loads} 7700 500 0 0 0.2 0.2 {}
C {capa.sym} 7800 620 0 0 {name=Cwire_pbias value=2f m=1}
C {lab_pin.sym} 7800 590 0 0 {name=l188 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 7800 650 0 0 {name=l189 sig_type=std_logic lab=vss}
C {capa.sym} 7920 620 0 0 {name=Cwire_diff_bias value=5f m=1}
C {lab_pin.sym} 7920 590 0 0 {name=l190 sig_type=std_logic lab=diff_bias}
C {lab_pin.sym} 7920 650 0 0 {name=l191 sig_type=std_logic lab=vss}
C {capa.sym} 8040 620 0 0 {name=Cwire_poly_bias value=5f m=1}
C {lab_pin.sym} 8040 590 0 0 {name=l192 sig_type=std_logic lab=poly_bias}
C {lab_pin.sym} 8040 650 0 0 {name=l193 sig_type=std_logic lab=vss}
C {capa.sym} 8160 620 0 0 {name=Cwire_poly_mirror value=2f m=1}
C {lab_pin.sym} 8160 590 0 0 {name=l194 sig_type=std_logic lab=poly_mirror}
C {lab_pin.sym} 8160 650 0 0 {name=l195 sig_type=std_logic lab=vss}
C {capa.sym} 8280 620 0 0 {name=Cwire_upper_sum value=2f m=1}
C {lab_pin.sym} 8280 590 0 0 {name=l196 sig_type=std_logic lab=upper_sum}
C {lab_pin.sym} 8280 650 0 0 {name=l197 sig_type=std_logic lab=vss}
C {capa.sym} 8400 620 0 0 {name=Cwire_upper_bias value=5f m=1}
C {lab_pin.sym} 8400 590 0 0 {name=l198 sig_type=std_logic lab=upper_bias}
C {lab_pin.sym} 8400 650 0 0 {name=l199 sig_type=std_logic lab=vss}
C {capa.sym} 8520 620 0 0 {name=Cwire_excess value=2f m=1}
C {lab_pin.sym} 8520 590 0 0 {name=l200 sig_type=std_logic lab=excess}
C {lab_pin.sym} 8520 650 0 0 {name=l201 sig_type=std_logic lab=vss}
C {capa.sym} 8640 620 0 0 {name=Cwire_lower_sum value=2f m=1}
C {lab_pin.sym} 8640 590 0 0 {name=l202 sig_type=std_logic lab=lower_sum}
C {lab_pin.sym} 8640 650 0 0 {name=l203 sig_type=std_logic lab=vss}
C {capa.sym} 8760 620 0 0 {name=Cwire_lower_bias value=5f m=1}
C {lab_pin.sym} 8760 590 0 0 {name=l204 sig_type=std_logic lab=lower_bias}
C {lab_pin.sym} 8760 650 0 0 {name=l205 sig_type=std_logic lab=vss}
