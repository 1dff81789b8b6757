# Writes a cell's datasheet from its reStructuredText template and the values of a sign-off run.
# Every "@table ROW ...@" line of the template becomes a table of those specification rows, one
# line for each corner and point of the run and a last line with the row's limits. The limits
# come from the run's configuration and the files it includes, read from the current directory,
# which must be the project's root as for signoff itself.

package require csv
package require json

set program datasheet.tcl
set corner_order {tt ss ff}
set point_keys {temp vdd}
set number_pattern {^[-+]?([0-9]+(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$}

# decimal text as a double (expr would read 010 as octal)
proc number {text} {
    scan $text %g
}

# Three significant figures in plain decimals (1.02, 313, 1400, 0.000123),
# or more where rounding would move a value onto the other side of a limit
# (399.96 against a minimum of 400). The run's own files keep the full value.
proc significant {text {limits {}}} {
    set value [number $text]
    if {$value == 0} {
        return 0
    }
    for {set figures 3} {$figures < 15} {incr figures} {
        set printed [rounded $value $figures]
        set moved 0
        foreach {kind limit} $limits {
            set printed_value [number $printed]
            if {($kind eq "min" && ($value < $limit) != ($printed_value < $limit))
                    || ($kind eq "max" && ($value > $limit) != ($printed_value > $limit))} {
                set moved 1
            }
        }
        if {!$moved} {
            return $printed
        }
    }
    return $text
}

proc rounded {value figures} {
    set digits [expr {int(floor(log10(abs($value))))}]
    set scale [expr {10.0 ** ($digits - $figures + 1)}]
    set result [expr {round($value / $scale) * $scale}]
    set digits [expr {int(floor(log10(abs($result))))}]
    if {$digits >= $figures - 1} {
        return [format %.0f $result]
    }
    return [format %.*f [expr {$figures - 1 - $digits}] $result]
}

proc fail {message} {
    global program part
    if {[info exists part]} {
        file delete -force $part
    }
    puts stderr "$program: $message"
    exit 1
}

proc read_lines {path} {
    if {![file isfile $path] || [catch {open $path r} channel]} {
        fail "$path: cannot be read"
    }
    fconfigure $channel -encoding utf-8
    if {[catch {read $channel} text]} {
        close $channel
        fail "$path: cannot be read"
    }
    close $channel
    set lines [split $text \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    return $lines
}

# Configuration

# Only the parts that a datasheet needs are read: the includes, the
# library's cells and the [[spec]] blocks. Inside a [[spec]] block every
# line must be understood, so that no row is read with a limit missing.
proc read_configuration {path} {
    global library_cells number_pattern
    set table ""
    set block {}
    set number 0
    set includes {}
    foreach line [read_lines $path] {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }

        if {[string index $text 0] eq "\["} {
            if {$table eq "spec"} {
                add_spec $path $block
            }
            if {[regexp {^\[\[\s*([A-Za-z0-9_.-]+)\s*\]\]\s*(?:#.*)?$} $text -> name]} {
                set table $name
            } elseif {[regexp {^\[\s*([A-Za-z0-9_.-]+)\s*\]\s*(?:#.*)?$} $text -> name]} {
                set table "\[$name\]"
            } else {
                fail "$path:$number: table header not understood"
            }
            set block [dict create line $number]
            continue
        }

        if {![regexp {^([A-Za-z0-9_]+)\s*=\s*(.*)$} $text -> key value]} {
            if {$table eq "spec"} {
                fail "$path:$number: line not understood in a \[\[spec\]\] block"
            }
            continue
        }

        # top level and library
        if {$table eq ""} {
            if {$key eq "include"} {
                lappend includes {*}[string_list $path $number $value]
            }
            continue
        }
        if {$table eq "\[library\]"} {
            if {$key eq "cells"} {
                lappend library_cells {*}[string_list $path $number $value]
            }
            continue
        }
        if {$table ne "spec"} {
            continue
        }

        # spec rows
        if {[dict exists $block $key]} {
            fail "$path:$number: $key given twice in one \[\[spec\]\] block"
        }
        switch -- $key {
            name - figure - unit - about - cell - reason - statistic {
                if {![regexp {^"([^"\\]*)"\s*(?:#.*)?$} $value -> word]} {
                    fail "$path:$number: $key is not a plain string"
                }
            }
            min - max {
                if {![regexp {^(\S+)\s*(?:#.*)?$} $value -> word]
                        || ![regexp $number_pattern $word]} {
                    fail "$path:$number: $key is not a number"
                }
            }
            stretch {
                if {![regexp {^(true|false)\s*(?:#.*)?$} $value -> word]} {
                    fail "$path:$number: stretch is not true or false"
                }
            }
            samples {
                if {![regexp {^([0-9]+)\s*(?:#.*)?$} $value -> word]} {
                    fail "$path:$number: samples is not a whole number"
                }
            }
            at {
                if {![regexp {^(\{[^{}]*\})\s*(?:#.*)?$} $value -> word]} {
                    fail "$path:$number: at is not an inline table on one line"
                }
            }
            corners {
                set word [string_list $path $number $value]
            }
            default {
                fail "$path:$number: key $key not understood in a \[\[spec\]\] block"
            }
        }
        dict set block $key $word
    }
    if {$table eq "spec"} {
        add_spec $path $block
    }

    foreach include $includes {
        read_configuration $include
    }
}

proc add_spec {path block} {
    global spec
    set line [dict get $block line]
    if {![dict exists $block name]} {
        fail "$path:$line: \[\[spec\]\] block without a name"
    }
    set name [dict get $block name]
    if {[dict exists $spec $name]} {
        fail "$path:$line: row $name is given twice"
    }
    dict set block file $path
    dict set spec $name $block
}

# a string, or a list of strings on one line
proc string_list {path number value} {
    if {[regexp {^"([^"\\]*)"\s*(?:#.*)?$} $value -> word]} {
        return [list $word]
    }
    if {![regexp {^\[([^]]*)\]\s*(?:#.*)?$} $value -> inner]} {
        fail "$path:$number: not a string or a list of strings on one line"
    }
    set words {}
    set items [split $inner ,]
    if {[string trim [lindex $items end]] eq ""} {
        set items [lrange $items 0 end-1]
    }
    foreach item $items {
        if {![regexp {^\s*"([^"\\]*)"\s*$} $item -> word]} {
            fail "$path:$number: not a string or a list of strings on one line"
        }
        lappend words $word
    }
    return $words
}

# Points

# "ss temp=125 vdd=2.375" as a dict of corner, temp and vdd, and a key
# that is the same for every spelling of one point
proc parse_point {where path number} {
    global corner_order point_keys number_pattern
    set words [regexp -all -inline {\S+} $where]
    set corner [lindex $words 0]
    if {$corner ni $corner_order} {
        fail "$path:$number: corner \"$corner\" is none of $corner_order"
    }
    set point [dict create corner $corner]
    foreach word [lrange $words 1 end] {
        if {![regexp {^([a-z]+)=(.*)$} $word -> key value] || $key ni $point_keys} {
            fail "$path:$number: \"$word\" in the point is not temp=NUMBER or vdd=NUMBER"
        }
        if {![regexp $number_pattern $value]} {
            fail "$path:$number: $key=$value is not a number"
        }
        if {[dict exists $point $key]} {
            fail "$path:$number: $key given twice in the point"
        }
        dict set point $key $value
    }
    set key $corner
    foreach name $point_keys {
        if {[dict exists $point $name]} {
            append key " $name=[number [dict get $point $name]]"
        }
    }
    dict set point key $key
    return $point
}

# corners in the order tt, ss, ff, then temperature and supply ascending
proc compare_points {first second} {
    global corner_order point_keys
    set order [expr {[lsearch $corner_order [dict get $first corner]]
        - [lsearch $corner_order [dict get $second corner]]}]
    if {$order != 0} {
        return $order
    }
    foreach name $point_keys {
        set one [dict exists $first $name]
        set other [dict exists $second $name]
        if {$one != $other} {
            return [expr {$one - $other}]
        }
        if {$one} {
            set difference [expr {[number [dict get $first $name]] - [number [dict get $second $name]]}]
            if {$difference != 0} {
                return [expr {$difference < 0 ? -1 : 1}]
            }
        }
    }
    return 0
}

# Values

# Every line is checked, whether or not the template uses its row.
proc read_values {path} {
    global values number_pattern
    set lines [read_lines $path]
    if {[llength $lines] == 0} {
        fail "$path:1: empty file, expected the header row,where,value,unit,netlist"
    }
    set number 0
    foreach line $lines {
        incr number
        set line [string trimright $line \r]
        if {![csv::iscomplete $line]} {
            fail "$path:$number: unbalanced quote"
        }
        set fields [csv::split $line]
        if {$number == 1} {
            if {$fields ne {row where value unit netlist}} {
                fail "$path:1: header is not row,where,value,unit,netlist"
            }
            continue
        }
        if {[llength $fields] != 5} {
            fail "$path:$number: [llength $fields] fields, expected 5"
        }
        lassign $fields row where value unit netlist
        if {![regexp $number_pattern $value]} {
            fail "$path:$number: value \"$value\" is not a number"
        }
        set point [parse_point $where $path $number]
        set key [dict get $point key]
        set entry [dict create point $point value $value unit $unit netlist $netlist \
            line $number where $where]
        if {[dict exists $values $row $key]} {
            dict set values $row $key [concat [dict get $values $row $key] [list $entry]]
        } else {
            dict set values $row $key [list $entry]
        }
    }
}

# Report

proc read_report {path} {
    if {![file isfile $path] || [catch {open $path r} channel]} {
        fail "$path: cannot be read"
    }
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    if {[catch {json::json2dict $text} report] || [catch {dict size $report}]} {
        fail "$path: not a JSON object"
    }
    foreach key {version name} {
        if {![dict exists $report $key] || ![regexp {^[A-Za-z0-9_.+-]+$} [dict get $report $key]]} {
            fail "$path: no $key"
        }
    }
    if {![dict exists $report checks spec]} {
        fail "$path: the run had no spec check"
    }
    return $report
}

# Tables

proc limit_text {row} {
    set limits ""
    if {[dict exists $row min] && [dict exists $row max]} {
        set limits "[dict get $row min] to [dict get $row max]"
    } elseif {[dict exists $row min]} {
        set limits "at least [dict get $row min]"
    } elseif {[dict exists $row max]} {
        set limits "at most [dict get $row max]"
    } else {
        set limits none
    }
    if {[dict exists $row stretch] && [dict get $row stretch]} {
        append limits " (stretch)"
    }
    return $limits
}

# a reStructuredText simple table of the given rows, their values checked
# A placeholder names a row as ROW, or as ROW/N where the bench prints N
# values a point (both outputs of a differential cell, for example); the
# values then share a cell of the table, in the order of the CSV file.
proc table_lines {placeholder path number} {
    global spec values figures csv_path report_path number_pattern
    set names {}
    set counts {}
    foreach item $placeholder {
        lassign [split $item /] name count
        if {$count eq ""} {
            set count 1
        }
        lappend names $name
        dict set counts $name $count
    }
    set keys {}
    foreach name $names {
        if {![dict exists $values $name]} {
            fail "$path:$number: row $name has no value in $csv_path"
        }
        set row_keys [lsort [dict keys [dict get $values $name]]]
        if {$keys eq ""} {
            set keys $row_keys
            set first $name
        } elseif {$keys ne $row_keys} {
            fail "$path:$number: rows $first and $name are not given at the same points"
        }

        set unit [expr {[dict exists $spec $name unit] ? [dict get $spec $name unit] : ""}]
        set numbers {}
        set count [dict get $counts $name]
        dict for {key entries} [dict get $values $name] {
            set first_line [dict get [lindex $entries 0] line]
            set where [dict get [lindex $entries 0] where]
            if {[llength $entries] > $count} {
                set extra [lindex $entries $count]
                if {$count == 1} {
                    fail "$csv_path:[dict get $extra line]: second value for $name at\
                        [dict get $extra where] (first on line $first_line)"
                }
                fail "$csv_path:[dict get $extra line]: value [expr {$count + 1}] for $name at\
                    [dict get $extra where], the template expects $count"
            }
            if {[llength $entries] < $count} {
                fail "$csv_path:$first_line: [llength $entries] values for $name at $where,\
                    the template expects $count"
            }
            foreach entry $entries {
                set line [dict get $entry line]
                if {[dict get $entry netlist] ne "layout"} {
                    fail "$csv_path:$line: $name comes from the [dict get $entry netlist]\
                        netlist, a datasheet needs the extracted layout"
                }
                if {[dict get $entry unit] ne $unit} {
                    fail "$csv_path:$line: unit \"[dict get $entry unit]\" of $name differs\
                        from \"$unit\" in [dict get $spec $name file]"
                }
                lappend numbers [dict get $entry value]
            }
        }

        # The report's worst value must be one of ours, so that values
        # and report come from the same run.
        if {[dict exists $figures spec.$name]} {
            set figure [dict get $figures spec.$name]
            if {![regexp $number_pattern $figure]} {
                fail "$report_path: figure spec.$name is not a number"
            }
            set found 0
            foreach value $numbers {
                if {abs([number $value] - [number $figure]) <= 1e-9 * abs([number $figure])} {
                    set found 1
                }
            }
            if {!$found} {
                fail "$report_path: figure spec.$name = $figure is none of the values of $name\
                    in $csv_path, so the two files are not from one run"
            }
        }
    }

    set points [lsort -command compare_points [lmap key $keys {
        dict get [lindex [dict get $values [lindex $names 0] $key] 0] point
    }]]
    set columns {}
    set header {}
    foreach {key title} {corner Corner temp "Temperature (\u00b0C)" vdd "Supply (V)"} {
        if {[dict exists [lindex $points 0] $key]} {
            lappend columns $key
            lappend header $title
        }
    }
    foreach point $points {
        if {[lsort [dict keys $point]] ne [lsort [concat key $columns]]} {
            fail "$path:$number: the points of $names differ in which of temp and vdd they give"
        }
    }
    set lead_columns [llength $columns]

    foreach name $names {
        set unit [dict get [lindex [dict get $values $name [lindex $keys 0]] 0] unit]
        lappend header [expr {$unit eq "" ? $name : "$name ($unit)"}]
    }
    set body {}
    foreach point $points {
        set cells [lmap key $columns {dict get $point $key}]
        foreach name $names {
            set entries [dict get $values $name [dict get $point key]]
            set limits {}
            foreach kind {min max} {
                if {[dict exists $spec $name $kind]} {
                    lappend limits $kind [number [dict get $spec $name $kind]]
                }
            }
            lappend cells [join [lmap entry $entries {significant [dict get $entry value] $limits}] ", "]
        }
        lappend body $cells
    }
    set limits [concat Limit [lrepeat [expr {$lead_columns - 1}] ""]]
    foreach name $names {
        lappend limits [limit_text [dict get $spec $name]]
    }
    lappend body $limits

    set widths [lmap title $header {string length $title}]
    foreach cells $body {
        set index 0
        foreach cell $cells {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set border [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $border [format_cells $header $widths] $border]
    foreach cells $body {
        lappend lines [format_cells $cells $widths]
    }
    lappend lines $border
    return $lines
}

proc format_cells {cells widths} {
    set text [join [lmap cell $cells width $widths {format %-*s $width $cell}] "  "]
    return [string trimright $text]
}

# Main

if {[llength $argv] != 4} {
    fail "usage: tclsh char/datasheet.tcl CELL VALUES_CSV TEMPLATE OUT"
}
lassign $argv cell csv_path template output
if {[file normalize $output] in [lmap path [list $csv_path $template] {file normalize $path}]} {
    fail "$output: would overwrite an input"
}

set report_path [file join [file dirname [file dirname $csv_path]] report.json]
set report [read_report $report_path]
set figures [expr {[dict exists $report figures] ? [dict get $report figures] : {}}]
set configuration signoff/[dict get $report name].toml

set spec {}
set library_cells {}
read_configuration $configuration
if {$cell ni $library_cells} {
    fail "$configuration: cell $cell is not in the library's cells"
}

# placeholders, checked before the values are read
set template_lines [read_lines $template]
set placeholders {}
set number 0
foreach line $template_lines {
    incr number
    if {[string first @table $line] < 0} {
        continue
    }
    if {![regexp {^@table((?: [a-z][a-z0-9_]*(?:/[1-9])?)+)@$} $line -> items]} {
        fail "$template:$number: placeholder not understood, expected @table ROW ...@"
    }
    set items [regexp -all -inline {\S+} $items]
    set names [lmap item $items {lindex [split $item /] 0}]
    if {[llength [lsort -unique $names]] != [llength $names]} {
        fail "$template:$number: a row is named twice"
    }
    foreach name $names {
        if {![dict exists $spec $name]} {
            fail "$template:$number: row $name is not in $configuration or its includes"
        }
    }
    foreach neighbour [list [expr {$number - 2}] $number] {
        if {$neighbour >= 0 && $neighbour < [llength $template_lines]
                && [string trim [lindex $template_lines $neighbour]] ne ""} {
            fail "$template:$number: a placeholder needs a blank line before and after it"
        }
    }
    dict set placeholders $number $items
}
if {[dict size $placeholders] == 0} {
    fail "$template: no @table ROW ...@ line"
}

set values {}
read_values $csv_path

set run "signoff run $configuration (spec check, extracted layout netlists),\
    signoff version [dict get $report version]"
set text ".. Generated by char/datasheet.tcl for $cell from [file tail $template] and the values of\n"
append text "   signoff run $configuration, signoff version [dict get $report version].\n"
append text "   Edit the template, not this file.\n\n"
set number 0
foreach line $template_lines {
    incr number
    if {[dict exists $placeholders $number]} {
        append text [join [table_lines [dict get $placeholders $number] $template $number] \n]
        append text "\n\nFigures from $run.\n"
    } else {
        append text $line\n
    }
}

set part $output.part
if {[catch {
    set channel [open $part w]
    fconfigure $channel -encoding utf-8 -translation lf
    puts -nonewline $channel $text
    close $channel
    file rename -force $part $output
} message]} {
    fail "$output: cannot be written: $message"
}
