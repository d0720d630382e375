v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================
 dcr_ota.sch    Five-transistor OTA with designed offset
==============================================} -600 -700 0 0 0.3 0.3 {}
C {iopin.sym} -560 -560 0 0 {name=p1 lab=inp}
C {iopin.sym} -560 -520 0 0 {name=p2 lab=inn}
C {iopin.sym} -560 -480 0 0 {name=p3 lab=out}
C {iopin.sym} -560 -440 0 0 {name=p4 lab=vdd}
C {iopin.sym} -560 -400 0 0 {name=p5 lab=vss}
T {Three output units against two diode units set the designed offset} -200 -640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -560 0 0 {name=MLA1
W=4
L=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -180 -590 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 -530 0 1 {name=l2 sig_type=std_logic lab=mirror}
C {lab_pin.sym} -220 -560 0 0 {name=l3 sig_type=std_logic lab=mirror}
C {lab_pin.sym} -180 -560 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {Diode unit, L 4 um for output resistance} -110 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -560 0 0 {name=MLA2
W=4
L=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 -590 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -530 0 1 {name=l6 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 680 -560 0 0 {name=l7 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 720 -560 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {Diode unit, L 4 um for output resistance} 790 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -400 0 0 {name=MLB1
W=4
L=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -180 -430 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 -370 0 1 {name=l10 sig_type=std_logic lab=out}
C {lab_pin.sym} -220 -400 0 0 {name=l11 sig_type=std_logic lab=mirror}
C {lab_pin.sym} -180 -400 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {Output unit, matched to the diode units} -110 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -400 0 0 {name=MLB2
W=4
L=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 -430 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -370 0 1 {name=l14 sig_type=std_logic lab=out}
C {lab_pin.sym} 680 -400 0 0 {name=l15 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 720 -400 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {Output unit, matched to the diode units} 790 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -400 0 0 {name=MLB3
W=4
L=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 -430 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -370 0 1 {name=l18 sig_type=std_logic lab=out}
C {lab_pin.sym} 1580 -400 0 0 {name=l19 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1620 -400 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {Output unit, matched to the diode units} 1690 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -200 0 0 {name=MA1
W=12
L=6
nf=1
mult=1
ad=3.48
pd=24.58
as=3.48
ps=24.58
nrd=0.0242 nrs=0.0242
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -180 -230 0 1 {name=l21 sig_type=std_logic lab=mirror}
C {lab_pin.sym} -180 -170 0 1 {name=l22 sig_type=std_logic lab=tail}
C {lab_pin.sym} -220 -200 0 0 {name=l23 sig_type=std_logic lab=inp}
C {lab_pin.sym} -180 -200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {Weak inversion at 0.2 to 0.3 uA a unit, L 6 um
for an OTA gain of 200 or more} -110 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -200 0 0 {name=MA2
W=12
L=6
nf=1
mult=1
ad=3.48
pd=24.58
as=3.48
ps=24.58
nrd=0.0242 nrs=0.0242
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 -230 0 1 {name=l25 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 720 -170 0 1 {name=l26 sig_type=std_logic lab=tail}
C {lab_pin.sym} 680 -200 0 0 {name=l27 sig_type=std_logic lab=inp}
C {lab_pin.sym} 720 -200 0 1 {name=l28 sig_type=std_logic lab=vss}
T {Weak inversion at 0.2 to 0.3 uA a unit, L 6 um
for an OTA gain of 200 or more} 790 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -40 0 0 {name=MB1
W=12
L=6
nf=1
mult=1
ad=3.48
pd=24.58
as=3.48
ps=24.58
nrd=0.0242 nrs=0.0242
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -180 -70 0 1 {name=l29 sig_type=std_logic lab=out}
C {lab_pin.sym} -180 -10 0 1 {name=l30 sig_type=std_logic lab=tail}
C {lab_pin.sym} -220 -40 0 0 {name=l31 sig_type=std_logic lab=inn}
C {lab_pin.sym} -180 -40 0 1 {name=l32 sig_type=std_logic lab=vss}
T {Matches MA1 and MA2, drawn as separate units} -110 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -40 0 0 {name=MB2
W=12
L=6
nf=1
mult=1
ad=3.48
pd=24.58
as=3.48
ps=24.58
nrd=0.0242 nrs=0.0242
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 -70 0 1 {name=l33 sig_type=std_logic lab=out}
C {lab_pin.sym} 720 -10 0 1 {name=l34 sig_type=std_logic lab=tail}
C {lab_pin.sym} 680 -40 0 0 {name=l35 sig_type=std_logic lab=inn}
C {lab_pin.sym} 720 -40 0 1 {name=l36 sig_type=std_logic lab=vss}
T {Matches MA1 and MA2, drawn as separate units} 790 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 140 0 0 {name=Mtail
W=8
L=4
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -180 110 0 1 {name=l37 sig_type=std_logic lab=tail}
C {lab_pin.sym} -180 170 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 140 0 0 {name=l39 sig_type=std_logic lab=bias}
C {lab_pin.sym} -180 140 0 1 {name=l40 sig_type=std_logic lab=vss}
T {About 1 uA, with 0.12 V of Vds - Vdsat left at
ss_cold} -110 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 140 0 0 {name=Mbias
W=16
L=4
nf=1
mult=1
ad=4.64
pd=32.58
as=4.64
ps=32.58
nrd=0.0181 nrs=0.0181
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 110 0 1 {name=l41 sig_type=std_logic lab=bias}
C {lab_pin.sym} 720 170 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 140 0 0 {name=l43 sig_type=std_logic lab=bias}
C {lab_pin.sym} 720 140 0 1 {name=l44 sig_type=std_logic lab=vss}
T {Twice Mtail, so the tail takes half the bias
current} 790 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1620 140 0 0 {name=Rbias
W=0.35
L=600
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1620 110 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 170 0 0 {name=l46 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1600 140 0 0 {name=l47 sig_type=std_logic lab=vss}
T {600 kohm from vdd sets 2 uA in Mbias at tt} 1660 130 0 0 0.2 0.2 {}
T {Estimated wire loads} 2200 -640 0 0 0.2 0.2 {}
C {capa.sym} 2240 -560 0 0 {name=Cwire_out value=2f m=1}
C {lab_pin.sym} 2240 -590 0 0 {name=l48 sig_type=std_logic lab=out}
C {lab_pin.sym} 2240 -530 0 0 {name=l49 sig_type=std_logic lab=vss}
C {capa.sym} 2360 -560 0 0 {name=Cwire_mirror value=2f m=1}
C {lab_pin.sym} 2360 -590 0 0 {name=l50 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 2360 -530 0 0 {name=l51 sig_type=std_logic lab=vss}
C {capa.sym} 2480 -560 0 0 {name=Cwire_tail value=2f m=1}
C {lab_pin.sym} 2480 -590 0 0 {name=l52 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2480 -530 0 0 {name=l53 sig_type=std_logic lab=vss}
C {capa.sym} 2600 -560 0 0 {name=Cwire_bias value=2f m=1}
C {lab_pin.sym} 2600 -590 0 0 {name=l54 sig_type=std_logic lab=bias}
C {lab_pin.sym} 2600 -530 0 0 {name=l55 sig_type=std_logic lab=vss}
