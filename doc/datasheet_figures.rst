.. datasheet_figures.rst    written by scripts/datasheet_figures.py from CI run of commit 5896b1d, do not edit

The delay of the return channel for returns of 20 uA to 2 mA is given in ps in the table
below, from the crosstalk bench in the CI run of commit 5896b1d. Each delay runs from
the 50 % point of the return's leading edge to the output's fall through half its own
peak excursion.

===================  =====  =======  ======  =======  ======
Return               tt     ss_cold  ss_hot  ff_cold  ff_hot
===================  =====  =======  ======  =======  ======
20 uA                269.5  327.3    310.5   255.7    249.7
50 uA                270.9  333.0    313.9   255.6    249.6
100 uA               271.8  328.5    314.4   253.4    249.3
200 uA               264.5  310.8    298.5   246.2    247.2
500 uA               243.2  272.6    260.5   238.9    233.7
1 mA                 222.1  243.5    234.6   223.5    217.6
2 mA                 203.7  221.4    215.3   204.1    201.0
Walk, 20 uA to 2 mA  68.1   111.6    99.1    51.6     48.7
===================  =====  =======  ======  =======  ======

The differences between the two channels over the 30 fixed-seed mismatch samples at tt
of the channels bench in the CI run of commit 5896b1d are listed below.

=================================================  =====  =====  =====  ====
Quantity                                           Mean   Sigma  Worst  Unit
=================================================  =====  =====  =====  ====
Transimpedance at 100 MHz, return less start       0.119  0.416  1.221  dB
Delay, return less start                           0.28   1.60   -3.18  ps
Change of the delay difference from -20 C to 85 C  -0.03  1.61   2.76   ps
=================================================  =====  =====  =====  ====

The output level at 1 uA of ambient is given below at every corner and over the mismatch
run, from the dcop bench in the CI run of commit 5896b1d.

=======================  =========================
Corner                   Output at 1 uA (mV)
=======================  =========================
tt                       850.0
ss_cold                  872.0
ss_hot                   864.0
ff_cold                  781.0
ff_hot                   821.0
tt, 30 mismatch samples  837.0 to 863.5, sigma 6.4
=======================  =========================

The forward bias of the chain's sources into their well and the substrate current are
given below at every corner, from the ac, well_loop and startup benches in the CI run of
commit 5896b1d. A negative forward bias is a reverse bias.

========================================================================  =====  =======  ======  =======  ======
Quantity                                                                  tt     ss_cold  ss_hot  ff_cold  ff_hot
========================================================================  =====  =======  ======  =======  ======
Chain source to well forward bias, vddc - nw (mV)                         -23.0  629.1    190.4   -195.2   -220.9
Well below vdd (mV)                                                       0.1    633.2    196.7   0.1      0.1
Substrate current at the operating point, 19 times the well current (uA)  0.01   4.71     0.13    0.01     0.01
Largest substrate current of the kit's PNP in the supply ramp (uA)        0.86   0.94     0.81    0.89     0.71
========================================================================  =====  =======  ======  =======  ======

