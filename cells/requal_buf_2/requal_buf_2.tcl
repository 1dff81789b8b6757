# requal_buf_2 layout: one emitter-coupled pair with a 2 mA tail.
# From the bottom: the 30-finger tail under the VBN rail, its drain plate,
# the degeneration resistor, the HBT pair and the two loads under VCC.
# Decoupling gates from VBN to VEE fill the space around the pair. The
# cell is mirror-symmetric about x = 14.4 um, and every wire that carries
# the tail current is at least 1 um wide for each mA.

source [file join [file dirname [file normalize [info script]]] .. .. tech template.tcl]
namespace import requal::*

devices {
    npn13G2_2x1 lvn_w120_l0p5_ng30 rppd_w3_l1p5 rppd_w3_l3p2
    lvn_w15p45_l2p8 lvn_w7p1_l3p4_ng2 lvn_w3p65_l2p8
}

set width [begin requal_buf_2 60]
rails
ties

# tail: 30 fingers of the bias cell's reference device
set tail_x 1.05
set tail_y 1.6
place lvn_w120_l0p5_ng30 T $tail_x $tail_y
for {set k 0} {$k <= 30} {incr k} {
    set x [expr {$tail_x + 0.15 + 0.88 * $k}]
    if {$k % 2 == 0} {
        vwire metal1 $x 1.0 5.6 0.3
    } else {
        vwire metal1 $x 1.6 5.8 0.3
    }
}

# tail gates to VBN: poly bar under the fingers, contact at the right end
rect poly 1.39 1.0 28.45 1.5
rect poly 27.85 1.0 28.45 2.28
polycont 28.17 2.0
rect metal1 27.98 1.82 28.36 3.19
via1 28.17 2.45
rect metal2 27.98 2.26 28.36 3.19
via2 28.17 3.0

# decoupling from VBN to VEE, drawn on the left and mirrored
# Sources and drains reach VEE through a Metal1 bar across the lower ends
# of MC1 and MC2 and then the tail's outer source strip, so that no cut
# lands in the VEE band.
proc mirrored {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {$::width - $x2}] $y1 [expr {$::width - $x1}] $y2
}

proc both {command x y} {
    $command $x $y
    $command [expr {$::width - $x}] $y
}

foreach {name device x y device_width} {
    MC1 lvn_w15p45_l2p8 0.5 7.25 3.48
    MC2 lvn_w7p1_l3p4_ng2 4.3 7.25 7.86
    MC3 lvn_w3p65_l2p8 4.3 19.05 3.48
} {
    place $device ${name}L $x $y
    place $device ${name}R [expr {$width - $x - $device_width}] $y
}

mirrored metal1 1.05 5.6 1.35 7.55
mirrored metal1 0.57 7.22 12.09 7.55
mirrored metal1 4.37 18.6 4.53 19.05
mirrored metal1 7.55 18.6 7.71 19.05
mirrored metal1 3.75 18.6 7.71 18.9

# MC1 and MC3 gates by a poly bar under the VCC rail
mirrored poly 0.84 22.7 3.64 23.56
mirrored poly 4.64 22.7 7.44 23.56
mirrored poly 0.84 23.0 7.44 23.56
both polycont 1.4 23.38
mirrored metal1 1.21 23.19 2.49 23.57
both via1 2.3 23.38

# MC2 gates
mirrored poly 4.64 10.8 8.04 11.46
mirrored poly 8.42 10.8 11.82 11.46
mirrored poly 4.64 11.1 11.82 11.46
both polycont 5.6 11.28
mirrored metal1 4.61 11.09 5.79 11.47
both via1 4.8 11.28

# gates down to the VBN rail on Metal2
mirrored metal2 2.11 11.09 4.99 11.47
mirrored metal2 2.11 3.0 2.49 23.38
both via2 2.3 3.0

# drain plate (net TD) and degeneration resistor up to the emitters (net E)
rect metal1 1.93 5.8 26.87 7.0
place rppd_w3_l3p2 RD 12.9 7.4
rect metal1 12.92 10.73 15.88 11.4
foreach x {13.2 13.68 14.16 14.64 15.12 15.6} {
    via1 $x 11.2
}
rect metal2 12.92 11.0 15.88 14.6

# HBT pair
set pair_y 14.95
place npn13G2_2x1 Q1 9.0 $pair_y
place npn13G2_2x1 Q2 17.95 $pair_y
rect metal2 8.075 14.165 20.725 15.72

# bases to the input pins
signal_pin A 4.32 13.81 8.1 0.24 input
signal_pin A_N 24.48 13.81 20.7 0.24 input

# loads from VCC to the collectors, and the output pins
place rppd_w3_l1p5 R1 8.425 19.3
place rppd_w3_l1p5 R2 17.375 19.3
foreach x {8.075 17.025} {
    rect metal1 $x 15.97 [expr {$x + 3.7}] 19.17
}
foreach x {8.445 17.395} {
    rect metal1 $x 20.93 [expr {$x + 2.96}] 24.1
}
signal_pin Y_N 6.24 17.5 8.2 0.38 output
signal_pin Y 22.56 17.5 20.6 0.38 output

# internal nets
name_net TD metal1 14.4 6.4
name_net E metal2 14.4 12.0

finish
