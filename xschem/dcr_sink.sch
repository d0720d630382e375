v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================
 dcr_sink.sch    Degenerated sink, hold capacitor and preset
==============================================} -600 -700 0 0 0.3 0.3 {}
C {iopin.sym} -560 -560 0 0 {name=p1 lab=drain}
C {iopin.sym} -560 -520 0 0 {name=p2 lab=gate}
C {iopin.sym} -560 -480 0 0 {name=p3 lab=vdd}
C {iopin.sym} -560 -440 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 -400 0 0 {name=Msink
W=4
L=0.15
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -180 -430 0 1 {name=l1 sig_type=std_logic lab=drain}
C {lab_pin.sym} -180 -370 0 1 {name=l2 sig_type=std_logic lab=source}
C {lab_pin.sym} -220 -400 0 0 {name=l3 sig_type=std_logic lab=gate}
C {lab_pin.sym} -180 -400 0 1 {name=l4 sig_type=std_logic lab=vss}
T {W 4 um keeps the gate at 0.70 V or more at
ff_hot and 1 uA, above the OTA floor} -110 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -180 -250 0 0 {name=Rdeg
W=1.41
L=9
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -180 -280 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 -220 0 0 {name=l6 sig_type=std_logic lab=source}
C {lab_pin.sym} -200 -250 0 0 {name=l7 sig_type=std_logic lab=vss}
T {2.35 kohm keeps 0.35 V of Vds - Vdsat at ss_cold
and 100 uA, while Gm changes by a factor of 1.6
to 1.8 over ambient} -140 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -400 0 0 {name=Chold model=cap_mim_m3_1 W=66 L=66 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -430 0 0 {name=l8 sig_type=std_logic lab=gate}
C {lab_pin.sym} 900 -370 0 0 {name=l9 sig_type=std_logic lab=vss}
T {8.7 pF puts the loop crossover at 100 kHz at
ff_cold and 100 uA} 940 -410 0 0 0.2 0.2 {}
T {Power-on preset from a copy of the sink, released when the delay node trips} -200 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} -180 0 0 0 {name=Rdelay
W=0.35
L=500
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -180 -30 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 30 0 0 {name=l11 sig_type=std_logic lab=delay}
C {lab_pin.sym} -200 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {500 kohm with Cdelay releases the preset 0.5 to
1.3 us after a 1 us ramp} -140 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=Cdelay model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l13 sig_type=std_logic lab=delay}
C {lab_pin.sym} 900 30 0 0 {name=l14 sig_type=std_logic lab=vss}
T {5 pF for the release delay} 940 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 160 0 0 {name=Mdelay_p
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -180 130 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 190 0 1 {name=l16 sig_type=std_logic lab=por}
C {lab_pin.sym} -220 160 0 0 {name=l17 sig_type=std_logic lab=delay}
C {lab_pin.sym} -180 160 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {Long and narrow to limit crowbar current on the
slow input} -110 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 300 0 0 {name=Mdelay_n
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -180 270 0 1 {name=l19 sig_type=std_logic lab=por}
C {lab_pin.sym} -180 330 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 300 0 0 {name=l21 sig_type=std_logic lab=delay}
C {lab_pin.sym} -180 300 0 1 {name=l22 sig_type=std_logic lab=vss}
T {Long and narrow to limit crowbar current on the
slow input} -110 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 160 0 0 {name=Mpor_p
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 130 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 190 0 1 {name=l24 sig_type=std_logic lab=por_b}
C {lab_pin.sym} 880 160 0 0 {name=l25 sig_type=std_logic lab=por}
C {lab_pin.sym} 920 160 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {Minimum size, so Mfeed turns off together with
Mrelease} 990 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=Mpor_n
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 270 0 1 {name=l27 sig_type=std_logic lab=por_b}
C {lab_pin.sym} 920 330 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 300 0 0 {name=l29 sig_type=std_logic lab=por}
C {lab_pin.sym} 920 300 0 1 {name=l30 sig_type=std_logic lab=vss}
T {Minimum size, so Mfeed turns off together with
Mrelease} 990 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 480 0 0 {name=Mfeed
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -180 450 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 510 0 1 {name=l32 sig_type=std_logic lab=feed}
C {lab_pin.sym} -220 480 0 0 {name=l33 sig_type=std_logic lab=por_b}
C {lab_pin.sym} -180 480 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {Minimum size switch, on only during power-up} -110 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -180 620 0 0 {name=Rfeed
W=0.35
L=57
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -180 590 0 0 {name=l35 sig_type=std_logic lab=feed}
C {lab_pin.sym} -180 650 0 0 {name=l36 sig_type=std_logic lab=gate}
C {lab_pin.sym} -200 620 0 0 {name=l37 sig_type=std_logic lab=vss}
T {57 kohm feeds 18 uA, the sink current at 1 uA
ambient, and charges Chold in 0.5 us} -140 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 480 0 0 {name=Mreplica
W=4
L=0.15
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 450 0 1 {name=l38 sig_type=std_logic lab=gate}
C {lab_pin.sym} 920 510 0 1 {name=l39 sig_type=std_logic lab=replica_source}
C {lab_pin.sym} 880 480 0 0 {name=l40 sig_type=std_logic lab=gate}
C {lab_pin.sym} 920 480 0 1 {name=l41 sig_type=std_logic lab=vss}
T {Copy of Msink, so the feed current sets the sink
gate directly} 990 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 920 620 0 0 {name=Rreplica
W=1.41
L=9
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 920 590 0 0 {name=l42 sig_type=std_logic lab=replica_source}
C {lab_pin.sym} 920 650 0 0 {name=l43 sig_type=std_logic lab=replica_foot}
C {lab_pin.sym} 900 620 0 0 {name=l44 sig_type=std_logic lab=vss}
T {Copy of Rdeg} 960 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 780 0 0 {name=Mrelease
W=2
L=0.15
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 750 0 1 {name=l45 sig_type=std_logic lab=replica_foot}
C {lab_pin.sym} 920 810 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 780 0 0 {name=l47 sig_type=std_logic lab=por}
C {lab_pin.sym} 920 780 0 1 {name=l48 sig_type=std_logic lab=vss}
T {W 2 um keeps its on-resistance small beside
Rreplica and opens with Mfeed, so the release
kick stays within 6 mV} 990 760 0 0 0.2 0.2 {}
T {Estimated wire loads} 1900 -480 0 0 0.2 0.2 {}
C {capa.sym} 1940 -400 0 0 {name=Cwire_gate value=2f m=1}
C {lab_pin.sym} 1940 -430 0 0 {name=l49 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1940 -370 0 0 {name=l50 sig_type=std_logic lab=vss}
C {capa.sym} 2060 -400 0 0 {name=Cwire_source value=2f m=1}
C {lab_pin.sym} 2060 -430 0 0 {name=l51 sig_type=std_logic lab=source}
C {lab_pin.sym} 2060 -370 0 0 {name=l52 sig_type=std_logic lab=vss}
C {capa.sym} 2180 -400 0 0 {name=Cwire_delay value=2f m=1}
C {lab_pin.sym} 2180 -430 0 0 {name=l53 sig_type=std_logic lab=delay}
C {lab_pin.sym} 2180 -370 0 0 {name=l54 sig_type=std_logic lab=vss}
C {capa.sym} 2300 -400 0 0 {name=Cwire_por value=2f m=1}
C {lab_pin.sym} 2300 -430 0 0 {name=l55 sig_type=std_logic lab=por}
C {lab_pin.sym} 2300 -370 0 0 {name=l56 sig_type=std_logic lab=vss}
C {capa.sym} 2420 -400 0 0 {name=Cwire_por_b value=2f m=1}
C {lab_pin.sym} 2420 -430 0 0 {name=l57 sig_type=std_logic lab=por_b}
C {lab_pin.sym} 2420 -370 0 0 {name=l58 sig_type=std_logic lab=vss}
