# Rail-current check of a routed block of REQUAL row cells.
# Each VCC or VEE rail, on Metal1 alone or on Metal1 and a Metal2 follow pin stitched to it by
# Via1, is cut into segments at the via stacks that join its top layer to its straps. Every
# cell's static branch currents are shared between the two nearest stacks in inverse proportion
# to distance, and the layers of a rail share a segment's current by their conductance. Each
# layer of a segment is held to its current per um of width, each stack to 0.4 mA a cut, and
# every um of the Via1 stitching to 0.4 mA a cut for Metal2's share of what enters there.

namespace eval rails {
    variable program rails.tcl
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Sheet resistances in mOhm/sq (min, typ, max) and current limits, from the SG13G2 Process
    # Specification, sections 2.13 Resistances, Line Width Deltas, Temperature Coefficients and
    # 2.15 Maximum Current Densities
    variable sheet_resistance {Metal1 {85 110 135} Metal2 {73 88 103}}
    variable milliamps_per_um {Metal1 1.0 Metal2 2.0}
    variable milliamps_per_cut 0.4

    # layer stack, bottom up
    variable metals {Metal1 Metal2 Metal3 Metal4 Metal5 TopMetal1 TopMetal2}
    variable cut_layers {Via1 Via2 Via3 Via4 TopVia1 TopVia2}

    variable supplies {VCC VEE}
    variable orientations {N S E W FN FS FE FW}

    # Positions closer than this many database units count as equal.
    variable tolerance 1e-6

    # DEF reader state
    variable tokens {}
    variable lines {}
    variable at 0
    variable def_file ""
}

proc rails::fail {message} {
    return -code error -errorcode {RAILS INPUT} $message
}

proc rails::read_text {path what} {
    if {![file exists $path]} {
        fail "$what '$path' does not exist"
    }
    if {![file isfile $path] || ![file readable $path]} {
        fail "$what '$path' is not a readable file"
    }
    if {[catch {
        set channel [open $path r]
        fconfigure $channel -encoding utf-8
        set text [read $channel]
        close $channel
    } message]} {
        fail "$what '$path' cannot be read: $message"
    }
    return $text
}

proc rails::is_number {text} {
    expr {[string is double -strict $text] && ![string match -nocase *n* $text]}
}

proc rails::um {dbu units} {
    format %.3f [expr {double($dbu) / $units}]
}

# DEF tokens

proc rails::tokenize {text path} {
    variable tokens {}
    variable lines {}
    variable at 0
    variable def_file $path
    set number 0
    foreach line [split $text \n] {
        incr number
        foreach token [regexp -all -inline {"[^"]*"|\S+} $line] {
            if {[string index $token 0] eq "#"} {
                break
            }
            lappend tokens $token
            lappend lines $number
        }
    }
}

# line of the last token read
proc rails::line {} {
    variable lines
    variable at
    lindex $lines [expr {$at - 1}]
}

proc rails::def_fail {message} {
    variable def_file
    fail "DEF '$def_file' line [line]: $message"
}

proc rails::peek {{ahead 0}} {
    variable tokens
    variable at
    lindex $tokens [expr {$at + $ahead}]
}

proc rails::next {} {
    variable tokens
    variable at
    variable def_file
    if {$at >= [llength $tokens]} {
        fail "DEF '$def_file' ends before END DESIGN"
    }
    set token [lindex $tokens $at]
    incr at
    return $token
}

proc rails::expect {word} {
    set token [next]
    if {$token ne $word} {
        def_fail "expected '$word', found '$token'"
    }
}

# Whole numbers are scanned as decimals, since expr reads 010 as octal.
proc rails::whole {token} {
    if {![regexp {^[-+]?[0-9]+$} $token]} {
        return ""
    }
    scan $token %d
}

proc rails::integer {} {
    set token [next]
    set value [whole $token]
    if {$value eq ""} {
        def_fail "expected a whole number, found '$token'"
    }
    return $value
}

proc rails::count {} {
    set value [integer]
    if {$value < 0} {
        def_fail "a count of $value"
    }
    expect ";"
    return $value
}

# one routing point
proc rails::point {{previous {}}} {
    expect "("
    set values {}
    foreach axis {0 1} {
        set token [next]
        if {$token eq "*" && $previous ne ""} {
            lappend values [lindex $previous $axis]
        } elseif {[whole $token] ne ""} {
            lappend values [whole $token]
        } else {
            def_fail "expected a coordinate, found '$token'"
        }
    }
    set token [next]
    if {$token eq ")"} {
        lappend values 0
        return $values
    }
    if {[whole $token] ne ""} {
        lappend values [whole $token]
    } else {
        def_fail "expected ')' or an extension, found '$token'"
    }
    expect ")"
    return $values
}

proc rails::skip_statement {} {
    while {[next] ne ";"} {}
}

proc rails::skip_section {name} {
    while {!([next] eq "END" && [peek] eq $name)} {}
    next
}

# rest of an option
proc rails::skip_option {} {
    while {[peek] ni {+ ;}} {
        next
    }
}

# DEF sections

proc rails::read_def {path} {
    variable supplies
    tokenize [read_text $path DEF] $path
    set def [dict create path $path vias {} components {} wires {} placements {} nets {}]
    set sections {}
    while 1 {
        set keyword [next]
        switch -- $keyword {
            VERSION - DIVIDERCHAR - BUSBITCHARS - DESIGN - TECHNOLOGY - HISTORY -
            DIEAREA - ROW - TRACKS - GCELLGRID - COMPONENTMASKSHIFT {
                skip_statement
            }
            UNITS {
                expect DISTANCE
                expect MICRONS
                set units [integer]
                if {$units <= 0} {
                    def_fail "UNITS DISTANCE MICRONS $units"
                }
                expect ";"
                dict set def units $units
            }
            VIAS {
                dict set def vias [read_vias]
            }
            COMPONENTS {
                dict set def components [read_components]
            }
            SPECIALNETS {
                read_specialnets def
            }
            PROPERTYDEFINITIONS - NONDEFAULTRULES - REGIONS - PINS - PINPROPERTIES -
            BLOCKAGES - FILLS - NETS - GROUPS - SCANCHAINS - SLOTS - STYLES - EXTENSIONS {
                skip_section $keyword
            }
            END {
                expect DESIGN
                break
            }
            default {
                def_fail "'$keyword' is not a DEF statement"
            }
        }
        lappend sections $keyword
    }

    foreach section {UNITS VIAS COMPONENTS SPECIALNETS} {
        if {$section ni $sections} {
            fail "DEF '$path' has no $section section"
        }
    }
    foreach net $supplies {
        if {$net ni [dict get $def nets]} {
            fail "DEF '$path' has no special net $net"
        }
    }
    return $def
}

proc rails::read_vias {} {
    set expected [count]
    set vias [dict create]
    while {[peek] ne "END"} {
        expect "-"
        set name [next]
        set via [dict create line [line] rects {} rowcol {1 1} origin {0 0} offset {0 0 0 0}]
        while {[set token [next]] ne ";"} {
            if {$token ne "+"} {
                def_fail "via $name: expected '+' or ';', found '$token'"
            }
            set key [next]
            switch -- $key {
                VIARULE - PATTERNNAME {
                    next
                }
                CUTSIZE - CUTSPACING - ROWCOL - ORIGIN {
                    dict set via [string tolower $key] [list [integer] [integer]]
                }
                ENCLOSURE - OFFSET {
                    dict set via [string tolower $key] [list [integer] [integer] [integer] [integer]]
                }
                LAYERS {
                    dict set via layers [list [next] [next] [next]]
                }
                RECT {
                    set layer [next]
                    if {[peek] eq "+"} {
                        next
                        expect MASK
                        integer
                    }
                    set first [point]
                    set second [point]
                    dict lappend via rects [list $layer {*}[lrange $first 0 1] {*}[lrange $second 0 1]]
                }
                default {
                    def_fail "via $name: '+ $key' is not read"
                }
            }
        }
        if {[dict exists $vias $name]} {
            def_fail "via $name is defined twice"
        }
        dict set vias $name $via
    }
    expect END
    expect VIAS
    if {[dict size $vias] != $expected} {
        def_fail "VIAS announces $expected vias and holds [dict size $vias]"
    }
    return $vias
}

proc rails::read_components {} {
    variable orientations
    set expected [count]
    set components {}
    while {[peek] ne "END"} {
        expect "-"
        set name [next]
        set cell [next]
        set placement ""
        while {[set token [next]] ne ";"} {
            if {$token ne "+"} {
                def_fail "component $name: expected '+' or ';', found '$token'"
            }
            set key [next]
            switch -- $key {
                PLACED - FIXED - COVER {
                    lassign [point] x y
                    set orientation [next]
                    if {$orientation ni $orientations} {
                        def_fail "component $name: '$orientation' is not an orientation"
                    }
                    set placement [list $x $y $orientation]
                }
                UNPLACED {
                    set placement ""
                }
                default {
                    skip_option
                }
            }
        }
        if {$placement eq ""} {
            def_fail "component $name is not placed"
        }
        lappend components [list $name $cell {*}$placement]
    }
    expect END
    expect COMPONENTS
    if {[llength $components] != $expected} {
        def_fail "COMPONENTS announces $expected components and holds [llength $components]"
    }
    return $components
}

proc rails::read_specialnets {name} {
    upvar 1 $name def
    variable supplies
    set expected [count]
    set found 0
    while {[peek] ne "END"} {
        expect "-"
        set net [next]
        incr found
        if {$net ni $supplies} {
            skip_statement
            continue
        }
        if {$net in [dict get $def nets]} {
            def_fail "special net $net is given twice"
        }
        dict lappend def nets $net

        # connections
        while {[peek] eq "("} {
            next
            while {[set token [next]] ne ")"} {
                if {$token eq ";"} {
                    def_fail "special net $net: a connection has no ')'"
                }
            }
        }

        while {[set token [next]] ne ";"} {
            if {$token ne "+"} {
                def_fail "special net $net: expected '+' or ';', found '$token'"
            }
            set key [next]
            switch -- $key {
                ROUTED - FIXED - COVER {
                    read_wiring def $net
                }
                SHIELD - RECT - POLYGON - VIA {
                    def_fail "special net $net: '+ $key' is not read"
                }
                default {
                    skip_option
                }
            }
        }
    }
    expect END
    expect SPECIALNETS
    if {$found != $expected} {
        def_fail "SPECIALNETS announces $expected nets and holds $found"
    }
}

# special wiring paths
# A path is read as points joined by wire, with at most one via, at its
# last point, which is all that OpenROAD writes.
proc rails::read_wiring {name net} {
    upvar 1 $name def
    variable orientations
    while 1 {
        set layer [next]
        if {$layer eq "+"} {
            def_fail "special net $net: '+ [peek]' in special wiring is not read"
        }
        set line [line]
        set width [integer]
        while {[peek] eq "+" && [peek 1] in {SHAPE MASK STYLE}} {
            next
            switch -- [next] {
                SHAPE {
                    next
                }
                MASK {
                    integer
                }
                STYLE {
                    def_fail "special net $net: '+ STYLE' is not read"
                }
            }
        }

        set points {}
        set via ""
        while {[peek] ni {NEW + ;}} {
            if {[peek] eq "MASK"} {
                next
                integer
                continue
            }
            if {$via ne ""} {
                def_fail "special net $net: a path that goes on after its via $via is not read"
            }
            if {[peek] eq "("} {
                lappend points [point [lindex $points end]]
                continue
            }
            set via [next]
            if {[llength $points] == 0} {
                def_fail "special net $net: via $via has no point"
            }
            if {[peek] in $orientations && [set orientation [next]] ne "N"} {
                def_fail "special net $net: via $via turned $orientation is not read"
            }
            set array {1 1 0 0}
            if {[peek] eq "DO"} {
                next
                set columns [integer]
                expect BY
                set rows [integer]
                expect STEP
                set array [list $columns $rows [integer] [integer]]
                if {$columns < 1 || $rows < 1} {
                    def_fail "special net $net: via $via DO $columns BY $rows"
                }
            }
            lassign [lindex $points end] x y
            dict lappend def placements [list $net $via $x $y {*}$array $line]
        }

        if {[llength $points] == 0} {
            def_fail "special net $net: a $layer path with no point"
        }
        if {[llength $points] == 1 && $via eq ""} {
            def_fail "special net $net: a $layer path of one point and no via"
        }
        if {[llength $points] > 1 && $width <= 0} {
            def_fail "special net $net: a $layer wire of width $width"
        }
        for {set i 1} {$i < [llength $points]} {incr i} {
            lassign [lindex $points [expr {$i - 1}]] x1 y1 extension1
            lassign [lindex $points $i] x2 y2 extension2
            if {$x1 != $x2 && $y1 != $y2} {
                def_fail "special net $net: a diagonal $layer wire is not read"
            }
            if {$x1 == $x2 && $y1 == $y2} {
                def_fail "special net $net: a $layer wire of no length"
            }
            dict lappend def wires [list $net $layer $x1 $y1 $extension1 $x2 $y2 $extension2 $width $line]
        }

        if {[peek] ne "NEW"} {
            return
        }
        next
    }
}

# wire rectangle
proc rails::wire_rect {wire} {
    lassign $wire net layer x1 y1 extension1 x2 y2 extension2 width
    set half [expr {$width / 2.0}]
    if {$y1 == $y2} {
        if {$x1 > $x2} {
            lassign [list $x2 $extension2 $x1 $extension1] x1 extension1 x2 extension2
        }
        return [list $layer [expr {$x1 - $extension1}] [expr {$y1 - $half}] \
            [expr {$x2 + $extension2}] [expr {$y1 + $half}]]
    }
    if {$y1 > $y2} {
        lassign [list $y2 $extension2 $y1 $extension1] y1 extension1 y2 extension2
    }
    return [list $layer [expr {$x1 - $half}] [expr {$y1 - $extension1}] \
        [expr {$x1 + $half}] [expr {$y2 + $extension2}]]
}

# cut level, cuts, footprint and cuts at each x
proc rails::via_shape {vias name} {
    variable metals
    variable cut_layers
    if {![dict exists $vias $name]} {
        fail "via $name is not defined in the DEF's VIAS section"
    }
    set via [dict get $vias $name]
    set where "via $name (defined on line [dict get $via line])"

    if {[dict exists $via layers]} {
        foreach key {cutsize cutspacing enclosure} {
            if {![dict exists $via $key]} {
                fail "$where: a generated via with no [string toupper $key]"
            }
        }
        if {[dict get $via rects] ne ""} {
            fail "$where: both LAYERS and RECT"
        }
        lassign [dict get $via layers] bottom cut top
        set level [lsearch -exact $cut_layers $cut]
        if {$level < 0} {
            fail "$where: '$cut' is not one of the cut layers $cut_layers"
        }
        if {$bottom ne [lindex $metals $level] || $top ne [lindex $metals $level+1]} {
            fail "$where: $cut lies between [lindex $metals $level] and [lindex $metals $level+1], not $bottom and $top"
        }
        lassign [dict get $via cutsize] cut_x cut_y
        lassign [dict get $via cutspacing] space_x space_y
        lassign [dict get $via enclosure] enclose_x enclose_y
        lassign [dict get $via rowcol] rows columns
        lassign [dict get $via origin] origin_x origin_y
        lassign [dict get $via offset] offset_x offset_y
        if {$rows < 1 || $columns < 1} {
            fail "$where: ROWCOL $rows $columns"
        }
        set half_x [expr {($columns * $cut_x + ($columns - 1) * $space_x) / 2.0 + $enclose_x}]
        set half_y [expr {($rows * $cut_y + ($rows - 1) * $space_y) / 2.0 + $enclose_y}]
        set centre_x [expr {$origin_x + $offset_x}]
        set centre_y [expr {$origin_y + $offset_y}]
        set pitch [expr {$cut_x + $space_x}]
        set first [expr {$origin_x - ($columns - 1) * $pitch / 2.0}]
        set places {}
        for {set column 0} {$column < $columns} {incr column} {
            lappend places [expr {$first + $column * $pitch}] $rows
        }
        return [list $level [expr {$rows * $columns}] \
            [list [expr {$centre_x - $half_x}] [expr {$centre_y - $half_y}] \
                [expr {$centre_x + $half_x}] [expr {$centre_y + $half_y}]] $places]
    }

    set rects [dict get $via rects]
    if {$rects eq ""} {
        fail "$where: neither LAYERS nor RECT"
    }
    set levels [lsort -unique [lmap rect $rects {
        set level [lsearch -exact $cut_layers [lindex $rect 0]]
        if {$level < 0} continue
        set level
    }]]
    if {[llength $levels] != 1} {
        fail "$where: [llength $levels] cut layers, where a via has one"
    }
    set level [lindex $levels 0]
    set cut [lindex $cut_layers $level]
    set cuts 0
    set places {}
    set boxes [dict create]
    foreach rect $rects {
        lassign $rect layer x1 y1 x2 y2
        if {$layer eq $cut} {
            incr cuts
            lappend places [expr {($x1 + $x2) / 2.0}] 1
        } elseif {$layer ni [lrange $metals $level $level+1]} {
            fail "$where: $layer does not belong to a $cut via"
        }
        set box [list $x1 $y1 $x2 $y2]
        if {[dict exists $boxes $layer]} {
            set box [union [dict get $boxes $layer] $box]
        }
        dict set boxes $layer $box
    }

    # footprint on the lower metal, or of the cuts where it has none
    set bottom [lindex $metals $level]
    return [list $level $cuts [dict get $boxes [expr {[dict exists $boxes $bottom] ? $bottom : $cut}]] $places]
}

proc rails::union {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    list [expr {min($ax1, $bx1, $ax2, $bx2)}] [expr {min($ay1, $by1, $ay2, $by2)}] \
        [expr {max($ax1, $bx1, $ax2, $bx2)}] [expr {max($ay1, $by1, $ay2, $by2)}]
}

# via placements
# A DO array counts as one placement that holds all its cuts. The last item
# of each is the x of every column of cuts with its count.
proc rails::placements {def} {
    set shapes [dict create]
    set result {}
    foreach placement [dict get $def placements] {
        lassign $placement net name x y columns rows step_x step_y line
        if {![dict exists $shapes $name]} {
            if {[catch {via_shape [dict get $def vias] $name} shape]} {
                fail "DEF '[dict get $def path]' line $line: $shape"
            }
            dict set shapes $name $shape
        }
        lassign [dict get $shapes $name] level cuts box places
        lassign $box bx1 by1 bx2 by2
        set far_x [expr {$x + ($columns - 1) * $step_x}]
        set far_y [expr {$y + ($rows - 1) * $step_y}]
        lassign [union [list [expr {$x + $bx1}] [expr {$y + $by1}] [expr {$x + $bx2}] [expr {$y + $by2}]] \
            [list [expr {$far_x + $bx1}] [expr {$far_y + $by1}] [expr {$far_x + $bx2}] [expr {$far_y + $by2}]]] \
            x1 y1 x2 y2
        set cut_columns {}
        for {set column 0} {$column < $columns} {incr column} {
            foreach {place count} $places {
                lappend cut_columns [expr {double($x + $column * $step_x + $place)}] [expr {$count * $rows}]
            }
        }
        lappend result [list $net $level [expr {$cuts * $columns * $rows}] $x1 $y1 $x2 $y2 \
            [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] $cut_columns]
    }
    return $result
}

# rails as {net y width left right metal2_width}
# Touching Metal1 pieces of one net, height and width make one rail. Metal2
# of the net at the same height over it must cover all of it, and its width
# is 0 where there is none.
proc rails::find_rails {def} {
    variable tolerance
    set pieces {}
    foreach wire [dict get $def wires] {
        lassign $wire net layer x1 y1 - x2 y2 - width line
        if {$layer ne "Metal1"} {
            continue
        }
        if {$y1 != $y2} {
            fail "DEF '[dict get $def path]' line $line: a Metal1 wire of $net that is not horizontal is not read"
        }
        lassign [wire_rect $wire] - left - right -
        lappend pieces [list $net $y1 $width $left $right $line]
    }
    set rails {}
    foreach piece [lsort -real -index 3 $pieces] {
        lassign $piece net y width left right line
        set joined 0
        for {set i 0} {$i < [llength $rails]} {incr i} {
            lassign [lindex $rails $i] rail_net rail_y rail_width rail_left rail_right
            if {$rail_net ne $net || $rail_y != $y || $left > $rail_right || $right < $rail_left} {
                continue
            }
            if {$rail_width != $width} {
                fail "DEF '[dict get $def path]' line $line: a Metal1 wire of $net at y $y is $width wide on a rail $rail_width wide"
            }
            lset rails $i 4 [expr {max($rail_right, $right)}]
            set joined 1
            break
        }
        if {!$joined} {
            lappend rails [list $net $y $width $left $right]
        }
    }

    # Metal2 follow pins
    set metal2_widths [dict create]
    set covers [dict create]
    foreach wire [dict get $def wires] {
        lassign $wire net layer x1 y1 - x2 y2 - width line
        if {$layer ne "Metal2" || $y1 != $y2} {
            continue
        }
        lassign [wire_rect $wire] - left - right -
        for {set i 0} {$i < [llength $rails]} {incr i} {
            lassign [lindex $rails $i] rail_net rail_y - rail_left rail_right
            if {$rail_net ne $net || $rail_y != $y1 || $left >= $rail_right || $right <= $rail_left} {
                continue
            }
            if {[dict exists $metal2_widths $i] && [dict get $metal2_widths $i] != $width} {
                fail "DEF '[dict get $def path]' line $line: a Metal2 wire of $net at y $y1 is $width wide\
                    over a rail whose Metal2 is [dict get $metal2_widths $i] wide"
            }
            dict set metal2_widths $i $width
            dict lappend covers $i [list [expr {max($left, $rail_left)}] [expr {min($right, $rail_right)}]]
        }
    }
    for {set i 0} {$i < [llength $rails]} {incr i} {
        if {![dict exists $covers $i]} {
            lset rails $i end+1 0
            continue
        }
        lassign [lindex $rails $i] net y - left right
        set reached $left
        set bare ""
        foreach piece [lsort -real -index 0 [dict get $covers $i]] {
            lassign $piece from to
            if {$from > $reached + $tolerance} {
                set bare [list $reached $from]
                break
            }
            set reached [expr {max($reached, $to)}]
        }
        if {$bare eq "" && $reached < $right - $tolerance} {
            set bare [list $reached $right]
        }
        if {$bare ne ""} {
            set units [dict get $def units]
            lassign $bare from to
            fail "DEF '[dict get $def path]': Metal2 over the $net rail at y [um $y $units] leaves x [um $from $units]\
                to [um $to $units] bare, and a rail partly on Metal2 is not read"
        }
        lset rails $i end+1 [dict get $metal2_widths $i]
    }
    return [lsort -real -index 1 [lsort -index 0 $rails]]
}

# strap contacts of a rail
# Placements on the rail of the via above its top layer, Via1 on Metal1 and
# Via2 on Metal2, whose footprints touch make one contact. A via above counts
# toward it where its centre falls within that footprint. Via1 under Metal2
# is the rail's stitching and belongs to no contact.
proc rails::find_contacts {rail placements rects} {
    variable metals
    variable cut_layers
    variable tolerance
    lassign $rail net y width left right metal2_width
    set low [expr {$y - $width / 2.0}]
    set high [expr {$y + $width / 2.0}]
    set bottom [expr {$metal2_width > 0 ? 1 : 0}]

    set landings {}
    foreach placement $placements {
        lassign $placement via_net level cuts x1 y1 x2 y2 centre_x centre_y
        if {$via_net eq $net && $level == $bottom && $centre_y >= $low && $centre_y <= $high
                && $centre_x >= $left && $centre_x <= $right} {
            lappend landings $placement
        }
    }
    set groups {}
    foreach landing [lsort -real -index 3 $landings] {
        lassign $landing - - - x1 - x2
        if {[llength $groups] > 0 && $x1 <= [lindex $groups end 1] + $tolerance} {
            lset groups end 1 [expr {max([lindex $groups end 1], $x2)}]
        } else {
            lappend groups [list $x1 $x2]
        }
    }

    set contacts {}
    set dead {}
    foreach group $groups {
        lassign $group x1 x2
        set x [expr {($x1 + $x2) / 2.0}]
        set cuts [lrepeat [llength $cut_layers] 0]
        foreach placement $placements {
            lassign $placement via_net level count - - - - centre_x centre_y
            if {$via_net eq $net && $level >= $bottom && $centre_x >= $x1 - $tolerance
                    && $centre_x <= $x2 + $tolerance && $centre_y >= $low && $centre_y <= $high} {
                lset cuts $level [expr {[lindex $cuts $level] + $count}]
            }
        }

        # The stack rises to the highest metal that holds a strap of the net
        # over the contact and has a via of the contact below it.
        set top $bottom
        for {set level $bottom} {$level < [llength $cut_layers]} {incr level} {
            if {[lindex $cuts $level] == 0} {
                continue
            }
            set metal [lindex $metals $level+1]
            foreach rect [dict get $rects $net] {
                lassign $rect layer rx1 ry1 rx2 ry2
                if {$layer eq $metal && $x >= $rx1 && $x <= $rx2 && $y >= $ry1 && $y <= $ry2} {
                    set top [expr {$level + 1}]
                    break
                }
            }
        }
        if {$top == $bottom} {
            lappend dead $x
            continue
        }
        set stack {}
        for {set level $bottom} {$level < $top} {incr level} {
            lappend stack [lindex $cut_layers $level] [lindex $cuts $level]
        }
        lappend contacts [dict create x $x cuts $stack top [lindex $metals $top]]
    }
    return [list $contacts $dead]
}

# cell size from its LEF
proc rails::read_lef {directory cell} {
    set path [file join $directory $cell.lef]
    set text [read_text $path "LEF of $cell"]
    set inside 0
    set size ""
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {$words eq [list MACRO $cell]} {
            set inside 1
        } elseif {$inside && $words eq [list END $cell]} {
            break
        } elseif {$inside && [lindex $words 0] eq "SIZE"} {
            lassign $words - width by height semicolon
            if {$by ne "BY" || $semicolon ne ";" || ![is_number $width] || ![is_number $height]
                    || $width <= 0 || $height <= 0} {
                fail "LEF '$path': '[string trim $line]' is not SIZE WIDTH BY HEIGHT ;"
            }
            set size [list $width $height]
        } elseif {$inside && [lindex $words 0] eq "ORIGIN"
                && !([lindex $words 1] == 0 && [lindex $words 2] == 0)} {
            fail "LEF '$path': MACRO $cell has its ORIGIN off 0 0, which is not read"
        }
    }
    if {!$inside} {
        fail "LEF '$path' has no MACRO $cell"
    }
    if {$size eq ""} {
        fail "LEF '$path': MACRO $cell has no SIZE"
    }
    return $size
}

# branch currents of a cell
# A line of cells/CELL/CELL.rails is RAIL X MA NAME, with X in um in the
# cell's own unflipped coordinates. X may be a braced pair of places for a
# current that flows at one or the other by state, and the check charges it
# where it does worse.
proc rails::read_table {directory cell width} {
    variable supplies
    set path [file join $directory $cell $cell.rails]
    if {![file exists $path]} {
        fail "cell $cell has no table of branch currents ('$path' does not exist)"
    }
    set text [read_text $path "table of $cell"]
    set branches {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set where "table '$path' line $number"
        if {[catch {llength $line} size] || $size != 4} {
            fail "$where: expected RAIL X MA NAME, found '$line'"
        }
        lassign $line rail places current name
        if {$rail ni $supplies} {
            fail "$where: rail '$rail' is not VCC or VEE"
        }
        if {[llength $places] ni {1 2}} {
            fail "$where: X is one place or a braced pair, found '$places'"
        }
        foreach x $places {
            if {![is_number $x] || $x < 0 || $x > $width} {
                fail "$where: place '$x' is not a number from 0 to the cell width $width"
            }
        }
        if {![is_number $current] || $current <= 0} {
            fail "$where: current '$current' is not a positive number of mA"
        }
        lappend branches [list $rail $places $current $name]
    }
    return $branches
}

# rail edges and mirroring
proc rails::edges {orientation y height} {
    set top [expr {$y + $height}]
    switch -- $orientation {
        N {return [list $top $y 0]}
        FN {return [list $top $y 1]}
        FS {return [list $y $top 0]}
        S {return [list $y $top 1]}
    }
    fail "orientation $orientation is not a row orientation (N, FN, FS or S)"
}

# branches on each rail
proc rails::place_branches {def rails lef_directory table_directory} {
    set units [dict get $def units]
    set sizes [dict create]
    set tables [dict create]
    set loads [dict create]
    foreach component [dict get $def components] {
        lassign $component name cell x y orientation
        if {![dict exists $sizes $cell]} {
            dict set sizes $cell [read_lef $lef_directory $cell]
            dict set tables $cell [read_table $table_directory $cell [lindex [dict get $sizes $cell] 0]]
        }
        lassign [dict get $sizes $cell] width height
        if {[catch {edges $orientation $y [expr {round($height * $units)}]} edge]} {
            fail "component $name ($cell): $edge"
        }
        lassign $edge vcc_y vee_y mirrored
        foreach branch [dict get $tables $cell] {
            lassign $branch net places current label
            set edge_y [expr {$net eq "VCC" ? $vcc_y : $vee_y}]
            set block_places [lmap place $places {
                expr {$x + ($mirrored ? $width - $place : $place) * $units}
            }]
            set found -1
            for {set i 0} {$i < [llength $rails]} {incr i} {
                lassign [lindex $rails $i] rail_net rail_y rail_width left right
                if {$rail_net ne $net || abs($edge_y - $rail_y) > $rail_width / 2.0} {
                    continue
                }
                set inside 1
                foreach place $block_places {
                    if {$place < $left || $place > $right} {
                        set inside 0
                    }
                }
                if {$inside} {
                    set found $i
                    break
                }
            }
            if {$found < 0} {
                fail "component $name ($cell, $orientation): no $net rail at y [um $edge_y $units]\
                    under branch $label at x [join [lmap place $block_places {um $place $units}] { or }]"
            }
            dict lappend loads $found [list $block_places $current]
        }
    }
    return $loads
}

# branch share at a contact
proc rails::feed {xs k place current} {
    variable tolerance
    set x [lindex $xs $k]
    set last [expr {[llength $xs] - 1}]
    if {abs($place - $x) <= $tolerance} {
        return $current
    }
    if {$place < $x} {
        if {$k == 0} {
            return $current
        }
        set before [lindex $xs $k-1]
        if {$place > $before + $tolerance} {
            return [expr {$current * ($place - $before) / ($x - $before)}]
        }
        return 0.0
    }
    if {$k == $last} {
        return $current
    }
    set after [lindex $xs $k+1]
    if {$place < $after - $tolerance} {
        return [expr {$current * ($after - $place) / ($after - $x)}]
    }
    return 0.0
}

# current over limit
proc rails::ratio {current limit} {
    if {$limit > 0} {
        return [expr {$current / $limit}]
    }
    if {$current > 0} {
        return Inf
    }
    return 0.0
}

# layers of a rail as {layer width share limit}, width in um
# Each layer takes its largest share, its own sheet resistance at the
# minimum and the other layer's at the maximum.
proc rails::rail_layers {width metal2_width units} {
    variable sheet_resistance
    variable milliamps_per_um
    set width1 [expr {$width / double($units)}]
    set limit1 [expr {$width1 * [dict get $milliamps_per_um Metal1]}]
    if {$metal2_width == 0} {
        return [list [list Metal1 $width1 1.0 $limit1]]
    }
    set width2 [expr {$metal2_width / double($units)}]
    set limit2 [expr {$width2 * [dict get $milliamps_per_um Metal2]}]
    lassign [dict get $sheet_resistance Metal1] lowest1 - highest1
    lassign [dict get $sheet_resistance Metal2] lowest2 - highest2
    set share1 [expr {$width1 / $lowest1 / ($width1 / $lowest1 + $width2 / $highest2)}]
    set share2 [expr {$width2 / $lowest2 / ($width2 / $lowest2 + $width1 / $highest1)}]
    list [list Metal1 $width1 $share1 $limit1] [list Metal2 $width2 $share2 $limit2]
}

# Via1 stitching of a rail with Metal2
# Every um of the rail must hold a cut, and cuts enough for the part of the
# branch current entering within that um that goes on in Metal2, at
# Metal2's largest share. The Metal1 share stays in Metal1. A window of one
# um that holds a place is tried at each x where a cut or a place enters or
# leaves it, and between. The result holds the worst window as
# {net y a b current cuts limit ratio} and the misses.
proc rails::stitching {rail placements branches units share} {
    variable milliamps_per_cut
    variable tolerance
    lassign $rail net y width left right
    set low [expr {$y - $width / 2.0}]
    set high [expr {$y + $width / 2.0}]
    set rail_y [um $y $units]

    # cuts at each x
    set counts [dict create]
    foreach placement $placements {
        lassign $placement via_net level - - - - - centre_x centre_y columns
        if {$via_net ne $net || $level != 0 || $centre_y < $low || $centre_y > $high
                || $centre_x < $left || $centre_x > $right} {
            continue
        }
        foreach {x count} $columns {
            dict incr counts $x $count
        }
    }
    if {[dict size $counts] == 0} {
        return [dict create worst {} misses [list "$net rail at y $rail_y has no Via1 stitching between its Metal1 and Metal2"]]
    }
    set xs [lsort -real [dict keys $counts]]
    set sums {0}
    foreach x $xs {
        lappend sums [expr {[lindex $sums end] + [dict get $counts $x]}]
    }

    set misses {}
    set previous $left
    foreach x [concat $xs [list $right]] {
        if {$x - $previous > $units + $tolerance} {
            lappend misses "Via1 stitching of $net rail at y $rail_y has no cut from x [um $previous $units] to [um $x $units]"
        }
        set previous $x
    }

    # windows
    set places [lsort -real [concat {*}[lmap branch $branches {lindex $branch 0}]]]
    set last [expr {max($left, $right - $units)}]
    set windows {}
    foreach place $places {
        set from [expr {max($left, $place - $units)}]
        set to [expr {min($last, $place)}]
        set marks [list $from $to]
        set i [expr {max(0, [lsearch -bisect -real $xs [expr {$from - $tolerance}]])}]
        for {} {$i < [llength $xs] && [lindex $xs $i] <= $to + $units + $tolerance} {incr i} {
            lappend marks [lindex $xs $i] [expr {[lindex $xs $i] - $units}]
        }
        foreach other $places {
            lappend marks $other [expr {$other - $units}]
        }
        set marks [lsort -real -unique [lmap mark $marks {
            if {$mark < $from || $mark > $to} continue
            set mark
        }]]
        set between [lmap a [lrange $marks 0 end-1] b [lrange $marks 1 end] {expr {($a + $b) / 2.0}}]
        foreach w [concat $marks $between] {
            set end [expr {$w + $units}]
            set cuts [expr {[lindex $sums [lsearch -bisect -real $xs [expr {$end + $tolerance}]]+1]
                - [lindex $sums [lsearch -bisect -real $xs [expr {$w - $tolerance}]]+1]}]
            set current 0.0
            foreach branch $branches {
                lassign $branch branch_places load
                foreach branch_place $branch_places {
                    if {$branch_place >= $w - $tolerance && $branch_place <= $end + $tolerance} {
                        set current [expr {$current + $load * $share}]
                        break
                    }
                }
            }
            set limit [expr {$cuts * $milliamps_per_cut}]
            lappend windows [list $net $rail_y $w $end $current $cuts $limit [ratio $current $limit]]
        }
    }

    set worst {}
    foreach window $windows {
        if {$worst eq "" || [lindex $window 7] > [lindex $worst 7]} {
            set worst $window
        }
    }

    # Overlapping windows over their limits make one miss, that of the worst.
    set over [lmap window $windows {
        lassign $window - - - - current - limit
        if {$current <= $limit + 1e-9} continue
        set window
    }]
    set groups {}
    foreach window [lsort -real -index 2 $over] {
        if {[llength $groups] > 0 && [lindex $window 2] <= [lindex $groups end end 3] + $tolerance} {
            lset groups end end+1 $window
        } else {
            lappend groups [list $window]
        }
    }
    foreach group $groups {
        lassign [lindex [lsort -real -decreasing -index 7 $group] 0] - - a b current cuts limit
        lappend misses [format "Via1 stitching of %s rail at y %s, x %s to %s, %.3f mA over its limit %.3f mA (%d cuts)" \
            $net $rail_y [um $a $units] [um $b $units] $current $limit $cuts]
    }
    if {$worst ne ""} {
        lset worst 2 [um [lindex $worst 2] $units]
        lset worst 3 [um [lindex $worst 3] $units]
    }
    return [dict create worst $worst misses $misses]
}

# The result holds each segment as {net y a b left right current layers ratio},
# with each layer as {layer width share current limit}, each contact as
# {net y x current cuts level fewest limit ratio} and the worst window of the
# Via1 stitching of each rail with Metal2, in um and mA, and the misses.
proc rails::check {def_path lef_directory table_directory} {
    variable milliamps_per_cut
    variable tolerance
    set def [read_def $def_path]
    set units [dict get $def units]
    set rails [find_rails $def]
    if {[llength $rails] == 0} {
        fail "DEF '$def_path' has no Metal1 rail of VCC or VEE"
    }
    set placements [placements $def]
    set rects [dict create VCC {} VEE {}]
    foreach wire [dict get $def wires] {
        dict lappend rects [lindex $wire 0] [wire_rect $wire]
    }
    set loads [place_branches $def $rails $lef_directory $table_directory]

    set segments {}
    set contacts {}
    set stitching {}
    set misses {}
    for {set i 0} {$i < [llength $rails]} {incr i} {
        set rail [lindex $rails $i]
        lassign $rail net y width left right metal2_width
        set rail_y [um $y $units]
        lassign [find_contacts $rail $placements $rects] found dead
        foreach x $dead {
            lappend misses "via stack on $net rail at y $rail_y, x [um $x $units], reaches no strap of $net"
        }
        if {[llength $found] == 0} {
            fail "$net rail at y $rail_y from x [um $left $units] to [um $right $units] has no strap contact"
        }
        set xs [lmap contact $found {dict get $contact x}]
        set branches [expr {[dict exists $loads $i] ? [dict get $loads $i] : {}}]
        set layers [rail_layers $width $metal2_width $units]

        # Segments, with the current at each end. An end piece carries all
        # of a branch on it to its one contact.
        set bounds [concat [list $left] $xs [list $right]]
        set last [expr {[llength $bounds] - 2}]
        for {set s 0} {$s <= $last} {incr s} {
            set a [lindex $bounds $s]
            set b [lindex $bounds $s+1]
            if {$b - $a <= $tolerance} {
                continue
            }
            set at_a 0.0
            set at_b 0.0
            foreach branch $branches {
                lassign $branch places current
                set worst_a 0.0
                set worst_b 0.0
                foreach place $places {
                    if {$s == 0} {
                        if {$place < $b - $tolerance} {
                            set worst_b $current
                        }
                    } elseif {$s == $last} {
                        if {$place > $a + $tolerance} {
                            set worst_a $current
                        }
                    } elseif {$place > $a + $tolerance && $place < $b - $tolerance} {
                        set worst_a [expr {max($worst_a, $current * ($b - $place) / ($b - $a))}]
                        set worst_b [expr {max($worst_b, $current * ($place - $a) / ($b - $a))}]
                    }
                }
                set at_a [expr {$at_a + $worst_a}]
                set at_b [expr {$at_b + $worst_b}]
            }
            set current [expr {max($at_a, $at_b)}]

            set judged {}
            set worst_ratio 0.0
            foreach layer $layers {
                lassign $layer name layer_width share limit
                set carried [expr {$current * $share}]
                lappend judged [list $name [format %.3f $layer_width] $share $carried $limit]
                set worst_ratio [expr {max($worst_ratio, [ratio $carried $limit])}]
                if {$carried <= $limit + 1e-9} {
                    continue
                }
                if {[llength $layers] == 1} {
                    lappend misses [format "segment of %s rail at y %s, x %s to %s, %.3f mA over its limit %.3f mA" \
                        $net $rail_y [um $a $units] [um $b $units] $current $limit]
                } else {
                    lappend misses [format "segment of %s rail at y %s, x %s to %s, %s %.3f mA (share %.3f of %.3f mA) over its limit %.3f mA" \
                        $net $rail_y [um $a $units] [um $b $units] $name $carried $share $current $limit]
                }
            }
            lappend segments [list $net $rail_y [um $a $units] [um $b $units] \
                [format %.3f $at_a] [format %.3f $at_b] $current $judged $worst_ratio]
        }

        # strap contacts
        for {set k 0} {$k < [llength $found]} {incr k} {
            set contact [lindex $found $k]
            set current 0.0
            foreach branch $branches {
                lassign $branch places load
                set worst 0.0
                foreach place $places {
                    set worst [expr {max($worst, [feed $xs $k $place $load])}]
                }
                set current [expr {$current + $worst}]
            }
            set fewest ""
            foreach {level cuts} [dict get $contact cuts] {
                if {$fewest eq "" || $cuts < $fewest} {
                    set fewest $cuts
                    set fewest_level $level
                }
            }
            set limit [expr {$fewest * $milliamps_per_cut}]
            set x [um [dict get $contact x] $units]
            lappend contacts [list $net $rail_y $x $current [dict get $contact cuts] \
                $fewest_level $fewest $limit [ratio $current $limit]]
            if {$fewest == 0} {
                lappend misses "contact on $net rail at y $rail_y, x $x, has no cut at $fewest_level\
                    below its strap on [dict get $contact top]"
            } elseif {$current > $limit + 1e-9} {
                lappend misses [format "contact on %s rail at y %s, x %s, %.3f mA over its limit %.3f mA (%d cuts at %s)" \
                    $net $rail_y $x $current $limit $fewest $fewest_level]
            }
        }

        if {$metal2_width > 0} {
            set share [lindex [rail_layers $width $metal2_width $units] end 2]
            set stitched [stitching $rail $placements $branches $units $share]
            if {[dict get $stitched worst] ne ""} {
                lappend stitching [dict get $stitched worst]
            }
            lappend misses {*}[dict get $stitched misses]
        }
    }
    return [dict create segments $segments contacts $contacts stitching $stitching misses $misses]
}

# item with the highest ratio of current to limit
proc rails::worst {items ratio_index} {
    set worst ""
    set worst_ratio -1
    foreach item $items {
        set ratio [lindex $item $ratio_index]
        if {$ratio > $worst_ratio} {
            set worst $item
            set worst_ratio $ratio
        }
    }
    return $worst
}

proc rails::report {result} {
    lassign [worst [dict get $result segments] 8] net y a b - - current layers
    if {[llength $layers] == 1} {
        lassign [lindex $layers 0] - width - - limit
        puts [format "worst segment: %s rail at y %s, x %s to %s, %.3f mA, width %s um, limit %.3f mA" \
            $net $y $a $b $current $width $limit]
    } else {
        set line [format "worst segment: %s rail at y %s, x %s to %s, %.3f mA on %s" \
            $net $y $a $b $current [join [lmap layer $layers {lindex $layer 0}] " and "]]
        foreach layer $layers {
            lassign $layer name width share carried limit
            append line [format ", %s %.3f mA (share %.3f), width %s um, limit %.3f mA" \
                $name $carried $share $width $limit]
        }
        puts $line
    }
    lassign [worst [dict get $result contacts] 8] net y x current - level fewest limit
    puts [format "worst contact: %s rail at y %s, x %s, %.3f mA, fewest cuts %d at %s, limit %.3f mA" \
        $net $y $x $current $fewest $level $limit]
    if {[llength [dict get $result stitching]] > 0} {
        lassign [worst [dict get $result stitching] 7] net y a b current cuts limit
        puts [format "worst stitching: %s rail at y %s, x %s to %s, %.3f mA, %d cuts of Via1, limit %.3f mA" \
            $net $y $a $b $current $cuts $limit]
    }
    set misses [dict get $result misses]
    if {[llength $misses] == 0} {
        puts "rails: PASS"
        return 0
    }
    puts "rails: FAIL"
    foreach miss $misses {
        puts "  $miss"
    }
    return 1
}

proc rails::main {arguments} {
    variable program
    variable root
    set usage "usage: tclsh block/rails.tcl DEF ?-lef DIR? ?-currents DIR?"
    set lef_directory [file join $root lef]
    set table_directory [file join $root cells]
    set def_path ""
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments argument]
        switch -- $argument {
            -lef - -currents {
                if {[llength $arguments] == 0} {
                    fail "$argument needs a folder\n$usage"
                }
                set arguments [lassign $arguments folder]
                if {![file isdirectory $folder]} {
                    fail "$argument '$folder' is not a folder"
                }
                if {$argument eq "-lef"} {
                    set lef_directory $folder
                } else {
                    set table_directory $folder
                }
            }
            default {
                if {$def_path ne "" || [string match -* $argument]} {
                    fail $usage
                }
                set def_path $argument
            }
        }
    }
    if {$def_path eq ""} {
        fail $usage
    }
    report [check $def_path $lef_directory $table_directory]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    # Any error, the program's own or Tcl's, means the check did not run.
    if {[catch {rails::main $argv} status options]} {
        if {[dict get $options -errorcode] eq {RAILS INPUT}} {
            puts stderr "$rails::program: $status"
        } else {
            puts stderr "$rails::program: error: $status"
        }
        exit 2
    }
    exit $status
}
