# REQUAL row template for Magic: every cell script sources this file.
# All sizes are in um. A cell script calls requal::begin, draws its devices
# and wiring with the helpers below, and ends with requal::finish.

namespace eval requal {
    variable site_width 0.48
    variable height 25.2
    variable rail_width 1.2
    variable bias_centre 3.0
    variable bias_width 0.6
    variable grid 0.005

    # substrate tie strip under the VEE rail
    variable tie_bottom 0.3
    variable tie_top 0.9
    variable tie_inset 0.36
    variable cut_inset 0.1

    # Rail bands and the cuts they refuse. The VCC and VEE bands run on
    # past the cell edge, where a flipped row shares the rail.
    variable bands [list \
        VEE -Inf $rail_width {Via1 Via2 Via3} \
        VCC [expr {$height - $rail_width}] Inf {Via1 Via2 Via3} \
        VBN [expr {$bias_centre - $bias_width / 2.0}] [expr {$bias_centre + $bias_width / 2.0}] {Via3}]

    # The block's power grid covers the VCC and VEE bands with Metal2
    # follow pins 2.4 um wide, so our Metal2 keeps the kit's space to a wide
    # line (M2.e, SG13G2 Layout Rules) from both bands.
    variable metal2_bands {VEE VCC}
    variable metal2_space 0.24

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell ""
    variable width 0

    namespace export begin rails ties place rect erase_rect pin name_net signal_pin
    namespace export hwire vwire polycont via1 via2 devices finish ntap
}

proc requal::fail {message} {
    puts stderr "requal: $message"
    exit 1
}

# snap a coordinate to the manufacturing grid
proc requal::snap {value} {
    variable grid
    return [expr {round($value / $grid) * $grid}]
}

proc requal::um {value} {
    return "[snap $value]um"
}

proc requal::rect {layer x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        fail "empty $layer rectangle $x1 $y1 $x2 $y2 in $requal::cell"
    }
    set cut [cut_name $layer]
    if {$cut ne ""} {
        check_cut $cut [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    }
    if {[is_metal2 $layer]} {
        set name Metal2
        if {$cut ne ""} {
            set name "Metal2 of $cut"
        }
        check_metal2 $name [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    }
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Via1 to Via3 by Magic's own type name, so that an alias (m2c, v1) is
# caught too; an empty result for any other layer
proc requal::cut_name {layer} {
    set type [tech layers $layer]
    foreach level {1 2 3} {
        if {$type ne "" && $type eq [tech layers via$level]} {
            return Via$level
        }
    }
    return ""
}

# Metal2 by Magic's own type names, the Via1 and Via2 contacts and the
# Metal2 resistor included
proc requal::is_metal2 {layer} {
    return [expr {[tech layers $layer] in [tech layers allm2]}]
}

# numbers for messages, without float noise
proc requal::show {args} {
    return [join [lmap value $args {format %g $value}] " "]
}

proc requal::band_text {low high} {
    if {$low == -Inf} {
        return "y up to [show $high] um"
    }
    if {$high == Inf} {
        return "y from [show $low] um"
    }
    return "y [show $low] to [show $high] um"
}

# A cut whose square touches a band, even along its edge only, is in it.
# The power grid drops its via arrays anywhere along a rail.
proc requal::check_cut {cut x1 y1 x2 y2} {
    variable bands
    variable cell
    variable grid
    set tolerance [expr {$grid / 10.0}]
    foreach {band low high cuts} $bands {
        if {$cut in $cuts && $y1 <= $high + $tolerance && $y2 >= $low - $tolerance} {
            fail "$cell: $cut cut at [show $x1 $y1 $x2 $y2] is in the $band rail band ([band_text $low $high])"
        }
    }
}

# Metal2 that meets the minimum space exactly, its edge on the edge of the
# grown band, passes.
proc requal::check_metal2 {name x1 y1 x2 y2} {
    variable bands
    variable metal2_bands
    variable metal2_space
    variable cell
    variable grid
    set tolerance [expr {$grid / 10.0}]
    foreach {band low high cuts} $bands {
        if {$band ni $metal2_bands} {
            continue
        }
        set grown_low [expr {$low - $metal2_space}]
        set grown_high [expr {$high + $metal2_space}]
        if {$y1 < $grown_high - $tolerance && $y2 > $grown_low + $tolerance} {
            fail "$cell: $name at [show $x1 $y1 $x2 $y2] is closer than [show $metal2_space] um to the $band rail band ([band_text $low $high])"
        }
    }
}

# Every cut in a band and all Metal2 near the VCC and VEE bands, devices
# and direct paint included. Magic's selection skips paint that only
# touches the search box, so a cut's box reaches one grid step past its
# band. Metal2 on the edge of the grown band, at exactly the minimum space,
# is rightly left out.
proc requal::check_bands {} {
    variable bands
    variable metal2_bands
    variable metal2_space
    variable cell
    variable grid
    select top cell
    expand
    lassign [box values] left bottom right top
    set left [expr {$left - $grid}]
    set right [expr {$right + $grid}]
    foreach {band low high cuts} $bands {
        set y1 [expr {max($low, $bottom) - $grid}]
        set y2 [expr {min($high, $top) + $grid}]
        foreach cut $cuts {
            set found [find_paint [string tolower $cut] $left $y1 $right $y2]
            if {$found ne ""} {
                fail "$cell: $cut cut within [show {*}$found] is in the $band rail band ([band_text $low $high])"
            }
        }

        if {$band ni $metal2_bands} {
            continue
        }
        set y1 [expr {max($low - $metal2_space, $bottom - $grid)}]
        set y2 [expr {min($high + $metal2_space, $top + $grid)}]
        set found [find_paint allm2 $left $y1 $right $y2]
        if {$found ne ""} {
            fail "$cell: Metal2 within [show {*}$found] is closer than [show $metal2_space] um to the $band rail band ([band_text $low $high])"
        }
    }
    select top cell
}

# bounding box of paint in a box
proc requal::find_paint {types x1 y1 x2 y2} {
    if {$y2 <= $y1} {
        return ""
    }
    box [um $x1] [um $y1] [um $x2] [um $y2]
    select area $types
    set found ""
    if {[lindex [what -list] 0] ne ""} {
        set found [select bbox]
    }
    select clear
    return $found
}

proc requal::erase_rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    erase $layer
}

# A pin is a labelled rectangle in the top cell. Its index follows the
# order of the call, which is the order of the schematic's pins.
proc requal::pin {name layer x1 y1 x2 y2 direction use} {
    rect $layer $x1 $y1 $x2 $y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    magic::port make
    magic::port class $direction
    magic::port use $use
}

# A signal pin: a Metal2 bar 0.28 um wide and 2 um long, centred on a
# 0.48 um grid line at x, reached at height y by a Metal1 wire from x_from.
proc requal::signal_pin {name x y x_from width direction} {
    variable site_width
    set tracks [expr {$x / $site_width}]
    if {abs($tracks - round($tracks)) > 1e-6} {
        fail "$requal::cell: pin $name at x = $x is not on the $site_width um grid"
    }
    hwire metal1 $x_from $x $y $width
    rect metal1 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    via1 $x $y
    pin $name metal2 [expr {$x - 0.14}] [expr {$y - 1.0}] [expr {$x + 0.14}] [expr {$y + 1.0}] \
        $direction signal
}

# a label on a rectangle that is already drawn, with no port
proc requal::name_net {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

proc requal::begin {cell sites} {
    variable site_width
    variable height
    variable width
    if {![string is integer -strict $sites] || $sites < 1} {
        fail "$cell: width must be a whole number of sites, got '$sites'"
    }
    set requal::cell $cell
    set width [snap [expr {$sites * $site_width}]]
    load $cell
    units microns
    select top cell
    erase *
    box 0um 0um [um $width] [um $height]
    property FIXED_BBOX [box values]
    return $width
}

# Rails: VCC on top, VEE at the bottom (both Metal1), VBN on Metal3.
proc requal::rails {} {
    variable width
    variable height
    variable rail_width
    variable bias_centre
    variable bias_width
    pin VCC metal1 0 [expr {$height - $rail_width}] $width $height inout power
    pin VEE metal1 0 0 $width $rail_width inout ground
    set half [expr {$bias_width / 2.0}]
    pin VBN metal3 0 [expr {$bias_centre - $half}] $width [expr {$bias_centre + $half}] input analog
}

# Substrate ties under the VEE rail. The diffusion runs to both side
# edges, so abutting cells merge it; the contacts stay inset so that
# cuts of two neighbours never come closer than the contact spacing.
proc requal::ties {} {
    variable width
    variable tie_bottom
    variable tie_top
    variable tie_inset
    variable cut_inset
    rect psubdiff 0 $tie_bottom $width $tie_top
    rect psubdiffcont $tie_inset [expr {$tie_bottom + $cut_inset}] [expr {$width - $tie_inset}] [expr {$tie_top - $cut_inset}]
}

# An n-well tie: diffusion, contacts inset from its edges (Magic draws
# cuts up to the edge of a contact area) and Metal1 over the whole tie.
proc requal::ntap {x1 y1 x2 y2} {
    variable cut_inset
    rect nsubdiff $x1 $y1 $x2 $y2
    rect nsubdiffcont [expr {$x1 + $cut_inset}] [expr {$y1 + $cut_inset}] [expr {$x2 - $cut_inset}] [expr {$y2 - $cut_inset}]
    rect metal1 $x1 $y1 $x2 $y2
}

# Place a device cell (read from the device GDS) with its origin at x y.
proc requal::place {device name x y {orient 0}} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $device $orient child 0 0
    identify $name
    return [instance_box $name]
}

# bounding box of a placed instance, in um
proc requal::instance_box {name} {
    select cell $name
    set values [box values]
    select clear
    set result {}
    foreach v $values {
        lappend result [snap $v]
    }
    return $result
}

# straight wires by centre line
proc requal::hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc requal::vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# poly contact, 0.36 um square, centred on x y
proc requal::polycont {x y} {
    rect pc [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
}

# vias; each call draws a square cut with its own enclosures
proc requal::via1 {x y} {
    rect via1 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
}

proc requal::via2 {x y} {
    rect via2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
}

# Read the device cells that a layout uses. They are KLayout PCell
# results and are kept as they are in the GDS that Magic writes.
proc requal::devices {names} {
    variable root
    gds readonly true
    gds rescale false
    foreach name $names {
        set path [file join $root build gds dev $name.gds]
        if {![file exists $path]} {
            fail "device $name has no GDS at build/gds/dev/$name.gds (run make devices)"
        }
        gds read $path
    }
}

proc requal::finish {} {
    variable cell
    variable root
    load $cell
    check_bands
    select top cell
    file mkdir [file join $root build gds]
    set gds [file join $root build gds $cell.gds]
    set temporary $gds.part
    gds write $temporary
    file rename -force $temporary $gds
}
