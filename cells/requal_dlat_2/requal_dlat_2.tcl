# requal_dlat_2 layout: CML D-latch with a 2 mA tail and its own clock followers.
# From the bottom: one 48-finger NMOS row (follower sinks at the ends, the
# tail between them), the clock tier (followers outside, clock pair inside),
# the data and hold pairs, and the two loads under VCC. The cell is
# mirror-symmetric about x = 22.56 um except for the ED and EH wiring and
# the crossing of the hold pair's bases.

source [file join [file dirname [file normalize [info script]]] .. .. tech template.tcl]
namespace import requal::*

devices {npn13G2_1x1 npn13G2_2x1 lvn_w192_l0p5_ng48 rppd_w3_l1p5 rppd_w1_l5}

set width [begin requal_dlat_2 94]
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
set row_x 1.29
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
both metal1 2.17 5.8 7.75 6.6
rect metal1 9.21 5.8 35.91 7.8

# gates to VBN at both ends of the row
rect poly 0.59 1.0 44.53 1.5
both poly 0.59 1.0 1.19 2.28
polycont 0.87 2.0
polycont 44.25 2.0
both metal1 0.68 1.82 1.06 3.19
both_via1 0.87 2.45
both metal2 0.68 2.26 1.06 3.19
via2 0.87 3.0
via2 44.25 3.0

# follower pull-down resistors, FD to CKL
place rppd_w1_l5 RF1 3.5 6.7
place rppd_w1_l5 RF2 40.62 6.7

# clock tier
set clock_y 11.0
place npn13G2_1x1 QF1 10.06 $clock_y
place npn13G2_2x1 QC1 17.16 $clock_y
place npn13G2_2x1 QC2 26.11 $clock_y
place npn13G2_1x1 QF2 35.06 $clock_y

# CKL: resistor head and follower emitter on Metal2
both metal1 3.52 11.79 4.48 12.17
both_via1 3.76 11.98
both_via1 4.24 11.98
both metal2 3.57 11.45 9.6 12.17

# CKL to the clock pair's base
both metal2 10.9 10.4 14.69 10.9
both_via1 14.5 10.65
both metal1 14.31 9.74 14.69 10.84
both metal1 14.31 9.74 16.3 9.98

# follower collectors to VCC
both metal1 5.2 11.76 9.3 12.26
both metal1 5.2 11.76 5.8 24.1

# clock pair emitters down to the tail plate (net T)
both metal2 16.5 6.5 19.67 10.3
foreach y {7.0 7.48} {
    via_row 16.85 6 $y
    via_row 25.87 6 $y
}

# clock inputs
signal_pin CK 8.16 9.86 9.2 0.24 input
signal_pin CK_N 36.96 9.86 35.92 0.24 input

# data and hold pairs
set pair_y 18.0
place npn13G2_2x1 QD1 8.21 $pair_y
place npn13G2_2x1 QH1 17.16 $pair_y
place npn13G2_2x1 QH2 26.11 $pair_y
place npn13G2_2x1 QD2 35.06 $pair_y

signal_pin D 6.72 16.86 7.4 0.24 input
signal_pin D_N 38.4 16.86 37.72 0.24 input

# ED: data pair emitters to the D-side clock collector
both metal2 8.2 12.9 10.0 17.3
rect metal2 8.2 12.9 36.92 13.9
rect metal1 16.3 12.02 19.87 13.9
via_row 16.6 7 13.4

# EH: hold pair emitters to the hold-side clock collector
both metal2 16.3 14.15 17.8 17.3
rect metal2 16.3 14.15 28.82 15.15
rect metal1 25.25 12.02 28.82 15.15
via_row 25.6 7 14.65

# Hold pair crossing. Q_N comes down at x 21.56 to the base of QH2, Q at
# x 23.56 to the base of QH1, and the two Metal1 runs sit 0.6 um apart.
# Q_N's Metal2 and Metal1 legs run on to the depth of Q's, so that both
# nets carry the same wiring.
rect metal1 19.8 19.02 21.75 19.46
via1 21.56 19.24
rect metal2 21.37 15.41 21.75 19.43
via1 21.56 16.2
rect metal1 21.37 16.05 25.62 16.35
rect metal1 25.32 15.45 25.62 16.98

rect metal1 23.37 19.02 25.3 19.46
via1 23.56 19.24
rect metal2 23.37 15.41 23.75 19.43
via1 23.56 15.6
rect metal1 19.5 15.45 23.75 15.75
rect metal1 19.5 15.45 19.8 16.98

# collectors to the loads
both metal1 7.285 19.02 19.935 21.02
both metal1 12.13 21.0 15.09 22.22
place rppd_w3_l1p5 R1 12.11 22.35
place rppd_w3_l1p5 R2 30.01 22.35

signal_pin Q_N 13.44 20.0 13.0 0.38 output
signal_pin Q 31.68 20.0 32.12 0.38 output

# internal nets
name_net T metal1 22.56 7.0
name_net FD1 metal1 3.0 6.2
name_net FD2 metal1 42.12 6.2
name_net CKL metal2 6.0 11.8
name_net CKL_N metal2 39.12 11.8
name_net ED metal2 22.56 13.4
name_net EH metal2 22.56 14.65

finish
