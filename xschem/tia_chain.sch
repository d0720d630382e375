v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==========================================
 tia_chain.sch    Five-stage inverter TIA core
==========================================} -600 -700 0 0 0.3 0.3 {}
C {iopin.sym} -560 -520 0 0 {name=p1 lab=i1}
C {iopin.sym} -560 -480 0 0 {name=p2 lab=i2}
C {iopin.sym} -560 -440 0 0 {name=p3 lab=i3}
C {iopin.sym} -560 -400 0 0 {name=p4 lab=i4}
C {iopin.sym} -560 -360 0 0 {name=p5 lab=i5}
C {iopin.sym} -560 -320 0 0 {name=p6 lab=o1}
C {iopin.sym} -560 -280 0 0 {name=p7 lab=o2}
C {iopin.sym} -560 -240 0 0 {name=p8 lab=o3}
C {iopin.sym} -560 -200 0 0 {name=p9 lab=o4}
C {iopin.sym} -560 -160 0 0 {name=p10 lab=o5}
C {iopin.sym} -560 -120 0 0 {name=p11 lab=f1}
C {iopin.sym} -560 -80 0 0 {name=p12 lab=f2}
C {iopin.sym} -560 -40 0 0 {name=p13 lab=f3}
C {iopin.sym} -560 0 0 0 {name=p14 lab=f4}
C {iopin.sym} -560 40 0 0 {name=p15 lab=f5}
C {iopin.sym} -560 80 0 0 {name=p16 lab=nw}
C {iopin.sym} -560 120 0 0 {name=p17 lab=vdd}
C {iopin.sym} -560 160 0 0 {name=p18 lab=vss}
C {tia_input.sym} -200 0 0 0 {name=x1}
C {lab_pin.sym} -280 30 0 0 {name=l26 sig_type=std_logic lab=nw}
C {lab_pin.sym} -280 0 0 0 {name=l1 sig_type=std_logic lab=i1}
C {lab_pin.sym} -120 0 0 1 {name=l2 sig_type=std_logic lab=o1}
C {lab_pin.sym} -120 -30 0 1 {name=l3 sig_type=std_logic lab=f1}
C {lab_pin.sym} -200 -70 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -200 70 0 1 {name=l5 sig_type=std_logic lab=vss}
T {stage 1: Rf1 carries the transimpedance} -260 100 0 0 0.2 0.2 {}
C {tia_gain.sym} 100 0 0 0 {name=x2}
C {lab_pin.sym} 20 30 0 0 {name=l27 sig_type=std_logic lab=nw}
C {lab_pin.sym} 20 0 0 0 {name=l6 sig_type=std_logic lab=i2}
C {lab_pin.sym} 180 0 0 1 {name=l7 sig_type=std_logic lab=o2}
C {lab_pin.sym} 180 -30 0 1 {name=l8 sig_type=std_logic lab=f2}
C {lab_pin.sym} 100 -70 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 70 0 1 {name=l10 sig_type=std_logic lab=vss}
T {stage 2: gain set by the width ratio of input and load} 40 100 0 0 0.2 0.2 {}
C {tia_gain.sym} 400 0 0 0 {name=x3}
C {lab_pin.sym} 320 30 0 0 {name=l28 sig_type=std_logic lab=nw}
C {lab_pin.sym} 320 0 0 0 {name=l11 sig_type=std_logic lab=i3}
C {lab_pin.sym} 480 0 0 1 {name=l12 sig_type=std_logic lab=o3}
C {lab_pin.sym} 480 -30 0 1 {name=l13 sig_type=std_logic lab=f3}
C {lab_pin.sym} 400 -70 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 70 0 1 {name=l15 sig_type=std_logic lab=vss}
T {stage 3: gain set by the width ratio of input and load} 340 100 0 0 0.2 0.2 {}
C {tia_gain.sym} 700 0 0 0 {name=x4}
C {lab_pin.sym} 620 30 0 0 {name=l29 sig_type=std_logic lab=nw}
C {lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=i4}
C {lab_pin.sym} 780 0 0 1 {name=l17 sig_type=std_logic lab=o4}
C {lab_pin.sym} 780 -30 0 1 {name=l18 sig_type=std_logic lab=f4}
C {lab_pin.sym} 700 -70 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 70 0 1 {name=l20 sig_type=std_logic lab=vss}
T {stage 4: gain set by the width ratio of input and load} 640 100 0 0 0.2 0.2 {}
C {tia_output.sym} 1000 0 0 0 {name=x5}
C {lab_pin.sym} 920 30 0 0 {name=l30 sig_type=std_logic lab=nw}
C {lab_pin.sym} 920 0 0 0 {name=l21 sig_type=std_logic lab=i5}
C {lab_pin.sym} 1080 0 0 1 {name=l22 sig_type=std_logic lab=o5}
C {lab_pin.sym} 1080 -30 0 1 {name=l23 sig_type=std_logic lab=f5}
C {lab_pin.sym} 1000 -70 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 70 0 1 {name=l25 sig_type=std_logic lab=vss}
T {stage 5: wide load drives the output half-section} 940 100 0 0 0.2 0.2 {}
T {The stage outputs o1 to o4 reach the next input through the coils in kokpeak_rx, and each f_k is tied to o_k there.} -240 200 0 0 0.2 0.2 {}
T {Every chain pfet has its n-well on nw, which well_bias pulls below vdd at the slow corners.} -240 260 0 0 0.2 0.2 {}
T {The drawn core replaces estimated wire loads: the benches simulate its extraction.} -240 230 0 0 0.2 0.2 {}
