# requal_bias layout: current-mode bandgap reference for the VBN rail.
# Four tiers from the bottom: HBTs with the VBN diode and decoupling, the
# rppd resistors, the hv NMOS of the amplifier and start-up, then the PMOS
# under the VCC rail. Internal nets run on Metal1 tracks between the NMOS
# and PMOS tiers and on Metal2 verticals; Metal3 is only the VBN rail.

source [file join [file dirname [file normalize [info script]]] .. .. tech template.tcl]
namespace import requal::*

devices {
    npn13G2_1x1 npn13G2_2x1 npn13G2_8x1
    hvp_w2p5_l1 hvp_w0p5_l5 hvp_w0p3_l5 lvp_w4_l2
    hvn_w2_l4 hvn_w1_l1 hvn_w0p3_l4 lvn_w4_l0p5 lvn_w10_l5_ng2
    rppd_w0p5_l35 rppd_w0p5_l5p5
}

begin requal_bias 116
rails
ties

# Metal widths: 0.26 for signal wires, 0.38 where a wire carries a via.
set w1 0.26
set w2 0.38

# HBT tier
set hbt_y 4.83
place npn13G2_1x1 Q1 5.0 $hbt_y
place npn13G2_2x1 Q3 12.05 $hbt_y
place npn13G2_8x1 Q2 21.0 $hbt_y

# emitters to VEE through Metal2 and Metal1 pads on the rail
# The cuts and the Metal2 stop 0.26 um above the rail band, more than the
# Via1 and Metal2 spacing, because the power grid can put its own vias at
# the edge of the rail.
set cut_y 1.65
foreach {x1 x2} {4.3 5.7  11.3 14.55  20.3 34.65} {
    rect metal1 $x1 1.0 $x2 1.84
    rect metal2 $x1 1.46 $x2 4.2
    for {set x [expr {$x1 + 0.3}]} {$x < $x2 - 0.2} {set x [expr {$x + 0.8}]} {
        via1 $x $cut_y
    }
}

# Q1 diode and its base line to Q3 (net A)
rect metal1 3.21 3.57 4.1 3.81
rect metal1 3.21 5.84 4.1 6.08
rect metal1 3.21 3.57 3.59 6.69
via1 3.4 6.5
hwire metal1 5.9 11.1 3.69 0.24

# Q3 collector (net C3)
rect metal1 12.81 6.2 13.19 6.69
via1 13.0 6.5

# Q2 diode (net E2)
rect metal1 34.8 3.57 35.97 3.81
rect metal1 34.8 5.85 35.97 6.29
rect metal1 35.59 3.57 35.97 6.69
via1 35.78 6.5

# VBN diode M6 and decoupling MC
place lvn_w10_l5_ng2 MC 40.5 1.8
place lvn_w4_l0p5 M6 53.0 1.8
foreach x {40.65 46.03 51.41 53.15} {
    vwire metal1 $x 1.0 1.9 0.16
}
rect poly 40.84 6.9 45.84 7.46
rect poly 46.22 6.9 51.22 7.46
rect poly 40.84 7.1 51.22 7.46
polycont 48.0 7.28
rect poly 53.34 5.9 53.84 6.41
polycont 53.59 6.23
rect metal1 53.41 5.7 54.11 7.46
hwire metal1 38.81 54.11 7.28 0.36
via1 39.0 7.28

# resistor tier: R_C1 (A to VEE), R_C2 (B to VEE), R_P (B to E2)
place rppd_w0p5_l35 RC1 4.5 9.85 90
place rppd_w0p5_l35 RC2 4.5 11.25 90
place rppd_w0p5_l5p5 RP 30.0 12.65 90

rect metal1 3.21 9.41 4.37 9.79
via1 3.4 9.6
rect metal1 4.07 10.77 4.33 12.63
hwire metal1 4.07 29.87 12.4 0.46
rect metal1 35.59 12.21 35.97 12.59
via1 35.78 12.4
foreach y {9.6 11.0} {
    rect metal1 39.63 [expr {$y - 0.19}] 40.29 [expr {$y + 0.19}]
    via1 40.1 $y
}

# net A, C3, E2 and VEE trunks through the resistor tier
vwire metal2 3.4 6.5 17.45 $w2
vwire metal2 13.0 6.5 13.45 $w2
vwire metal2 35.78 6.5 12.4 $w2
vwire metal2 40.1 $cut_y 13.1 $w2
rect metal1 39.91 1.0 40.29 1.84
via1 40.1 $cut_y

# VBN: P3 drain down to the Metal3 rail
vwire metal2 39.0 3.0 16.0 $w2
via2 39.0 3.0

# NMOS tier
set n_y 13.7
place hvn_w1_l1 N3 12.0 $n_y
place hvn_w0p3_l4 N4 15.5 $n_y
place hvn_w2_l4 N1 23.0 $n_y
place hvn_w2_l4 N2 29.2 $n_y

# sources to the VEE bus
hwire metal1 15.1 40.3 13.1 0.3
via1 40.1 13.1
rect metal1 15.15 12.91 15.73 13.29
foreach x {15.65 23.15 29.35} {
    vwire metal1 $x 13.0 13.8 0.16
}

# N3: source C3 from Q3, gate T, drain G
rect metal1 12.07 13.26 13.19 13.64
rect metal1 12.07 13.26 12.23 13.8
via1 13.0 13.45
rect poly 12.34 14.8 13.34 15.31
polycont 12.84 15.13
rect metal1 12.66 14.95 13.02 15.99
via1 12.84 15.8
vwire metal2 12.84 15.8 18.45 $w2
via1 12.84 18.45

# net G: N3 drain, N4 gate, P8 drain
rect poly 15.84 14.1 19.84 14.61
polycont 17.84 14.43
hwire metal1 13.45 18.59 14.43 0.36
vwire metal1 13.53 14.6 14.61 0.16
via1 18.4 14.43
vwire metal2 18.4 14.43 22.3 $w2

# net PG from N4 and N2 drains
vwire metal1 20.03 13.9 17.03 0.16
vwire metal1 33.73 15.6 17.03 0.16

# net D1: N1 diode and N2 gate
rect poly 23.34 15.8 27.34 16.31
rect poly 29.54 15.8 33.54 16.31
polycont 25.34 16.13
polycont 31.54 16.13
hwire metal1 25.16 31.72 16.13 0.36
vwire metal1 27.53 15.6 16.31 0.16
via1 26.0 16.13
vwire metal2 26.0 16.13 19.05 $w2
via1 26.0 19.05

# tracks between the NMOS and PMOS tiers
hwire metal1 2.07 35.12 16.9 $w1
hwire metal1 3.15 27.84 17.45 $w1
hwire metal1 7.31 30.34 17.95 $w1
hwire metal1 9.0 24.92 18.45 $w1
hwire metal1 9.81 26.19 19.05 $w1

# amplifier input pair in its own well, tied to T
set p_y 18.5
place lvp_w4_l2 P6 2.0 $p_y
place lvp_w4_l2 P5 5.5 $p_y
rect nwell 1.69 18.19 9.6 22.81
ntap 8.6 20.5 9.3 22.3
rect poly 2.34 17.89 4.34 18.4
rect poly 5.84 17.89 7.84 18.4
polycont 3.34 18.07
polycont 6.84 18.07

# P6: gate A, drain PG, source T
rect metal1 3.15 17.26 3.53 18.25
via1 3.4 17.45
vwire metal1 2.15 16.77 18.6 0.16

# P5: gate B, drain D1, source T
rect metal1 6.84 17.88 7.69 18.26
via1 7.5 18.07
vwire metal2 7.5 12.4 18.07 $w2
via1 7.5 12.4
rect metal1 7.84 18.86 8.22 19.24
vwire metal1 8.03 18.7 19.05 0.16
via1 8.03 19.05
hwire metal2 8.03 10.0 19.05 $w2
via1 10.0 19.05

# source bar and well tie (net T)
foreach x {4.53 5.65} {
    vwire metal1 $x 22.4 22.95 0.16
}
rect metal1 4.45 22.69 9.26 22.95
rect metal1 9.0 18.32 9.26 22.95

# hv PMOS under the VCC rail
place hvp_w0p3_l5 P8 12.5 22.7
place hvp_w0p5_l5 P4 19.2 22.5
place hvp_w2p5_l1 P1 27.5 20.5
place hvp_w2p5_l1 P2 30.0 20.5
place hvp_w2p5_l1 P3 32.5 20.5
rect nwell 11.88 19.88 35.42 25.2
ntap 12.5 24.3 34.8 24.9

# sources to VCC
foreach x {12.65 19.35 29.03 31.53 32.65} {
    vwire metal1 $x 22.9 24.1 0.16
}

# P8 and P4 gates to VEE, P8 drain G, P4 drain T
rect poly 12.84 21.9 17.84 22.6
rect poly 19.54 21.9 24.54 22.4
rect poly 12.84 21.9 24.54 22.3
polycont 15.34 22.1
rect metal1 15.15 21.26 15.53 22.28
via1 15.34 21.45
vwire metal2 15.34 13.1 21.45 $w2
via1 15.34 13.1
rect metal1 17.95 22.11 18.59 22.8
via1 18.4 22.3
rect metal1 24.54 21.81 24.92 22.6
via1 24.73 22.0
vwire metal2 24.73 18.45 22.0 $w2
via1 24.73 18.45

# P1, P2, P3 gates (net PG) by one poly bar, drains to their tracks
foreach x {27.84 30.34 32.84} {
    rect poly $x 19.9 [expr {$x + 1.0}] 20.4
}
rect poly 27.84 19.9 35.11 20.3
polycont 34.93 20.1
rect metal1 34.74 19.26 35.12 20.28
via1 34.93 19.45
vwire metal2 34.93 16.9 19.45 $w2
via1 34.93 16.9

foreach {x y} {27.65 17.45  30.15 17.95  34.03 16.0} {
    rect metal1 [expr {$x - 0.19}] 20.11 [expr {$x + 0.19}] 20.6
    via1 $x 20.3
    vwire metal2 $x $y 20.3 $w2
}
via1 27.65 17.45
via1 30.15 17.95
hwire metal2 34.03 39.0 16.0 $w2

# internal net names, for probes and reports
name_net A metal1 3.4 4.5
name_net B metal1 5.0 12.4
name_net E2 metal1 35.78 5.0
name_net C3 metal1 13.0 6.5
name_net PG metal1 20.0 16.9
name_net T metal1 15.0 18.45
name_net D1 metal1 15.0 19.05
name_net G metal1 15.0 14.43

finish
