# requal_div2_2 layout: divide-by-2 from two CML latches with a shared
# limiting clock stage and clock followers. Latch 1 is drawn on the left and
# latch 2 is its mirror image on the right, with the limiting stage and the
# followers between them. Each latch keeps the tiers of requal_dlat_2 (tail
# row, clock pair, data and hold pairs, loads), but its four upper
# transistors are ordered hold, hold, data, data from the outer edge, so that
# the data pairs face the middle and the emitter nets stay short.

source [file join [file dirname [file normalize [info script]]] .. .. tech template.tcl]
namespace import requal::*

devices {
    npn13G2_1x1 npn13G2_2x1 lvn_w128_l0p5_ng32 lvn_w32_l0p5_ng8 lvn_w60_l0p5_ng15
    lvn_w28p4_l4p5_ng4
    rppd_w3_l1p5 rppd_w3_l3p2 rppd_w1_l5 rppd_w1p5_l3p2 rppd_w4p5_l1 rppd_w0p5_l3p5
}

set sites 212
set width [begin requal_div2_2 $sites]
rails
ties

# placement grid
set edge 3.33
set middle [expr {$width / 2.0}]
set c [expr {$edge + 17.7}]
set p1 [expr {$c - 14.35}]
set p2 [expr {$c - 5.4}]
set p3 [expr {$c + 3.55}]
set p4 [expr {$c + 12.5}]
set c2 [expr {$c + 8.95}]

set clock_y 11.35
set pair_y 18.0
set limit_y 16.78
set follower_y 10.13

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

# NMOS row: a tail under each latch, the follower sinks and the limiting
# stage's tail between them. Even strips are sources to VEE, odd strips
# drains joined by a plate.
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

set limit_tail_x [expr {$middle - 6.75}]
set tail_x [expr {$limit_tail_x - 0.62 - 28.46}]
set sink_x [expr {$tail_x - 0.62 - 7.34}]
nmos_row T1 lvn_w128_l0p5_ng32 $tail_x 32
nmos_row T2 lvn_w128_l0p5_ng32 [expr {$width - $tail_x - 28.46}] 32
nmos_row F2 lvn_w32_l0p5_ng8 $sink_x 8
nmos_row F1 lvn_w32_l0p5_ng8 [expr {$width - $sink_x - 7.34}] 8
nmos_row TL lvn_w60_l0p5_ng15 $limit_tail_x 15

# gates to VBN: one poly bar under the whole row, contacts at both ends
set gate_x [expr {$sink_x - 0.42}]
rect poly [expr {$gate_x - 0.28}] 1.0 [expr {$width - $gate_x + 0.28}] 1.5
both poly [expr {$gate_x - 0.28}] 1.0 [expr {$gate_x + 0.32}] 2.28
both_via1 $gate_x 2.45
foreach x [list $gate_x [mirror $gate_x]] {
    polycont $x 2.0
    rect metal1 [expr {$x - 0.19}] 1.82 [expr {$x + 0.19}] 3.19
    rect metal2 [expr {$x - 0.19}] 2.26 [expr {$x + 0.19}] 3.19
    via2 $x 3.0
}

# tail resistors and keep-alive resistors, mirrored
place_both rppd_w4p5_l1 RT1 RT2 [expr {$c2 - 2.25}] 6.55 4.5
set ree_x [expr {$c2 + 3.53}]
place rppd_w0p5_l3p5 REE1 $ree_x 7.3 90
place rppd_w0p5_l3p5 REE2 [expr {$width - $ree_x - 3.5}] 7.3 90

# Clock pairs, under the inner hold and data transistors, so that the
# clock bus between the two latches stays short
place_both npn13G2_2x1 QC2A QC2B $p3 $clock_y 1.85
place_both npn13G2_2x1 QC1A QC1B $p4 $clock_y 1.85

# T: clock pair emitters down to the tail resistor on a 2 um Metal1 strap
both metal2 [expr {$c2 - 2.7}] 10.6 [expr {$c2 + 2.7}] 11.9
both metal1 [expr {$c2 - 1.0}] 7.55 [expr {$c2 + 1.0}] 11.9
both metal1 [expr {$c2 - 2.23}] 7.55 [expr {$c2 + 2.23}] 8.44
foreach y {10.95 11.5} {
    via_row [expr {$c2 - 0.72}] 4 $y
}

# data and hold pairs, outer to inner: QH1, QH2, QD1, QD2
place_both npn13G2_2x1 QH1A QH2B $p1 $pair_y 1.85
place_both npn13G2_2x1 QH2A QH1B $p2 $pair_y 1.85
place_both npn13G2_2x1 QD1A QD2B $p3 $pair_y 1.85
place_both npn13G2_2x1 QD2A QD1B $p4 $pair_y 1.85

# EH: hold pair emitters to the collector of QC2
set eh_x [expr {$c2 + 3.25}]
set jumper_x [expr {$eh_x + 0.48}]
both metal2 [expr {$p1 - 0.9}] 14.15 [expr {$jumper_x + 0.27}] 15.15
both metal2 [expr {$p1 - 0.9}] 14.15 [expr {$p1 + 0.9}] 17.3
both metal2 [expr {$p2 - 0.9}] 14.15 [expr {$p2 + 0.9}] 17.3
both metal1 [expr {$p3 - 0.86}] 12.37 [expr {$p3 + 2.71}] 15.15
via_row [expr {$p3 - 0.51}] 7 14.65

# ED: data pair emitters joined beside their bases, then down to the
# collector of QC1
set ed_x [expr {$c2 + 7.31}]
both metal2 [expr {$p3 + 2.7}] 17.4 [expr {$p4 - 0.85}] 18.6
both metal2 [expr {$p4 + 0.95}] 12.7 [expr {$p4 + 2.75}] 17.3
both metal2 [expr {$p4 - 0.9}] 12.7 [expr {$ed_x + 0.19}] 13.7
both metal1 [expr {$p4 - 0.86}] 12.37 [expr {$p4 + 2.71}] 13.7
via_row [expr {$p4 - 0.51}] 7 13.2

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

# loads and collectors. Latch 1: I_N on QH1 and QD1, I on QH2 and QD2.
place_both rppd_w3_l1p5 R1A R2B [expr {$p3 - 0.575}] 22.35 3.0
place_both rppd_w3_l1p5 R2A R1B [expr {$p4 - 0.575}] 22.35 3.0
both metal1 [expr {$p3 - 0.555}] 19.02 [expr {$p3 + 2.405}] 22.2
both metal1 [expr {$p4 - 0.555}] 19.02 [expr {$p4 + 2.405}] 22.2
both metal1 [expr {$p1 + 0.735}] 19.02 [expr {$p1 + 1.115}] 21.0
both metal1 [expr {$p2 + 0.735}] 19.02 [expr {$p2 + 1.115}] 20.09

# Output tracks: I at 19.7 um and I_N at 21.6 um over latch 1, and their
# mirror images Q_N and Q over latch 2. Q_N and I_N cross to the other
# latch at 23.5 um, and Q at 18.5 um, so that the loop's tracks keep apart.
set true_y 19.7
set comp_y 21.6
set cross_y 23.5
set low_y 18.5
set hold_true_x [expr {$p1 + 3.6}]
set hold_comp_x [expr {$p2 - 1.7}]
foreach x [list [expr {$p2 + 0.925}] [expr {$p4 + 0.925}] $hold_true_x] {
    both_via1 $x $true_y
}
foreach x [list [expr {$p1 + 0.925}] [expr {$p3 + 0.925}] $hold_comp_x] {
    both_via1 $x $comp_y
}
both metal1 [expr {$p1 + 0.735}] 21.0 [expr {$p1 + 1.115}] [expr {$comp_y + 0.19}]

# hold pair bases: QH1 takes I, QH2 takes I_N
both metal1 [expr {$p1 + 2.825}] 16.74 [expr {$hold_true_x + 0.19}] 16.98
both metal1 [expr {$hold_true_x - 0.19}] 16.74 [expr {$hold_true_x + 0.19}] 20.09
both metal1 [expr {$hold_comp_x - 0.19}] 16.74 [expr {$p2 - 0.975}] 16.98
both metal1 [expr {$hold_comp_x - 0.19}] 16.74 [expr {$hold_comp_x + 0.19}] [expr {$comp_y + 0.19}]

# Cross connections, through the right channel: I comes down to QD1B,
# Q_N and I_N rise to the crossing track, and Q drops to the low one. The loop's
# inversion puts one crossing here: Q goes to the inner data transistor of
# latch 1 and I to the inner one of latch 2.
set down_true [expr {$middle + 7.6}]
set jog_true [expr {$middle + 8.8}]
set jog_comp [expr {$middle + 10.0}]
set jog_top [expr {$middle + 11.2}]
set data_x [expr {$p3 + 3.6}]

proc track {x1 x2 y} {
    rect metal2 [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.15}]
}

proc riser {x y1 y2} {
    rect metal1 [expr {$x - 0.19}] [expr {min($y1, $y2) - 0.19}] [expr {$x + 0.19}] [expr {max($y1, $y2) + 0.19}]
    via1 $x $y1
    via1 $x $y2
}

# I: track over latch 1, down to the base of QD1B
track $hold_true_x $down_true $true_y
rect metal1 [expr {$down_true - 0.19}] 16.74 [expr {$down_true + 0.19}] [expr {$true_y + 0.19}]
via1 $down_true $true_y
rect metal1 $down_true 16.74 [mirror [expr {$p4 + 2.825}]] 16.98

# Q_N: track over latch 2, across to the base of QD1A
track $jog_true [mirror $hold_true_x] $true_y
riser $jog_true $true_y $cross_y
track $jog_true $data_x $cross_y

# I_N: track over latch 1, across to the base of QD2B
track [expr {$p1 + 0.925}] $jog_comp $comp_y
riser $jog_comp $comp_y $cross_y
track $jog_comp [mirror $data_x] $cross_y

# Q: track over latch 2, under the others to the base of QD2A
track $jog_top [mirror [expr {$p1 + 0.925}]] $comp_y
riser $jog_top $comp_y $low_y
track $jog_top [mirror $down_true] $low_y
set x [mirror $down_true]
rect metal1 [expr {$x - 0.19}] 16.74 [expr {$x + 0.19}] [expr {$low_y + 0.19}]
via1 $x $low_y
rect metal1 [expr {$p4 + 2.825}] 16.74 $x 16.98

# the outer data bases, reached between the data transistors
both metal1 [expr {$data_x - 0.19}] 16.74 [expr {$data_x + 0.19}] [expr {$cross_y + 0.19}]
both_via1 $data_x $cross_y
both metal1 [expr {$p3 + 2.825}] 16.74 [expr {$data_x + 0.19}] 16.98

# output pins beside the hold pair bases
proc grid {x} {
    return [expr {round($x / 0.48) * 0.48}]
}
signal_pin I [grid $hold_true_x] 18.0 $hold_true_x 0.3 output
signal_pin I_N [grid $hold_comp_x] 18.0 $hold_comp_x 0.3 output
signal_pin Q [mirror [grid $hold_comp_x]] 18.0 [mirror $hold_comp_x] 0.3 output
signal_pin Q_N [mirror [grid $hold_true_x]] 18.0 [mirror $hold_true_x] 0.3 output

# limiting stage: pair, loads above it, degeneration resistor between the
# followers
place_both npn13G2_1x1 QL1 QL2 [expr {$middle - 3.55}] $limit_y 0.0
place_both rppd_w3_l3p2 RL1 RL2 [expr {$middle - 5.05}] 21.2 3.0
place rppd_w1p5_l3p2 RDL [expr {$middle - 0.75}] 8.0
both metal1 [expr {$middle - 4.4}] 17.79 [expr {$middle - 2.7}] 20.9

# EL: pair emitters down to the head of RDL
rect metal2 [expr {$middle - 2.7}] 16.2 [expr {$middle + 2.7}] 16.9
rect metal2 [expr {$middle - 0.75}] 11.2 [expr {$middle + 0.75}] 16.9
rect metal1 [expr {$middle - 0.73}] 11.2 [expr {$middle + 0.73}] 11.9
foreach x {-0.48 0 0.48} {
    via1 [expr {$middle + $x}] 11.55
}

# TDL: foot of RDL to the limiting tail
rect metal1 [expr {$middle - 0.7}] 6.4 [expr {$middle + 0.7}] 7.8

# clock inputs
set clock_pin_x [expr {$middle - 5.28}]
signal_pin CK $clock_pin_x 15.64 [expr {$middle - 4.5}] 0.24 input
signal_pin CK_N [mirror $clock_pin_x] 15.64 [expr {$middle + 4.5}] 0.24 input

# followers: QF2 under QL1 (CKA_N), QF1 under QL2 (CKA)
place_both npn13G2_1x1 QF2 QF1 [expr {$middle - 4.75}] $follower_y 0.0
place_both rppd_w1_l5 RF2 RF1 [expr {$middle - 9.65}] 7.31 1.0

# CKA and CKA_N: collector of the limiting pair to the follower base
set cka_x [expr {$middle - 6.1}]
both metal1 [expr {$cka_x - 0.19}] 17.71 [expr {$middle - 4.4}] 18.09
both_via1 $cka_x 17.9
both metal2 [expr {$cka_x - 0.15}] 9.71 [expr {$cka_x + 0.15}] 18.09
both_via1 $cka_x 9.9
both metal1 [expr {$cka_x - 0.19}] 8.87 [expr {$cka_x + 0.19}] 10.09
both metal1 [expr {$cka_x - 0.19}] 8.87 [expr {$middle - 5.725}] 9.11

# follower collectors to VCC through the middle
both metal1 [expr {$middle - 5.65}] 11.14 [expr {$middle - 3.85}] 12.9
rect metal1 [expr {$middle - 5.65}] 12.4 [expr {$middle + 5.65}] 12.9
rect metal1 [expr {$middle - 0.5}] 12.4 [expr {$middle + 0.5}] 24.1

# Follower sinks: RF foot to the sink drains at the row ends, on Metal2
# over the tail drain plate
set foot_x [expr {$middle - 9.15}]
both_via1 [expr {$foot_x - 0.24}] 7.1
both_via1 [expr {$foot_x + 0.24}] 7.1
both metal2 [expr {$foot_x - 0.43}] 6.0 [expr {$foot_x + 0.43}] 7.29
both metal1 [expr {$foot_x - 0.43}] 6.88 [expr {$foot_x + 0.43}] 7.31
set sink_plate_x [expr {$sink_x + 5.5}]
both metal2 [expr {$sink_plate_x - 0.43}] 6.0 [expr {$foot_x + 0.43}] 6.4
both_via1 [expr {$sink_plate_x - 0.24}] 6.2
both_via1 [expr {$sink_plate_x + 0.24}] 6.2

# Clock bus, each line from the clock pair of one latch to that of the
# other: CKL_N at 7.7 um, CKL at 9.5 um over the latches and at 8.9 um
# between the followers. They are kept apart because their coupling counts
# twice in the clock load.
set bus_comp_y 7.7
set bus_true_y 9.5
set bus_dip_y 8.9
set dip_x 7.0
set comp_left [expr {$c2 - 4.475}]
set true_left [expr {$c2 + 4.475}]
rect metal2 [expr {$comp_left - 0.15}] [expr {$bus_comp_y - 0.15}] [expr {[mirror $true_left] + 0.15}] [expr {$bus_comp_y + 0.15}]
rect metal2 [expr {$true_left - 0.15}] [expr {$bus_true_y - 0.15}] [expr {$middle - $dip_x + 0.15}] [expr {$bus_true_y + 0.15}]
rect metal2 [expr {$middle + $dip_x - 0.15}] [expr {$bus_true_y - 0.15}] [expr {[mirror $comp_left] + 0.15}] [expr {$bus_true_y + 0.15}]
both metal2 [expr {$middle - $dip_x - 0.15}] [expr {$bus_dip_y - 0.15}] [expr {$middle - $dip_x + 0.15}] [expr {$bus_true_y + 0.15}]
rect metal2 [expr {$middle - $dip_x - 0.15}] [expr {$bus_dip_y - 0.15}] [expr {$middle + $dip_x + 0.15}] [expr {$bus_dip_y + 0.15}]

# clock pair bases
foreach {x y} [list $comp_left $bus_comp_y $true_left $bus_true_y \
        [mirror $true_left] $bus_comp_y [mirror $comp_left] $bus_true_y] {
    rect metal1 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] 10.33
    via1 $x $y
}

# follower emitters and RF heads
foreach {side y} [list -1 $bus_comp_y 1 $bus_dip_y] {
    set x [expr {$middle + 2.1 * $side}]
    set emitter [expr {$middle + 4.75 * $side}]
    rect metal2 [expr {min($x, $emitter) - 0.19}] 9.81 [expr {max($x, $emitter) + 0.19}] 10.19
    via1 $x 10.0
    rect metal1 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] 10.19
    via1 $x $y

    if {$side > 0} {
        set y $bus_true_y
    }
    set x [expr {$middle + 8.3 * $side}]
    set head [expr {$middle + 8.67 * $side}]
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.19}] [expr {$x + 0.15}] 12.74
    rect metal1 [expr {min($x, $head)}] 12.31 [expr {max($x, $head)}] 12.74
    rect metal1 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    via1 $x $y
}

# VBN decoupling under the outer hold transistors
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
    T1 metal2 $c2 11.25 TD1 metal1 $c2 6.0 ED1 metal2 [expr {$p4}] 13.2 EH1 metal2 [expr {$p1}] 14.65 \
    T2 metal2 [mirror $c2] 11.25 TD2 metal1 [mirror $c2] 6.0 \
    ED2 metal2 [mirror [expr {$p4}]] 13.2 EH2 metal2 [mirror $p1] 14.65 \
    CKA_N metal2 $cka_x 14.0 CKA metal2 [mirror $cka_x] 14.0 \
    CKL_N metal2 $middle $bus_comp_y CKL metal2 $middle $bus_dip_y \
    EL metal2 $middle 14.0 TDL metal1 $middle 7.0 \
    FD2 metal2 $foot_x 6.8 FD1 metal2 [mirror $foot_x] 6.8] {
    name_net $name $layer $x $y
}

finish
