# requal_div2_2 layout: divide-by-2 from two CML latches with a shared
# limiting clock stage and clock followers. Latch 1 is drawn left of the
# middle and latch 2 is its mirror image on the right. Each latch has its
# hold pair over its clock pair and its two data transistors stacked at the
# middle, so that every output reaches the other latch's data bases across
# a short channel. The limiting stage and the followers sit at the two
# ends, over the VBN decoupling.

source [file join [file dirname [file normalize [info script]]] .. .. tech template.tcl]
namespace import requal::*

devices {
    npn13G2_1x1 npn13G2_2x1 lvn_w128_l0p5_ng32 lvn_w32_l0p5_ng8 lvn_w60_l0p5_ng15
    lvn_w28p4_l4p5_ng4
    rppd_w3_l1p6 rppd_w3_l3p2 rppd_w1_l5 rppd_w1p5_l3p2 rppd_w4p5_l1 rppd_w0p5_l3p5
}

set sites 212
set width [begin requal_div2_2 $sites]
rails
ties

# placement grid: columns of latch 1 from its outer edge, clock pair centre
set middle [expr {$width / 2.0}]
set pitch 8.95
set o0 [expr {$middle - 23.3}]
set o1 [expr {$o0 + $pitch}]
set o2 [expr {$o1 + $pitch}]
set c2 [expr {$o0 + 5.4}]
set lower_y 11.35
set upper_y 18.0

# a rectangle and its mirror image
proc both {layer x1 y1 x2 y2} {
    global width
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {$width - $x2}] $y1 [expr {$width - $x1}] $y2
}

proc both_via1 {x y} {
    global width
    via1 $x $y
    via1 [expr {$width - $x}] $y
}

proc mirror {x} {
    global width
    return [expr {$width - $x}]
}

# a device and its mirror image; the mirrored one is moved, not flipped
proc place_both {device left right x y device_width} {
    global width
    place $device $left $x $y
    place $device $right [expr {$width - $x - $device_width}] $y
}

# row of Via1 cuts at pitch 0.48 um from x1
proc via_row {x1 count y} {
    for {set k 0} {$k < $count} {incr k} {
        both_via1 [expr {$x1 + 0.48 * $k}] $y
    }
}

proc track {x1 x2 y} {
    rect metal2 [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.15}]
}

proc column {layer x y1 y2} {
    rect $layer [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.15}]
}

# NMOS row: the limiting tail and the sink of QF2 under the left
# decoupling, a tail under each latch, the sink of QF1. Even strips are
# sources to VEE, odd strips drains joined by a plate.
proc nmos_row {name device x fingers} {
    place $device $name $x 1.6
    for {set k 0} {$k <= $fingers} {incr k} {
        set strip [expr {$x + 0.15 + 0.88 * $k}]
        if {$k % 2 == 0} {
            vwire metal1 $strip 1.0 5.6 0.3
        } else {
            vwire metal1 $strip 1.6 5.8 0.3
        }
    }
    set first [expr {$x + 0.15 + 0.88 - 0.15}]
    set last [expr {$x + 0.15 + 0.88 * ($fingers - 1 + $fingers % 2) + 0.15}]
    rect metal1 $first 5.8 $last 6.6
}

set limit_tail_x 1.8
set sink_x [expr {$limit_tail_x + 13.5 + 0.62}]
set tail_x [expr {$sink_x + 7.34 + 0.62}]
set tail2_x [expr {$tail_x + 28.46 + 0.62}]
set sink1_x [expr {$tail2_x + 28.46 + 0.62}]
nmos_row TL lvn_w60_l0p5_ng15 $limit_tail_x 15
nmos_row F2 lvn_w32_l0p5_ng8 $sink_x 8
nmos_row T1 lvn_w128_l0p5_ng32 $tail_x 32
nmos_row T2 lvn_w128_l0p5_ng32 $tail2_x 32
nmos_row F1 lvn_w32_l0p5_ng8 $sink1_x 8

# gates to VBN: one poly bar under the whole row, contacts at both ends
set gate_left [expr {$limit_tail_x - 0.42}]
set gate_right [expr {$sink1_x + 7.34 + 0.42}]
rect poly [expr {$gate_left - 0.28}] 1.0 [expr {$gate_right + 0.28}] 1.5
rect poly [expr {$gate_left - 0.28}] 1.0 [expr {$gate_left + 0.32}] 2.28
rect poly [expr {$gate_right - 0.32}] 1.0 [expr {$gate_right + 0.28}] 2.28
foreach x [list $gate_left $gate_right] {
    polycont $x 2.0
    rect metal1 [expr {$x - 0.19}] 1.82 [expr {$x + 0.19}] 3.19
    via1 $x 2.45
    rect metal2 [expr {$x - 0.19}] 2.26 [expr {$x + 0.19}] 3.19
    via2 $x 3.0
}

# tail resistors and keep-alive resistors, mirrored
place_both rppd_w4p5_l1 RT1 RT2 [expr {$c2 - 2.25}] 6.55 4.5
set ree_x [expr {$c2 + 3.53}]
place rppd_w0p5_l3p5 REE1 $ree_x 7.3 90
place rppd_w0p5_l3p5 REE2 [expr {$width - $ree_x - 3.5}] 7.3 90

# clock pairs under the hold pairs
place_both npn13G2_2x1 QC2A QC2B $o0 $lower_y 1.85
place_both npn13G2_2x1 QC1A QC1B $o1 $lower_y 1.85

# T: clock pair emitters down to the tail resistor on a 2 um Metal1 strap
both metal2 [expr {$c2 - 2.7}] 10.6 [expr {$c2 + 2.7}] 11.9
both metal1 [expr {$c2 - 1.0}] 7.55 [expr {$c2 + 1.0}] 11.9
both metal1 [expr {$c2 - 2.23}] 7.55 [expr {$c2 + 2.23}] 8.44
foreach y {10.95 11.5} {
    via_row [expr {$c2 - 0.72}] 4 $y
}

# hold pairs, and the data pairs one over the other at the middle
place npn13G2_2x1 QH2A $o0 $upper_y
place npn13G2_2x1 QH1A $o1 $upper_y
place npn13G2_2x1 QH1B [expr {$width - $o0 - 1.85}] $upper_y
place npn13G2_2x1 QH2B [expr {$width - $o1 - 1.85}] $upper_y
place_both npn13G2_2x1 QD1A QD1B $o2 $upper_y 1.85
place_both npn13G2_2x1 QD2A QD2B $o2 $lower_y 1.85

# EH: hold pair emitters to the collector of QC2
set eh_x [expr {$c2 + 3.25}]
set jumper_x [expr {$eh_x + 0.48}]
both metal2 [expr {$o0 - 0.9}] 14.15 [expr {$jumper_x + 0.27}] 15.15
both metal2 [expr {$o0 - 0.9}] 14.15 [expr {$o0 + 0.9}] 17.3
both metal2 [expr {$o1 - 0.9}] 14.15 [expr {$o1 + 0.9}] 17.3
both metal1 [expr {$o0 - 0.86}] 12.37 [expr {$o0 + 2.71}] 15.15
via_row [expr {$o0 - 0.51}] 7 14.65

# ED: data pair emitters joined down their column, then across to the
# collector of QC1
set ed_x [expr {$c2 + 7.31}]
both metal2 [expr {$o2 - 0.9}] 10.6 [expr {$o2 + 0.9}] 17.3
both metal2 [expr {$o1 - 0.9}] 12.7 [expr {$o2 + 0.9}] 13.7
both metal1 [expr {$o1 - 0.86}] 12.37 [expr {$o1 + 2.71}] 13.7
via_row [expr {$o1 - 0.51}] 7 13.2

# REE heads: ED straight up on Metal1, EH over a Metal3 jumper
both metal1 [expr {$ed_x - 0.15}] 6.8 [expr {$ed_x + 0.15}] 13.39
both_via1 $ed_x 13.2
both_via1 $eh_x 7.05
both metal2 [expr {$eh_x - 0.19}] 6.86 [expr {$jumper_x + 0.19}] 7.24
foreach x [list $jumper_x [mirror $jumper_x]] {
    via2 $x 7.05
    rect metal3 [expr {$x - 0.19}] 6.86 [expr {$x + 0.19}] 14.84
    via2 $x 14.65
}

# Loads over the collectors of QH2 and QD1. Latch 1: I_N on QH1A and QD1A,
# I on QH2A and QD2A. QH2A is the outer hold transistor of latch 1 but QH2B
# the inner one of latch 2, so that I's longer track makes up for Q's
# longer run down the middle.
place rppd_w3_l1p6 R2A [expr {$o0 - 0.575}] 22.35
place rppd_w3_l1p6 R2B [expr {$width - $o1 + 0.575 - 3.0}] 22.35
place_both rppd_w3_l1p6 R1A R1B [expr {$o2 - 0.575}] 22.35 3.0
rect metal1 [expr {$o0 - 0.555}] 19.02 [expr {$o0 + 2.405}] 22.2
rect metal1 [mirror [expr {$o1 + 2.405}]] 19.02 [mirror [expr {$o1 - 0.555}]] 22.2
both metal1 [expr {$o2 - 0.555}] 19.02 [expr {$o2 + 2.405}] 22.2

# Hold pair crossing, as in requal_dlat_2: the outer collector comes down
# to the inner base at 16.2 um, the inner collector to the outer base at
# 15.6 um.
both metal1 [expr {$o0 + 2.64}] 19.02 [expr {$o0 + 4.59}] 19.46
both_via1 [expr {$o0 + 4.4}] 19.24
both metal2 [expr {$o0 + 4.21}] 15.41 [expr {$o0 + 4.59}] 19.43
both_via1 [expr {$o0 + 4.4}] 16.2
both metal1 [expr {$o0 + 4.21}] 16.05 [expr {$o0 + 8.46}] 16.35
both metal1 [expr {$o0 + 8.16}] 15.45 [expr {$o0 + 8.46}] 16.98

both metal1 [expr {$o0 + 6.21}] 19.02 [expr {$o0 + 8.14}] 19.46
both_via1 [expr {$o0 + 6.4}] 19.24
both metal2 [expr {$o0 + 6.21}] 15.41 [expr {$o0 + 6.59}] 19.43
both_via1 [expr {$o0 + 6.4}] 15.6
both metal1 [expr {$o0 + 2.34}] 15.45 [expr {$o0 + 6.59}] 15.75
both metal1 [expr {$o0 + 2.34}] 15.45 [expr {$o0 + 2.64}] 16.98

# Output tracks: I at 19.9 um from QH2A and I_N at 21.6 um from QH1A and
# QD1A, Q and Q_N likewise. QH1A's collector rises at its inner end and
# QH1B's at the crossing.
set true_y 19.9
set comp_y 21.6
set riser_x [expr {$o1 + 2.4}]
set riser2_x [mirror [expr {$o0 + 4.4}]]
foreach x [list $riser_x $riser2_x] {
    rect metal1 [expr {$x - 0.19}] 19.02 [expr {$x + 0.19}] [expr {$comp_y + 0.19}]
    via1 $x $comp_y
}
both_via1 [expr {$o2 + 0.925}] $comp_y
set true_start [expr {$o0 + 2.2}]
set true2_start [mirror [expr {$o1 + 2.2}]]
via1 $true_start $true_y
via1 $true2_start $true_y

# Middle channel, four columns from the left: Q_N, I, Q, I_N. The data
# bases of each latch take the other latch's outputs, so the columns end
# in Metal1 stubs to the stacked data transistors on both sides. Q and Q_N
# cross I_N's column on Metal1.
set qn_x [expr {$middle - 1.95}]
set i_x [expr {$middle - 0.8}]
set q_x [expr {$middle + 0.8}]
set in_x [expr {$middle + 1.95}]
set cross_x [expr {$middle + 2.6}]
set left_edge [expr {$middle - 2.7}]
set right_edge [expr {$middle + 2.7}]
set base_top 16.86
set collector_low 12.6
set base_low 10.21

# I: collector of QD2A, base of QD1B
track $true_start $i_x $true_y
column metal2 $i_x $true_y $collector_low
via1 $i_x $collector_low
rect metal1 $left_edge 12.45 $i_x 12.75
via1 $i_x $base_top
rect metal1 $i_x 16.74 $right_edge 16.98

# Q: collector of QD2B, base of QD2A
track $true2_start $cross_x $true_y
via1 $cross_x $true_y
rect metal1 $q_x [expr {$true_y - 0.15}] $cross_x [expr {$true_y + 0.15}]
via1 $q_x $true_y
column metal2 $q_x $true_y $base_low
via1 $q_x $collector_low
rect metal1 $q_x 12.45 $right_edge 12.75
via1 $q_x $base_low
rect metal1 $left_edge 10.09 $q_x 10.33

# I_N: base of QD2B
track $riser_x $in_x $comp_y
column metal2 $in_x $comp_y $base_low
via1 $in_x $base_low
rect metal1 $in_x 10.09 $right_edge 10.33

# Q_N: base of QD1A
set jog_y 21.0
track $riser2_x $cross_x $comp_y
column metal2 $cross_x $comp_y $jog_y
via1 $cross_x $jog_y
rect metal1 $qn_x [expr {$jog_y - 0.15}] $cross_x [expr {$jog_y + 0.15}]
column metal1 $qn_x $jog_y $base_top
rect metal1 $left_edge 16.74 $qn_x 16.98

# output pins on the tracks
proc grid {x} {
    return [expr {round($x / 0.48) * 0.48}]
}
set true_pin_x [grid [expr {$o2 - 3.1}]]
set comp_pin_x [grid [expr {$o1 + 3.9}]]
pin I metal2 [expr {$true_pin_x - 0.14}] 17.8 [expr {$true_pin_x + 0.14}] $true_y output signal
pin I_N metal2 [expr {$comp_pin_x - 0.14}] 20.3 [expr {$comp_pin_x + 0.14}] $comp_y output signal
pin Q metal2 [mirror [expr {$true_pin_x + 0.14}]] 17.8 [mirror [expr {$true_pin_x - 0.14}]] $true_y output signal
set comp2_pin_x [grid [mirror [expr {$o0 + 5.5}]]]
pin Q_N metal2 [expr {$comp2_pin_x - 0.14}] 20.3 [expr {$comp2_pin_x + 0.14}] $comp_y output signal

# Clock bus, CKL_N at 8.35 um from QF2 at the left end and CKL at 9.6 um
# from QF1 at the right end, to one clock pair base in each latch
set bus_comp_y 8.35
set bus_true_y 9.6
set tap_x 23.5
set k0 [expr {$o0 + 0.925}]
set k1 [expr {$o1 + 0.925}]
track $tap_x [mirror $k1] $bus_comp_y
track $k1 [mirror $tap_x] $bus_true_y
foreach {x y} [list $k0 $bus_comp_y $k1 $bus_true_y \
        [mirror $k0] $bus_true_y [mirror $k1] $bus_comp_y] {
    rect metal1 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] 10.33
    via1 $x $y
}

# followers over the decoupling, their emitters down to the bus
set follower_x 20.4
set follower_y 18.48
place_both npn13G2_1x1 QF2 QF1 $follower_x $follower_y 0.0
both metal2 [expr {$follower_x + 0.9}] 17.9 [expr {$tap_x + 0.15}] 18.6
column metal2 $tap_x $bus_comp_y 18.45
column metal2 [mirror $tap_x] $bus_true_y 18.45

# follower collectors to VCC
both metal1 [expr {$follower_x - 0.925}] 19.49 [expr {$follower_x + 0.925}] 24.1

# RF heads to the bus, feet to the sink drains
set rf_x 21.6
place_both rppd_w1_l5 RF2 RF1 $rf_x 7.31 1.0
both metal1 [expr {$rf_x + 0.98}] 12.41 [expr {$tap_x + 0.19}] 12.79
both_via1 $tap_x 12.6
rect metal1 [expr {$rf_x + 0.02}] 6.4 [expr {$sink_x + 6.46}] 7.0

# RF1's foot lies over the end of T2, so it reaches the sink of QF1 on Metal2
set foot_x [mirror [expr {$rf_x + 0.5}]]
set sink_tap [expr {$sink1_x + 1.26}]
via1 $foot_x 7.03
rect metal2 [expr {$foot_x - 0.19}] 6.84 [expr {$sink_tap + 0.19}] 7.22
rect metal2 [expr {$sink_tap - 0.19}] 6.01 [expr {$sink_tap + 0.19}] 7.22
via1 $sink_tap 6.2

# limiting stage: QL1 beside QF2 with its load to the left, RDL at the left
# end over the limiting tail
set limit_x 13.2
place_both npn13G2_1x1 QL1 QL2 $limit_x $follower_y 0.0
set load_x 6.0
place_both rppd_w3_l3p2 RL1 RL2 $load_x 20.8 3.0
set rdl_x 3.6
place rppd_w1p5_l3p2 RDL $rdl_x 16.0

# CKA_N and CKA: collector to the load and to the follower base
both metal1 [expr {$load_x + 2.5}] 19.49 [expr {$limit_x + 0.925}] 20.67
set cka_x [expr {$limit_x + 2.4}]
both metal1 [expr {$limit_x + 0.9}] 19.49 [expr {$cka_x + 0.15}] 19.73
both metal1 [expr {$cka_x - 0.15}] 17.22 [expr {$cka_x + 0.15}] 19.73
both metal1 [expr {$cka_x - 0.15}] 17.22 [expr {$follower_x - 0.9}] 17.46

# EL: emitters and the head of RDL joined at 23.45 um
set el_y 23.45
set rdl_tap [expr {$rdl_x + 0.75}]
via1 $rdl_tap 19.48
rect metal2 [expr {$rdl_tap - 0.19}] 19.29 [expr {$rdl_tap + 0.19}] [expr {$el_y + 0.15}]
both metal2 [expr {$limit_x - 0.3}] 19.0 [expr {$limit_x + 0.3}] [expr {$el_y + 0.15}]
track $rdl_tap [mirror $limit_x] $el_y

# TDL: foot of RDL down to the limiting tail
via1 $rdl_tap 15.72
rect metal2 [expr {$rdl_tap - 0.19}] 6.01 [expr {$rdl_tap + 0.19}] 15.91
via1 $rdl_tap 6.2

# clock inputs on the limiting pair bases
set clock_pin_x 11.52
signal_pin CK $clock_pin_x 17.34 [expr {$limit_x - 0.8}] 0.24 input
signal_pin CK_N [mirror $clock_pin_x] 17.34 [mirror [expr {$limit_x - 0.8}]] 0.24 input

# VBN decoupling at both ends
set decap_x 1.0
set decap_y 7.1
place_both lvn_w28p4_l4p5_ng4 MC1L MC1R $decap_x $decap_y 19.82

# sources and drains to VEE by a bar under the device and the cell edge
both metal1 0.45 6.85 [expr {$decap_x + 19.75}] $decap_y
both metal1 0.45 1.0 0.75 $decap_y

# gates joined above the device and taken down to the VBN rail on Metal2
set decap_top [expr {$decap_y + 7.1}]
both poly [expr {$decap_x + 0.34}] [expr {$decap_top + 0.1}] [expr {$decap_x + 19.48}] [expr {$decap_top + 0.45}]
both poly [expr {$decap_x + 0.34}] [expr {$decap_top + 0.1}] [expr {$decap_x + 1.0}] [expr {$decap_top + 0.65}]
set gate_y [expr {$decap_top + 0.38}]
foreach x [list [expr {$decap_x + 0.67}] [mirror [expr {$decap_x + 0.67}]]] {
    polycont $x $gate_y
}
set strap_x [expr {$decap_x + 1.27}]
both metal1 [expr {$decap_x + 0.48}] [expr {$gate_y - 0.19}] [expr {$strap_x + 0.19}] [expr {$gate_y + 0.19}]
both_via1 $strap_x $gate_y
both metal2 [expr {$strap_x - 0.19}] 2.81 [expr {$strap_x + 0.19}] [expr {$gate_y + 0.19}]
foreach x [list $strap_x [mirror $strap_x]] {
    via2 $x 3.0
}

# internal nets
foreach {name layer x y} [list \
    T1 metal2 $c2 11.25 TD1 metal1 $c2 6.0 ED1 metal2 [expr {$o1 + 5.0}] 13.2 EH1 metal2 $o0 14.65 \
    T2 metal2 [mirror $c2] 11.25 TD2 metal1 [mirror $c2] 6.0 \
    ED2 metal2 [mirror [expr {$o1 + 5.0}]] 13.2 EH2 metal2 [mirror $o0] 14.65 \
    CKA_N metal1 $cka_x 18.5 CKA metal1 [mirror $cka_x] 18.5 \
    CKL_N metal2 $tap_x 14.0 CKL metal2 [mirror $tap_x] 14.0 \
    EL metal2 $middle $el_y TDL metal2 $rdl_tap 11.0 \
    FD2 metal1 [expr {$rf_x + 0.5}] 6.7 FD1 metal2 [expr {$foot_x + 1.0}] 7.03] {
    name_net $name $layer $x $y
}

finish
