# requal_dlat_2 layout: CML D-latch with a 2 mA tail and its own clock followers.
# From the bottom: one 48-finger NMOS row (follower sinks at the ends, the
# tail between them), the tail resistor RT and the keep-alive resistor REE,
# the clock tier (followers outside, clock pair inside), the data and hold
# pairs, and the two loads under VCC. The cell is mirror-symmetric about
# x = 24.96 um except for REE, the ED and EH wiring and the crossing of the
# hold pair's bases.

source [file join [file dirname [file normalize [info script]]] .. .. tech template.tcl]
namespace import requal::*

devices {
    npn13G2_1x1 npn13G2_2x1 lvn_w192_l0p5_ng48 rppd_w3_l1p5 rppd_w1_l5
    lvn_w20p7_l2p7_ng2 lvn_w9p4_l2_ng2 rppd_w4p5_l1 rppd_w0p5_l3p5
}

set width [begin requal_dlat_2 104]
rails
ties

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

# a row of Via1 cuts at pitch 0.48 um from x1
proc via_row {x1 count y} {
    for {set k 0} {$k < $count} {incr k} {
        via1 [expr {$x1 + 0.48 * $k}] $y
    }
}

# NMOS row: F1 (fingers 0 to 7), T (8 to 39), F2 (40 to 47)
set row_x 3.69
set row_y 1.6
place lvn_w192_l0p5_ng48 N $row_x $row_y
for {set k 0} {$k <= 48} {incr k} {
    set x [expr {$row_x + 0.15 + 0.88 * $k}]
    if {$k % 2 == 0} {
        vwire metal1 $x 1.0 5.6 0.3
    } else {
        vwire metal1 $x 1.6 5.8 0.3
    }
}
both metal1 4.57 5.8 10.15 6.6
rect metal1 11.61 5.8 38.31 6.43

# gates to VBN at both ends of the row
rect poly 2.99 1.0 46.93 1.5
both poly 2.99 1.0 3.59 2.28
polycont 3.27 2.0
polycont 46.65 2.0
both metal1 3.08 1.82 3.46 3.19
both_via1 3.27 2.45
both metal2 3.08 2.26 3.46 3.19
via2 3.27 3.0
via2 46.65 3.0

# follower pull-down resistors, FD to CKL
place rppd_w1_l5 RF1 5.9 6.7
place rppd_w1_l5 RF2 43.02 6.7

# Tail resistor, T above and TD below. The clock tier's substrate rings
# overlap those of the data tier to make room for it.
place rppd_w4p5_l1 RT 22.71 6.55

# keep-alive resistor, ED at its left head and EH at its right
place rppd_w0p5_l3p5 REE 17.93 7.5 90

# clock tier
set clock_y 11.35
place npn13G2_1x1 QF1 12.46 $clock_y
place npn13G2_2x1 QC1 19.56 $clock_y
place npn13G2_2x1 QC2 28.51 $clock_y
place npn13G2_1x1 QF2 37.46 $clock_y

# CKL: resistor head and follower emitter on Metal2
both metal1 5.92 11.79 6.88 12.17
both_via1 6.16 11.98
both_via1 6.64 11.98
both metal2 5.97 11.45 12.0 12.17

# CKL to the clock pair's base
both metal2 13.3 10.75 17.09 11.25
both_via1 16.9 11.0
both metal1 16.71 10.09 17.09 11.19
both metal1 16.71 10.09 18.7 10.33

# follower collectors to VCC
both metal1 7.6 12.11 11.7 12.61
both metal1 7.6 12.11 8.2 24.1

# clock pair emitters down the axis to the head of RT (net T)
rect metal2 22.2 10.65 27.72 11.35
rect metal2 24.46 7.84 25.46 11.35
rect metal2 22.85 7.84 27.07 8.44
rect metal1 22.73 7.68 27.19 8.44
via_row 23.04 9 8.06

# clock inputs
signal_pin CK 10.56 9.86 11.6 0.24 input
signal_pin CK_N 39.36 9.86 38.32 0.24 input
both metal1 11.485 9.74 11.725 10.33

# data and hold pairs
set pair_y 18.0
place npn13G2_2x1 QD1 10.61 $pair_y
place npn13G2_2x1 QH1 19.56 $pair_y
place npn13G2_2x1 QH2 28.51 $pair_y
place npn13G2_2x1 QD2 37.46 $pair_y

signal_pin D 9.12 16.86 9.8 0.24 input
signal_pin D_N 40.8 16.86 40.12 0.24 input

# ED: data pair emitters to the D-side clock collector. The run keeps
# 0.45 um from EH's to hold down their coupling.
both metal2 10.6 12.7 12.4 17.3
rect metal2 10.6 12.7 39.32 13.7
rect metal1 18.7 12.37 22.27 13.7
via_row 19.0 7 13.2

# EH: hold pair emitters to the hold-side clock collector
both metal2 18.7 14.15 20.2 17.3
rect metal2 18.7 14.15 31.22 15.15
rect metal1 27.65 12.37 31.22 15.15
via_row 28.0 7 14.65

# REE heads, ED straight up and EH over Metal3
via1 17.65 7.25
rect metal2 17.46 7.06 17.84 13.7
via1 21.71 7.25
rect metal2 21.52 7.06 21.9 8.44
via2 21.71 8.25
rect metal3 21.52 8.06 21.9 14.84
via2 21.71 14.65

# Hold pair crossing. Q_N comes down at x 23.96 to the base of QH2, Q at
# x 25.96 to the base of QH1, and the two Metal1 runs sit 0.6 um apart.
# Q_N's Metal2 and Metal1 legs run on to the depth of Q's, so that both
# nets carry the same wiring.
rect metal1 22.2 19.02 24.15 19.46
via1 23.96 19.24
rect metal2 23.77 15.41 24.15 19.43
via1 23.96 16.2
rect metal1 23.77 16.05 28.02 16.35
rect metal1 27.72 15.45 28.02 16.98

rect metal1 25.77 19.02 27.7 19.46
via1 25.96 19.24
rect metal2 25.77 15.41 26.15 19.43
via1 25.96 15.6
rect metal1 21.9 15.45 26.15 15.75
rect metal1 21.9 15.45 22.2 16.98

# collectors to the loads
both metal1 9.685 19.02 22.335 21.02
both metal1 14.53 21.0 17.49 22.22
place rppd_w3_l1p5 R1 14.51 22.35
place rppd_w3_l1p5 R2 32.41 22.35

signal_pin Q_N 15.84 20.0 15.4 0.38 output
signal_pin Q 34.08 20.0 34.52 0.38 output

# VBN decoupling
foreach {name device x y device_width} {
    MC1 lvn_w20p7_l2p7_ng2 0.4 12.65 6.46
    MC2 lvn_w9p4_l2_ng2 0.4 6.9 5.06
} {
    place $device ${name}L $x $y
    place $device ${name}R [expr {$width - $x - $device_width}] $y
}

# sources and drains to VEE
both metal1 0.47 1.0 0.77 12.75
both metal1 0.47 11.5 5.39 12.75
both metal1 0.47 12.4 6.79 12.75

# gates to VBN
both poly 0.74 23.0 3.44 23.76
both poly 3.82 23.0 6.52 23.76
both poly 0.74 23.3 6.52 23.76
both poly 0.74 6.1 2.74 6.9
both poly 3.12 6.1 5.12 6.9
both poly 0.74 6.1 5.12 6.6
foreach y {6.35 23.53} {
    polycont 1.5 $y
    polycont [expr {$width - 1.5}] $y
    both metal1 1.31 [expr {$y - 0.19}] 2.49 [expr {$y + 0.19}]
    both_via1 2.3 $y
}
both metal2 2.11 2.81 2.49 23.72
via2 2.3 3.0
via2 [expr {$width - 2.3}] 3.0

# internal nets
name_net T metal2 24.96 9.5
name_net TD metal1 24.96 6.0
name_net FD1 metal1 5.4 6.2
name_net FD2 metal1 44.52 6.2
name_net CKL metal2 8.4 11.8
name_net CKL_N metal2 41.52 11.8
name_net ED metal2 24.96 13.2
name_net EH metal2 24.96 14.65

finish
