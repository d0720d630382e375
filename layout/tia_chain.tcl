# ============================================================================
#  tia_chain.tcl    Drawn five-stage inverter TIA core
# ============================================================================
# The kit's generator contacts odd fingers on one side and even fingers on
# the other. A five-finger group is therefore drawn as input, load, input,
# load, input, and its two gate bars part the inverter from its
# diode-connected load.

set out build/layout
file mkdir $out
cellname rename (UNNAMED) tia_chain
snap internal
drc off

# ----------------------------------------------------------------------------
#  Drawing helpers (microns, drawn on the 5 nm grid)
# ----------------------------------------------------------------------------
proc grid {value} { return [expr {int(round($value * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1,$x2)}]] [grid [expr {min($y1,$y2)}]] \
        [grid [expr {max($x1,$x2)}]] [grid [expr {max($y1,$y2)}]]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2 number} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $number
}

# Kit device centred at (x, y): flip turns it upside down, turn lays it on its side
proc device {kind name x y params {orient ""}} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$kind $name {*}$params
    select cell $name
    if {$orient eq "flip"} { upsidedown }
    if {$orient eq "turn"} { clockwise 90 }
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {[grid $x] - ($x2 - $x1) / 2}] [expr {[grid $y] - ($y2 - $y1) / 2}]
    select clear
}

proc via1_at {x1 y1 x2 y2} { rect via1 $x1 $y1 $x2 $y2 }
proc via2_at {x1 y1 x2 y2} { rect via2 $x1 $y1 $x2 $y2 }

# ----------------------------------------------------------------------------
#  Geometry
# ----------------------------------------------------------------------------
set pitch  0.48             ;# finger pitch of the generator at l = 0.15
set edge   0.145            ;# diffusion edge to the first contact centre
set group  [expr {5 * $pitch}]

# Rows, from the bottom. The resistor band keeps its implant 0.525 um from
# n+ diffusion and 0.4 um from unrelated poly.
set yptap  -6.52
set yres   -5.57            ;# feedback resistors of stages 2 to 5
set yn     -3.25            ;# centre of a five-finger nfet group
set ntop   [expr {$yn + 1.345}]
set yp1    [expr {$ntop + 1.45}]    ;# lower pfet row, upside down
set yp2    [expr {$yp1 + 2.6}]      ;# upper pfet row
set yntap  [expr {$yp2 + 1.65}]

# pfet gate pads from the row centre
set ppad1  0.805            ;# metal1
set ppoly  {0.755 1.085}
set pli    {0.835 1.005}

# Gate bars
set mid     [list [expr {$ntop + 0.14}] [expr {$yp1 - $ppad1}]]   ;# nfet load gates, lower pfet load gates
set pin_bar [list [expr {$yp1 + $ppad1}] [expr {$yp2 - $ppad1}]]  ;# both pfet rows' inputs
set top     [list [expr {$yp2 + $ppad1}] [expr {$yp2 + 1.05}]]    ;# upper pfet loads

# Metal2 in the pfet rows: sources on the input side, stage-1 drains on the other
set source(p1) [list [expr {$yp1 + 0.13}] [expr {$yp1 + 0.55}]]
set drain(p1)  [list [expr {$yp1 - 0.55}] [expr {$yp1 - 0.13}]]
set source(p2) [list [expr {$yp2 - 0.55}] [expr {$yp2 - 0.13}]]
set drain(p2)  [list [expr {$yp2 + 0.13}] [expr {$yp2 + 0.55}]]

set strap  0.4              ;# input and output straps
set inset  0.7              ;# column edge to the first pfet diffusion
set gap    1.0              ;# one stage's output to the next stage's input
set ncx    4.56             ;# column edge to a turned nfet's centre

proc contact_x {xs j} { return [expr {$xs + $::edge + $::pitch * $j}] }
proc finger_x  {xs f} { return [expr {$xs + $::edge + $::pitch * ($f - 0.5)}] }

# ----------------------------------------------------------------------------
#  nfets, on their side
# ----------------------------------------------------------------------------
# Turned clockwise: odd fingers' pads on the left, even on the right,
# finger 1 on top. The 8 um stripes keep their full metal1 for the current.
proc ncontact_y {y nf j} { return [expr {$y + $nf * $::pitch / 2.0 - $::pitch * $j}] }

proc nfet {name x y nf} {
    device nfet_01v8 $name $x $y [list w 8 l 0.15 nf $nf guard 0] turn
}

# Sources (even stripes) to a metal2 bus over the left half, metal3 above
proc nsource {x y nf} {
    set y1 [expr {[ncontact_y $y $nf [expr {$nf - $nf % 2}]] - 0.13}]
    set y2 [expr {[ncontact_y $y $nf 0] + 0.13}]
    rect metal2 [expr {$x - 3.0}] $y1 [expr {$x - 1.0}] $y2
    for {set j 0} {$j <= $nf} {incr j 2} {
        set yc [ncontact_y $y $nf $j]
        via1_at [expr {$x - 2.97}] [expr {$yc - 0.13}] [expr {$x - 1.03}] [expr {$yc + 0.13}]
        if {$j + 1 < $nf} {
            set yd [ncontact_y $y $nf [expr {$j + 1}]]
            via2_at [expr {$x - 2.93}] [expr {$yd - 0.14}] [expr {$x - 1.07}] [expr {$yd + 0.14}]
        }
    }
}

# Five-finger group: drains reach the load's gate bar, which rises to the middle bar
proc ngroup {name x y} {
    nfet $name $x $y 5
    nsource $x $y 5
    for {set j 1} {$j <= 5} {incr j 2} {
        set yc [ncontact_y $y 5 $j]
        rect metal1 [expr {$x + 3.9}] [expr {$yc - 0.115}] [expr {$x + 4.2}] [expr {$yc + 0.115}]
    }
    rect metal1 [expr {$x + 4.16}] [expr {[ncontact_y $y 5 5] - 0.115}] [expr {$x + 4.45}] [lindex $::mid 1]
}

# ----------------------------------------------------------------------------
#  pfet rows
# ----------------------------------------------------------------------------
# The 1.2 um stripes are local interconnect alone, because metal1 along them
# put about 6 fF more from each stage output to vdd in Magic's extraction.
proc pfet_options {} { return {guard 0 viasrc 0 viadrn 0} }

# Vias from every other stripe to a metal2 bus, with metal3 above
proc pbus {xs first last bus plane} {
    lassign $bus y1 y2
    rect metal2 [expr {[contact_x $xs $first] - 0.13}] $y1 [expr {[contact_x $xs $last] + 0.13}] $y2
    for {set j $first} {$j <= $last} {incr j 2} {
        set x [contact_x $xs $j]
        via1_at [expr {$x - 0.13}] [expr {$y1 + 0.03}] [expr {$x + 0.13}] [expr {$y2 - 0.03}]
        rect viali [expr {$x - 0.085}] [expr {$y1 + 0.1}] [expr {$x + 0.085}] [expr {$y2 - 0.1}]
        if {$plane && $j < $last} {
            via2_at [expr {$x + $::pitch - 0.14}] [expr {$y1 + 0.07}] [expr {$x + $::pitch + 0.14}] [expr {$y2 - 0.07}]
        }
    }
}

# Poly and local interconnect between the touching end pads of two groups
proc join_pads {x y side} {
    set s [expr {$side eq "low" ? -1 : 1}]
    rect poly   [expr {$x - 0.1}] [expr {$y + $s * [lindex $::ppoly 0]}] [expr {$x + 0.1}] [expr {$y + $s * [lindex $::ppoly 1]}]
    rect locali [expr {$x - 0.1}] [expr {$y + $s * [lindex $::pli 0]}]   [expr {$x + 0.1}] [expr {$y + $s * [lindex $::pli 1]}]
}

# Five-finger groups sharing their end stripes; drains reach the load's gate bar
proc pgroups {name xs y groups flip bus} {
    set orient [expr {$flip ? "flip" : ""}]
    for {set g 0} {$g < $groups} {incr g} {
        set x [expr {$xs + $::edge + 1.2 + $::group * $g}]
        device pfet_01v8 ${name}_$g $x $y [list w 1.2 l 0.15 nf 5 {*}[pfet_options]] $orient
        if {$g > 0} {
            join_pads [expr {$x - $::group / 2.0}] $y [expr {$flip ? "high" : "low"}]
        }
    }
    set load [expr {$flip ? -1 : 1}]
    for {set j 1} {$j <= 5 * $groups} {incr j 2} {
        set x [contact_x $xs $j]
        rect viali  [expr {$x - 0.085}] [expr {$y + $load * 0.3}]  [expr {$x + 0.085}] [expr {$y + $load * 0.47}]
        rect metal1 [expr {$x - 0.115}] [expr {$y + $load * 0.24}] [expr {$x + 0.115}] [expr {$y + $load * $::ppad1}]
    }
    pbus $xs 0 [expr {5 * $groups - (5 * $groups) % 2}] $bus 1
}

# Stage 1: one device, sources and drains both on metal2
proc prow {name xs y fingers flip sbus dbus} {
    set orient [expr {$flip ? "flip" : ""}]
    device pfet_01v8 $name [expr {$xs + (0.29 + $::pitch * $fingers) / 2.0}] $y \
        [list w 1.2 l 0.15 nf $fingers {*}[pfet_options]] $orient
    pbus $xs 0 $fingers $sbus 1
    pbus $xs 1 [expr {$fingers - 1}] $dbus 0
}

# ----------------------------------------------------------------------------
#  Stage 1: input inverter
# ----------------------------------------------------------------------------
set pfingers 30
set x0   0.0
set xs   [expr {$x0 + $inset}]
set xout [expr {$xs + 0.29 + $pitch * $pfingers + 0.3}]

prow m1_p1 $xs $yp1 $pfingers 1 $source(p1) $drain(p1)
prow m1_p2 $xs $yp2 $pfingers 0 $source(p2) $drain(p2)

# nfets against the output strap, which keeps o1 short; i1 carries the
# photodiode and takes the longer bar
set xn [expr {$xout - 4.75}]
set yn1 [expr {$ntop - 1.585}]
nfet m1_n $xn $yn1 6
nsource $xn $yn1 6
rect metal1 [expr {$xn - 4.45}] [expr {[ncontact_y $yn1 6 5] - 0.115}] [expr {$xn - 4.16}] [lindex $mid 1]
rect metal1 [expr {$xn + 4.16}] [expr {[ncontact_y $yn1 6 6] - 0.115}] [expr {$xn + 4.45}] [lindex $mid 1]

# Drains to the output strap
rect metal2 [expr {$xn + 1.0}] [expr {[ncontact_y $yn1 6 5] - 0.13}] [expr {$xn + 3.0}] [expr {[ncontact_y $yn1 6 1] + 0.13}]
for {set j 1} {$j < 6} {incr j 2} {
    set yc [ncontact_y $yn1 6 $j]
    via1_at [expr {$xn + 1.03}] [expr {$yc - 0.13}] [expr {$xn + 2.97}] [expr {$yc + 0.13}]
}
rect metal2 [expr {$xn + 3.0}] [expr {$yn1 - 0.2}] [expr {$xout + $strap}] [expr {$yn1 + 0.2}]
via1_at [expr {$xout + 0.07}] [expr {$yn1 - 0.17}] [expr {$xout + 0.33}] [expr {$yn1 + 0.17}]
foreach row {p1 p2} {
    lassign $drain($row) y1 y2
    rect metal2 [contact_x $xs 1] $y1 [expr {$xout + $strap}] $y2
    via1_at [expr {$xout + 0.07}] [expr {$y1 + 0.03}] [expr {$xout + 0.33}] [expr {$y2 - 0.03}]
}
pin o1 metal1 $xout [expr {$yn1 - 0.2}] [expr {$xout + $strap}] [lindex $drain(p2) 1] 6

# Every gate bar is the input
set plast [expr {[finger_x $xs $pfingers] + 0.145}]
foreach bar [list $mid $pin_bar $top] {
    rect metal1 $x0 [lindex $bar 0] $plast [lindex $bar 1]
}
rect metal1 $plast [lindex $mid 0] [expr {$xn + 4.45}] [lindex $mid 1]
pin i1 metal1 $x0 [lindex $mid 0] [expr {$x0 + $strap}] [lindex $top 1] 1

# ----------------------------------------------------------------------------
#  Rf1 and its dummies, left of stage 1 and clear of the n-well
# ----------------------------------------------------------------------------
# Dummies tied to vss at both ends; Rf1 reaches i1 in metal2 over the right one
set rlow   [expr {$yptap + 0.25 + 0.5}]
set yrf1   [expr {$rlow + 4.03}]
set rd2    -1.805
set rf1    [expr {$rd2 - 1.41 - 0.6}]
set rd1    [expr {$rf1 - 1.41 - 0.6}]
foreach {name x} [list rf1_dummy_l $rd1 rf1 $rf1 rf1_dummy_r $rd2] {
    device res_high_po_1p41 $name $x $yrf1 {w 1.41 l 3.9 guard 0}
}
foreach x [list $rd1 $rd2] {
    rect metal1 [expr {$x - 0.15}] [expr {$yrf1 - 4.0}] [expr {$x + 0.15}] [expr {$yrf1 + 4.0}]
    rect metal1 [expr {$x - 0.3}] [expr {$yptap}] [expr {$x + 0.3}] [expr {$yrf1 - 3.9}]
}
set ylink [expr {$yrf1 + 3.0}]
via1_at [expr {$rf1 - 0.3}] [expr {$ylink - 0.13}] [expr {$rf1 + 0.3}] [expr {$ylink + 0.13}]
rect metal2 [expr {$rf1 - 0.33}] [expr {$ylink - 0.2}] [expr {$x0 + $strap}] [expr {$ylink + 0.2}]
via1_at [expr {$x0 + 0.07}] [expr {$ylink - 0.17}] [expr {$x0 + 0.33}] [expr {$ylink + 0.17}]
pin f1 metal1 [expr {$rf1 - 0.655}] [expr {$yrf1 - 4.0}] [expr {$rf1 + 0.655}] [expr {$yrf1 - 1.895}] 11
set xbegin [expr {$rd1 - 0.705 - 0.3}]

# ----------------------------------------------------------------------------
#  Limiter across Rf1, under stage 1's input bar
# ----------------------------------------------------------------------------
# Two 2 um fingers: the middle stripe and both gate pads are i1, and the
# outer stripes reach f1 in metal2 under the right dummy.
set xl  2.0
set yl  -3.6
set lx  [expr {$xl - 0.625}]
set ly  [expr {$yl - 1.44}]
set yfb -4.2
device nfet_01v8 lim_n $xl $yl {w 2 l 0.15 nf 2 guard 0}
rect metal1 [expr {$lx + 0.51}] [expr {$ly + 0.05}] [expr {$lx + 0.74}] [expr {$ly + 0.44}]
rect metal1 [expr {$lx + 0.51}] [expr {$ly + 2.44}] [expr {$lx + 0.74}] [expr {$ly + 2.83}]
rect metal1 [expr {$lx + 0.72}] [expr {$ly + 2.6}]  [expr {$lx + 1.01}] [expr {[lindex $mid 0] + 0.2}]

rect metal2 [expr {$rf1 - 0.33}] [expr {$yfb - 0.2}] [expr {$lx + 1.25}] [expr {$yfb + 0.2}]
foreach stripe {0.145 1.105} {
    set x [expr {$lx + $stripe}]
    via1_at [expr {$x - 0.13}] [expr {$yfb - 0.16}] [expr {$x + 0.13}] [expr {$yfb + 0.16}]
}
via1_at [expr {$rf1 - 0.3}] [expr {$yfb - 0.13}] [expr {$rf1 + 0.3}] [expr {$yfb + 0.13}]

# ----------------------------------------------------------------------------
#  Stages 2 to 5: inverter and diode-connected load, interdigitated
# ----------------------------------------------------------------------------
set x0 [expr {$xout + $strap + $gap}]
foreach stage {2 3 4 5} {
    set ngroups [expr {$stage == 5 ? 2 : 1}]
    set pgroups [expr {$stage == 5 ? 10 : 5}]
    set xs   [expr {$x0 + $inset}]
    set xout [expr {$xs + 0.29 + $group * $pgroups + 0.3}]

    # nfets, a second group in stage 5 fed from a bar along the bottom
    set xn [expr {$x0 + $ncx}]
    ngroup s${stage}_n0 $xn $yn
    if {$ngroups == 2} {
        set xn2 [expr {$xn + 9.2}]
        ngroup s${stage}_n1 $xn2 $yn
        set ybar [expr {$yn - 1.475}]
        rect metal1 $x0 [expr {$ybar - 0.3}] [expr {$xn2 - 4.16}] $ybar
        rect metal1 [expr {$xn2 - 4.45}] [expr {$ybar - 0.3}] [expr {$xn2 - 4.16}] [expr {[ncontact_y $yn 5 1] + 0.385}]
    }
    pgroups s${stage}_p1 $xs $yp1 $pgroups 1 $source(p1)
    pgroups s${stage}_p2 $xs $yp2 $pgroups 0 $source(p2)

    # Rf from the input strap to f
    device res_high_po_0p35 s${stage}_rf [expr {$x0 + 7.05}] $yres {w 0.35 l 10 guard 0} turn
    pin f$stage metal1 [expr {$x0 + 12.0}] [expr {$yres - 0.125}] [expr {$x0 + 14.1}] [expr {$yres + 0.125}] \
        [expr {10 + $stage}]

    # Input
    set plast [expr {[finger_x $xs [expr {5 * $pgroups}]] + 0.145}]
    rect metal1 $x0 [lindex $pin_bar 0] $plast [lindex $pin_bar 1]
    pin i$stage metal1 $x0 [expr {$yres - 0.125}] [expr {$x0 + $strap}] [lindex $pin_bar 1] $stage

    # Output
    set first [expr {[contact_x $xs 1] - 0.115}]
    rect metal1 $first [lindex $mid 0] [expr {$xout + $strap}] [lindex $mid 1]
    rect metal1 $first [lindex $top 0] [expr {$xout + $strap}] [lindex $top 1]
    pin o$stage metal1 $xout [lindex $mid 0] [expr {$xout + $strap}] [lindex $top 1] [expr {5 + $stage}]

    set x0 [expr {$xout + $strap + $gap}]
}
set xend [expr {$x0 - $gap}]

# ----------------------------------------------------------------------------
#  Taps, n-well and supplies
# ----------------------------------------------------------------------------
# Substrate ties on vss along the bottom
rect psubdiff     [expr {$xbegin}]       [expr {$yptap - 0.25}]  [expr {$xend + 0.3}] [expr {$yptap + 0.25}]
rect psubdiffcont [expr {$xbegin + 0.2}] [expr {$yptap - 0.085}] [expr {$xend + 0.1}] [expr {$yptap + 0.085}]
rect locali       [expr {$xbegin + 0.1}] [expr {$yptap - 0.12}]  [expr {$xend + 0.2}] [expr {$yptap + 0.12}]
rect viali        [expr {$xbegin + 0.2}] [expr {$yptap - 0.085}] [expr {$xend + 0.1}] [expr {$yptap + 0.085}]
rect metal1       [expr {$xbegin}]       [expr {$yptap - 0.2}]   [expr {$xend + 0.3}] [expr {$yptap + 0.2}]
for {set x [expr {$xbegin + 1.0}]} {$x < $xend} {set x [expr {$x + 4.0}]} {
    via1_at [expr {$x - 0.13}] [expr {$yptap - 0.13}] [expr {$x + 0.13}] [expr {$yptap + 0.13}]
    rect metal2 [expr {$x - 0.3}] [expr {$yptap - 0.18}] [expr {$x + 0.3}] [expr {$yptap + 0.18}]
    via2_at [expr {$x - 0.14}] [expr {$yptap - 0.14}] [expr {$x + 0.14}] [expr {$yptap + 0.14}]
}

# The chain's n-well, tied to nw by its own taps and never to vdd
rect nwell        -0.5 [expr {$ntop + 0.35}] [expr {$xend + 0.5}] [expr {$yntap + 0.6}]
rect nsubdiff     -0.3 [expr {$yntap - 0.25}]  [expr {$xend + 0.3}] [expr {$yntap + 0.25}]
rect nsubdiffcont -0.1 [expr {$yntap - 0.085}] [expr {$xend + 0.1}] [expr {$yntap + 0.085}]
rect locali       -0.2 [expr {$yntap - 0.12}]  [expr {$xend + 0.2}] [expr {$yntap + 0.12}]
rect viali        -0.1 [expr {$yntap - 0.085}] [expr {$xend + 0.1}] [expr {$yntap + 0.085}]
pin nw metal1     -0.3 [expr {$yntap - 0.16}]  [expr {$xend + 0.3}] [expr {$yntap + 0.16}] 16

# Supply planes
pin vss metal3 [expr {$xbegin}] [expr {$yptap - 0.4}] [expr {$xend + 0.5}] [expr {$ntop + 0.3}] 18
pin vdd metal3 -0.5 [expr {$yp1 - 0.65}] [expr {$xend + 0.5}] [expr {$yp2 + 0.65}] 17

# ----------------------------------------------------------------------------
#  Output
# ----------------------------------------------------------------------------
select top cell
gds write $out/tia_chain.gds
quit -noprompt
