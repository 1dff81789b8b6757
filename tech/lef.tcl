# LEF abstract of a REQUAL row cell, written by Magic from the cell's GDS.
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#       tech/lef.tcl CELL GDS OUTLEF ?PIN=DIRECTION ...?
#
# The cell gets the row properties and its pins' class and use, and Magic's
# `lef write` puts all metal of each port net on the pin and every other
# metal under OBS. VCC and VEE are then cut back to their rails, with the
# rest of the supply wiring under OBS. The text is checked against the
# prBoundary and the row template before it is renamed to OUTLEF, so
# OUTLEF is complete or absent.

namespace eval lef {
    variable script [info script]
    variable part ""
    variable site requal_site

    # directions accepted after OUTLEF, as Magic port classes
    variable classes {input input output output inout bidirectional}

    # VBN is a bias rail joined by abutment along a row and never routed.
    # USE ANALOG keeps it apart from the signal nets. It is an input of
    # every cell but the bias cell, which gives VBN=output.
    variable rails {
        VCC {bidirectional power}
        VEE {bidirectional ground}
        VBN {input analog}
    }
}

proc lef::fail {message} {
    variable part
    if {$part ne ""} {
        catch {file delete -force $part}
    }
    puts stderr "lef.tcl: $message"
    exit 1
}

# Magic's argv holds its own options too; ours follow the script name.
proc lef::arguments {} {
    global argv
    variable script
    set position [lsearch -exact $argv $script]
    if {$position < 0} {
        fail "cannot find '$script' among Magic's arguments"
    }
    return [lrange $argv [expr {$position + 1}] end]
}

proc lef::check_gds {path} {
    if {![file exists $path]} {
        fail "GDS '$path' does not exist"
    }
    if {![file isfile $path]} {
        fail "GDS '$path' is not a regular file"
    }
    if {![file readable $path]} {
        fail "GDS '$path' is not readable"
    }
    set channel [open $path rb]
    set head [read $channel 4]
    close $channel
    if {$head ne "\x00\x06\x00\x02"} {
        fail "'$path' is not a GDS stream (it does not start with a HEADER record)"
    }
}

# FIXED_BBOX in um, which Magic sets from the prBoundary (189/4)
proc lef::boundary {cell gds} {
    if {[catch {property FIXED_BBOX} values] || [llength $values] != 4} {
        fail "$cell in '$gds' has no prBoundary (189/4)"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            fail "$cell: unreadable FIXED_BBOX '$values'"
        }
    }
    return $values
}

proc lef::check_size {cell x1 y1 x2 y2} {
    set site_width $requal::site_width
    set row_height $requal::height
    if {abs($x1) > 0.0005 || abs($y1) > 0.0005} {
        fail "$cell: prBoundary starts at $x1 $y1, not at 0 0"
    }

    set width [expr {$x2 - $x1}]
    set sites [expr {round($width / $site_width)}]
    if {$sites < 1 || abs($width - $sites * $site_width) > 0.001} {
        fail "$cell: width $width um is not a whole number of $site_width um sites"
    }

    # exactly, on the 1 nm database grid
    set height [expr {$y2 - $y1}]
    if {abs($height - $row_height) > 0.0005} {
        fail "$cell: height $height um is not the row height $row_height um"
    }
}

proc lef::port_names {} {
    set names {}
    set last [port last]
    for {set index [port first]} {$index >= 0 && $index <= $last} {incr index} {
        if {![catch {port $index name} name] && $name ne ""} {
            lappend names $name
        }
    }
    return $names
}

# A GDS keeps no port class or use, so the rails get theirs from the
# template's conventions and the signal pins from the command line.
proc lef::set_ports {cell names directions} {
    variable classes
    variable rails
    foreach rail [dict keys $rails] {
        if {$rail ni $names} {
            fail "$cell has no $rail port"
        }
    }

    set given {}
    foreach pair $directions {
        if {![regexp {^([^=]+)=(.*)$} $pair -> name direction]} {
            fail "'$pair' is not PIN=DIRECTION"
        }
        if {![dict exists $classes $direction]} {
            fail "pin $name: direction '$direction' is not one of [join [dict keys $classes] {, }]"
        }
        if {$name ni $names} {
            fail "$cell has no port $name"
        }
        if {$name in {VCC VEE}} {
            fail "$name is a supply rail, whose direction is fixed"
        }
        dict set given $name [dict get $classes $direction]
    }

    foreach name $names {
        if {[dict exists $rails $name]} {
            lassign [dict get $rails $name] class use
            if {[dict exists $given $name]} {
                set class [dict get $given $name]
            }
        } elseif {[dict exists $given $name]} {
            set class [dict get $given $name]
            set use signal
        } else {
            fail "$cell: pin $name has no direction (give $name=input, output or inout after OUTLEF)"
        }
        port $name class $class
        port $name use $use
    }
}

proc lef::check_text {cell text names width height {class CORE}} {
    variable site
    foreach {pattern statement} [list \
        "\n  CLASS $class ;\n"          "CLASS $class" \
        "\n  SITE $site ;\n"            "SITE $site" \
        {\n  SYMMETRY X Y ;\n}           "SYMMETRY X Y" \
        {\n  ORIGIN 0\.000 0\.000 ;\n}   "ORIGIN 0 0" \
    ] {
        if {![regexp $pattern $text]} {
            fail "$cell: LEF lacks $statement"
        }
    }

    if {![regexp {\n  SIZE (\S+) BY (\S+) ;\n} $text -> size_x size_y]
            || ![string is double -strict $size_x]
            || ![string is double -strict $size_y]} {
        fail "$cell: LEF has no readable SIZE"
    }
    if {abs($size_x - $width) > 0.0005 || abs($size_y - $height) > 0.0005} {
        fail "$cell: LEF SIZE $size_x BY $size_y disagrees with the prBoundary, $width by $height um"
    }

    # Count each pin's shapes on metal. A port label on another layer
    # (GatPoly) still gets its shape written on that layer.
    set shapes {}
    set pin ""
    foreach line [split $text \n] {
        if {[regexp {^  PIN (\S+)$} $line -> pin]} {
            dict set shapes $pin 0
            set metal 0
        } elseif {$pin eq ""} {
            continue
        } elseif {$line eq "  END $pin"} {
            set pin ""
        } elseif {[regexp {^\s+LAYER (\S+) ;} $line -> layer]} {
            set metal [regexp {^(Metal[1-5]|TopMetal[12])$} $layer]
        } elseif {$metal && [regexp {^\s+(RECT|POLYGON) } $line]} {
            dict incr shapes $pin
        }
    }
    foreach name $names {
        if {![dict exists $shapes $name]} {
            fail "$cell: LEF has no PIN $name"
        }
        if {[dict get $shapes $name] == 0} {
            fail "$cell: port $name has no metal"
        }
    }
}

# Rectangles of a LEF statement, in nm so that edges compare exactly
proc lef::rectangle {cell owner line} {
    if {![regexp {^\s+RECT (\S+) (\S+) (\S+) (\S+) ;$} $line -> x1 y1 x2 y2]} {
        fail "$cell: unreadable line '[string trim $line]' in $owner"
    }
    set result {}
    foreach value [list $x1 $y1 $x2 $y2] {
        if {![string is double -strict $value]} {
            fail "$cell: unreadable line '[string trim $line]' in $owner"
        }
        lappend result [expr {round($value * 1000)}]
    }
    lassign $result x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {
        fail "$cell: empty rectangle '[string trim $line]' in $owner"
    }
    return $result
}

proc lef::rect_line {x1 y1 x2 y2} {
    format "        RECT %.3f %.3f %.3f %.3f ;" \
        [expr {$x1 / 1000.0}] [expr {$y1 / 1000.0}] [expr {$x2 / 1000.0}] [expr {$y2 / 1000.0}]
}

# true if the rectangles (in nm) cover the area x1 y1 x2 y2 without a gap
proc lef::covers {rectangles x1 y1 x2 y2} {
    set xs [list $x1 $x2]
    set ys [list $y1 $y2]
    set clipped {}
    foreach rectangle $rectangles {
        lassign $rectangle left bottom right top
        set left [expr {max($left, $x1)}]
        set right [expr {min($right, $x2)}]
        set bottom [expr {max($bottom, $y1)}]
        set top [expr {min($top, $y2)}]
        if {$left < $right && $bottom < $top} {
            lappend clipped [list $left $bottom $right $top]
            lappend xs $left $right
            lappend ys $bottom $top
        }
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set x [expr {([lindex $xs [expr {$i - 1}]] + [lindex $xs $i]) / 2.0}]
        for {set j 1} {$j < [llength $ys]} {incr j} {
            set y [expr {([lindex $ys [expr {$j - 1}]] + [lindex $ys $j]) / 2.0}]
            set inside 0
            foreach rectangle $clipped {
                lassign $rectangle left bottom right top
                if {$left < $x && $x < $right && $bottom < $y && $y < $top} {
                    set inside 1
                    break
                }
            }
            if {!$inside} {
                return 0
            }
        }
    }
    return 1
}

# Supply pins as their rails only. Magic puts every shape of the VCC and
# VEE nets on the pin, and pdngen takes its follow-pin width from the
# narrowest of them, so whatever lies outside the rail goes under OBS.
proc lef::rails_only {cell text width} {
    set rail [expr {round($requal::rail_width * 1000)}]
    set height [expr {round($requal::height * 1000)}]
    set width [expr {round($width * 1000)}]
    set bands [dict create VEE [list 0 $rail] VCC [list [expr {$height - $rail}] $height]]

    set output {}
    set done {}
    set obstructions {}
    set moved {}
    set state outside
    foreach line [split $text \n] {
        if {$state ni {outside end} && [string trim $line] eq ""} {
            continue
        }
        switch -- $state {
            outside {
                if {[regexp {^  PIN (\S+)$} $line -> name] && [dict exists $bands $name]} {
                    if {$name in $done} {
                        fail "$cell: LEF has PIN $name twice"
                    }
                    set state header
                    set kept [list $line]
                    set shapes {}
                } elseif {$line eq "  OBS"} {
                    set state obstruction
                    set layer ""
                } elseif {$line eq "END $cell"} {
                    foreach name {VCC VEE} {
                        if {$name ni $done} {
                            fail "$cell: LEF has no PIN $name"
                        }
                    }
                    lappend output {*}[obstruction_lines $obstructions $moved] $line
                    set state end
                } else {
                    lappend output $line
                }
            }
            header {
                if {$line eq "    PORT"} {
                    set state port
                    set layer ""
                } elseif {$line eq "  END $name"} {
                    fail "$cell: PIN $name has no PORT"
                } else {
                    lappend kept $line
                }
            }
            port {
                if {[regexp {^      LAYER (\S+) ;$} $line -> layer]} {
                    continue
                } elseif {$line eq "    END"} {
                    set state closing
                } elseif {$layer ne ""} {
                    lappend shapes [list $layer {*}[rectangle $cell "PIN $name" $line]]
                } else {
                    fail "$cell: unreadable line '[string trim $line]' in PIN $name"
                }
            }
            closing {
                if {$line eq "    PORT"} {
                    set state port
                    set layer ""
                } elseif {$line eq "  END $name"} {
                    lassign [dict get $bands $name] low high
                    set pieces [outside_rail $cell $name $shapes $width $low $high]
                    dict for {layer rectangles} $pieces {
                        dict lappend moved $layer {*}$rectangles
                    }
                    lappend output {*}$kept "    PORT" "      LAYER Metal1 ;" \
                        [rect_line 0 $low $width $high] "    END" $line
                    lappend done $name
                    set state outside
                } else {
                    fail "$cell: unreadable line '[string trim $line]' in PIN $name"
                }
            }
            obstruction {
                if {[regexp {^      LAYER (\S+) ;$} $line -> layer]} {
                    if {![dict exists $obstructions $layer]} {
                        dict set obstructions $layer {}
                    }
                } elseif {$line eq "  END"} {
                    set state outside
                } elseif {$layer ne ""} {
                    dict lappend obstructions $layer [rectangle $cell OBS $line]
                } else {
                    fail "$cell: unreadable line '[string trim $line]' in OBS"
                }
            }
            end {
                lappend output $line
            }
        }
    }
    if {$state ne "end"} {
        fail "$cell: LEF has no END $cell"
    }
    return [join $output \n]
}

# A supply pin's shapes (LAYER X1 Y1 X2 Y2 in nm) that lie outside its
# rail, by layer. Its Metal1 must cover the whole rail.
proc lef::outside_rail {cell name shapes width low high} {
    set metal1 {}
    foreach shape $shapes {
        if {[lindex $shape 0] eq "Metal1"} {
            lappend metal1 [lrange $shape 1 end]
        }
    }
    if {![covers $metal1 0 $low $width $high]} {
        set band [lmap value [list $width $low $high] {format %g [expr {$value / 1000.0}]}]
        fail "$cell: $name has no Metal1 rail over the whole band\
            (x 0 to [lindex $band 0] um, y [lindex $band 1] to [lindex $band 2] um)"
    }

    set pieces {}
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        if {$layer ne "Metal1"} {
            dict lappend pieces $layer [list $x1 $y1 $x2 $y2]
            continue
        }
        if {$y1 < $low} {
            dict lappend pieces Metal1 [list $x1 $y1 $x2 [expr {min($y2, $low)}]]
        }
        if {$y2 > $high} {
            dict lappend pieces Metal1 [list $x1 [expr {max($y1, $high)}] $x2 $y2]
        }
        set bottom [expr {max($y1, $low)}]
        set top [expr {min($y2, $high)}]
        if {$bottom < $top && $x1 < 0} {
            dict lappend pieces Metal1 [list $x1 $bottom [expr {min($x2, 0)}] $top]
        }
        if {$bottom < $top && $x2 > $width} {
            dict lappend pieces Metal1 [list [expr {max($x1, $width)}] $bottom $x2 $top]
        }
    }
    return $pieces
}

# the OBS section: the cell's own shapes, then the supply pieces
proc lef::obstruction_lines {obstructions moved} {
    dict for {layer rectangles} $moved {
        dict lappend obstructions $layer {*}$rectangles
    }
    if {[dict size $obstructions] == 0} {
        return {}
    }
    set lines [list "  OBS"]
    dict for {layer rectangles} $obstructions {
        lappend lines "      LAYER $layer ;"
        foreach rectangle $rectangles {
            lappend lines [rect_line {*}$rectangle]
        }
    }
    lappend lines "  END"
    return $lines
}

# Magic counts the base of an npn13G2 as gate area. No signal pin of a
# REQUAL cell reaches a MOS gate, so its ANTENNAGATEAREA is dropped.
proc lef::signal_gate_area {text} {
    set output {}
    set use ""
    foreach line [split $text \n] {
        if {[regexp {^  PIN \S+$} $line]} {
            set use ""
        } elseif {[regexp {^    USE (\S+) ;$} $line -> value]} {
            set use $value
        } elseif {$use eq "SIGNAL" && [regexp {^\s+ANTENNAGATEAREA } $line]} {
            continue
        }
        lappend output $line
    }
    return [join $output \n]
}

proc lef::main {} {
    variable part
    variable site
    set arguments [arguments]
    if {[llength $arguments] < 3} {
        fail "usage: magic ... tech/lef.tcl CELL GDS OUTLEF ?SPACER? ?PIN=DIRECTION ...?"
    }
    lassign $arguments cell gds output
    set directions [lrange $arguments 3 end]

    # fill cells are CLASS CORE SPACER, so that the placer uses them as filler
    set class CORE
    if {[lindex $directions 0] eq "SPACER"} {
        set class "CORE SPACER"
        set directions [lrange $directions 1 end]
    }
    if {$cell eq "" || $output eq ""} {
        fail "CELL and OUTLEF must not be empty"
    }
    if {[file isdirectory $output]} {
        fail "OUTLEF '$output' is a directory"
    }

    # no stale LEF after a failed run
    file delete -force $output
    check_gds $gds

    # read the cell, with its PCell subcells as read-only views
    gds readonly true
    gds read $gds
    if {$cell ni [cellname list allcells]} {
        fail "cell $cell is not in '$gds'"
    }
    load $cell
    select top cell
    units microns

    lassign [boundary $cell $gds] x1 y1 x2 y2
    check_size $cell $x1 $y1 $x2 $y2
    set names [port_names]
    set_ports $cell $names $directions
    property LEFclass $class
    property LEFsite $site
    property LEFsymmetry "X Y"

    # Without -nomaster Magic adds GatPoly to pins and OBS; the routers
    # need metal only.
    set part $output.part
    file delete -force $part
    lef write $part -nomaster
    if {![file isfile $part]} {
        fail "Magic wrote no LEF for $cell"
    }

    # LEF 5.6 dropped NOWIREEXTENSIONATPIN, and OpenROAD warns on it
    set channel [open $part r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    regsub -line {^[ \t]*NOWIREEXTENSIONATPIN .*\n} $text {} text
    set text [rails_only $cell $text [expr {$x2 - $x1}]]
    set text [signal_gate_area $text]

    check_text $cell $text $names [expr {$x2 - $x1}] [expr {$y2 - $y1}] $class
    set channel [open $part w]
    fconfigure $channel -encoding utf-8 -translation lf
    puts -nonewline $channel $text
    close $channel
    file rename -force $part $output
    set part ""
}

source [file join [file dirname [file normalize [info script]]] template.tcl]

# Outside Magic (in the tests) the file only defines its procedures.
if {![namespace exists ::magic]} {
    return
}

# Magic carries on after a Tcl error in a script and then exits 0, so
# every error is caught here and ends with exit status 1.
if {[catch {lef::main} message]} {
    lef::fail "error in $lef::script: $message"
}
exit 0
