# Tests of char/datasheet.tcl, the datasheet generator
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases datasheet]
set work [file join $root build tests datasheet]
set generator [file join $root char datasheet.tcl]
set shell [info nameofexecutable]

file delete -force $work
file mkdir $work

proc read_text {path} {
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

# Each case runs in a project root of its own under build/tests/datasheet,
# holding the configuration, a run's values.csv and its report.json. Options
# name other files of tests/cases/datasheet to put in their place (an empty
# -report leaves report.json out), or give the arguments.
proc run_case {name args} {
    global cases work generator shell
    set options [dict merge {
        -config requal.toml -limits requal.limits.toml -report report.json
        -csv good.csv -template good.rst.in -cell requal_bias
    } $args]
    set project [file join $work $name]
    set run [file join $project build signoff requal]
    file delete -force $project
    file mkdir [file join $project signoff] [file join $run spec]
    file copy [file join $cases [dict get $options -config]] [file join $project signoff requal.toml]
    file copy [file join $cases [dict get $options -limits]] \
        [file join $project signoff requal.limits.toml]
    if {[dict get $options -report] ne ""} {
        file copy [file join $cases [dict get $options -report]] [file join $run report.json]
    }
    file copy [file join $cases [dict get $options -csv]] [file join $run spec values.csv]

    if {[dict exists $options -arguments]} {
        set arguments [dict get $options -arguments]
    } else {
        set arguments [list [dict get $options -cell] build/signoff/requal/spec/values.csv \
            [file join $cases [dict get $options -template]] out.rst]
    }
    set here [pwd]
    cd $project
    set status [catch {exec $shell $generator {*}$arguments 2>@1} message result]
    cd $here
    if {$status} {
        set code [dict get $result -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "cannot run $generator: $message"
        }
        set status [lindex $code 2]
        regsub {\nchild process exited abnormally$} $message "" message
    }
    return [list $status $message]
}

# The exit status, "matched" or the message when it does not match the
# pattern, and whether out.rst or out.rst.part was left behind
proc fails {name pattern args} {
    global work
    lassign [run_case $name {*}$args] status message
    set output [file join $work $name out.rst]
    set left [expr {[file exists $output] || [file exists $output.part]}]
    return [list $status [expr {[regexp -- $pattern $message] ? "matched" : $message}] $left]
}

# list results compared item by item, whatever the layout of the literal
proc list_match {expected actual} {
    expr {[list {*}$expected] eq [list {*}$actual]}
}
customMatch list list_match

proc output {name} {
    global work
    return [read_text [file join $work $name out.rst]]
}

# lines of a table's body as lists of cells, from the output's first table
# whose header holds the given column
proc table_rows {text column} {
    set rows {}
    set inside 0
    set borders 0
    foreach line [split $text \n] {
        if {!$inside} {
            if {[string first $column $line] >= 0 && [regexp {^Corner } $line]} {
                set inside 1
                set borders 1
            }
            continue
        }
        if {[regexp {^=+( +=+)*$} $line]} {
            incr borders
            if {$borders == 3} {
                break
            }
            continue
        }
        lappend rows [regexp -all -inline {\S+} $line]
    }
    return $rows
}

# Good case

test datasheet-1.0 {good case: exactly the expected datasheet} -body {
    lassign [run_case good -report report_figures.json] status message
    list $status $message [expr {[output good] eq [read_text [file join $cases good.rst]]}] \
        [file exists [file join $work good out.rst.part]]
} -result {0 {} 1 0}

test datasheet-1.1 {the same lines in another order, some points spelt vdd first} -body {
    lassign [run_case shuffled -csv good_shuffled.csv -report report_figures.json] status message
    list $status $message [expr {[output shuffled] eq [read_text [file join $cases good.rst]]}]
} -result {0 {} 1}

foreach {number name} {2 sort.csv 3 sort_reversed.csv} {
    test datasheet-1.$number "corners tt, ss, ff, then temperature ascending as a number: $name" -body {
        set case [file rootname $name]
        lassign [run_case $case -csv $name -template startup.rst.in] status message
        if {$status != 0} {
            return $message
        }
        lmap row [table_rows [output $case] bias_startup] {
            lrange $row 0 2
        }
    } -match list -result {
        {tt -40 0.710} {tt 27 0.720} {tt 125 0.730}
        {ss -5 0.810} {ss 5 0.820} {ss 125 0.830}
        {ff -40 0.910} {ff 0 0.920} {ff 125 0.930}
        {Limit at most}
    }
}

test datasheet-1.4 {supply ascending within one corner and temperature} -body {
    lassign [run_case supply -csv supply.csv -template one.rst.in] status message
    list $status $message [lmap row [table_rows [output supply] bias_unit_current] {
        lrange $row 0 2
    }]
} -result {0 {} {{tt 27 2.375} {tt 27 2.5} {tt 27 2.625} {Limit 400 to}}}

test datasheet-1.5 {three significant figures, more where rounding would cross a limit} -body {
    lassign [run_case near -csv near_limit.csv -template one.rst.in] status message
    set printed [lmap row [lrange [table_rows [output near] bias_unit_current] 0 end-1] {
        lindex $row 3
    }]
    list $status $message $printed [expr {[lindex $printed 0] < 400}]
} -result {0 {} {399.96 400 600 600.00001} 1}

# A row printed twice a point (both outputs of a differential cell) is named
# ROW/2 in the template, and both values share the cell in CSV order.
test datasheet-1.7 {ROW/2 prints both values of a point in CSV order} -body {
    lassign [run_case two -csv two_values.csv -template two_values.rst.in] status message
    list $status $message [lrange [lindex [table_rows [output two] bias_unit_current] 0] 0 4]
} -result {0 {} {tt -40 2.375 492, 490}}

test datasheet-1.8 {ROW/2 with a third value at a point fails} -body {
    fails three {values\.csv:26: value 3 for bias_unit_current at tt temp=-40 vdd=2\.375, the template expects 2} \
        -csv three_values.csv -template two_values.rst.in
} -result {1 matched 0}

test datasheet-1.9 {ROW/2 with a single value at a point fails} -body {
    fails single {values\.csv:2: 1 values for bias_unit_current at tt temp=-40 vdd=2\.375, the template expects 2} \
        -csv one_value.csv -template two_values.rst.in
} -result {1 matched 0}

test datasheet-1.10 {a plain ROW with two values a point still fails} -body {
    fails plain {values\.csv:14: second value for bias_unit_current at tt temp=-40 vdd=2\.375 \(first on line 2\)} \
        -csv two_values.csv -template one.rst.in
} -result {1 matched 0}

test datasheet-1.11 {ROW/0 is not a placeholder} -body {
    fails zero {zero_values\.rst\.in:4: placeholder not understood} -template zero_values.rst.in
} -result {1 matched 0}

test datasheet-1.6 {no date, host or path of this machine in the output} -body {
    run_case clean
    set text [output clean]
    set found {}
    foreach word [list $root [file dirname $root] [info hostname] \
            [clock format [clock seconds] -format %Y-%m-%d] \
            [clock format [clock seconds] -format %Y]] {
        if {[string first $word $text] >= 0} {
            lappend found $word
        }
    }
    list $found [regexp {^\.\. Generated by char/datasheet\.tcl } $text]
} -result {{} 1}

test datasheet-1.7 {an old out.rst is replaced} -body {
    set project [file join $work replaced]
    run_case replaced
    set channel [open [file join $project out.rst] w]
    puts $channel old
    close $channel
    set here [pwd]
    cd $project
    exec $shell $generator requal_bias build/signoff/requal/spec/values.csv \
        [file join $cases good.rst.in] out.rst
    cd $here
    expr {[output replaced] eq [read_text [file join $cases good.rst]]}
} -result 1

# Arguments and files

test datasheet-2.0 {no arguments} -body {
    fails noargs {^datasheet\.tcl: usage: tclsh char/datasheet\.tcl CELL VALUES_CSV TEMPLATE OUT$} \
        -arguments {}
} -result {1 matched 0}

test datasheet-2.1 {three arguments} -body {
    fails threeargs {usage: } \
        -arguments {requal_bias build/signoff/requal/spec/values.csv out.rst}
} -result {1 matched 0}

test datasheet-2.2 {five arguments} -body {
    fails fiveargs {usage: } -arguments {requal_bias build/signoff/requal/spec/values.csv \
        template.rst.in out.rst more}
} -result {1 matched 0}

test datasheet-2.3 {missing CSV} -body {
    fails nocsv {build/signoff/requal/spec/none\.csv: cannot be read} -arguments [list \
        requal_bias build/signoff/requal/spec/none.csv [file join $cases good.rst.in] out.rst]
} -result {1 matched 0}

test datasheet-2.4 {a CSV that cannot be read: a directory} -body {
    fails dircsv {build/signoff/requal/spec/\.: cannot be read} -arguments [list \
        requal_bias build/signoff/requal/spec/. [file join $cases good.rst.in] out.rst]
} -result {1 matched 0}

test datasheet-2.5 {missing template} -body {
    fails notemplate {none\.rst\.in: cannot be read} -template none.rst.in
} -result {1 matched 0}

test datasheet-2.6 {a template that cannot be read: a directory} -body {
    fails dirtemplate {datasheet: cannot be read} -arguments [list \
        requal_bias build/signoff/requal/spec/values.csv $cases out.rst]
} -result {1 matched 0}

test datasheet-2.7 {no report.json beside the values} -body {
    fails noreport {report\.json: cannot be read} -report ""
} -result {1 matched 0}

test datasheet-2.8 {report.json without a version} -body {
    fails noversion {report\.json: no version} -report report_no_version.json
} -result {1 matched 0}

test datasheet-2.9 {report.json of a run without the spec check} -body {
    fails nospec {report\.json: the run had no spec check} -report report_no_spec.json
} -result {1 matched 0}

test datasheet-2.10 {report.json that is not JSON} -body {
    fails garbledreport {report\.json: not a JSON object} -report report_garbled.json
} -result {1 matched 0}

test datasheet-2.11 {the run's figure is none of the values: another run} -body {
    fails stale {report\.json: figure spec\.bias_unit_current = 435\.1864 is none of} \
        -report report_figures.json -csv stale.csv -template one.rst.in
} -result {1 matched 0}

test datasheet-2.12 {cell not in the library} -body {
    fails cell {signoff/requal\.toml: cell requal_nothing is not in} \
        -cell requal_nothing
} -result {1 matched 0}

test datasheet-2.13 {output directory missing} -body {
    lassign [run_case nodir -arguments [list requal_bias build/signoff/requal/spec/values.csv \
        [file join $cases good.rst.in] none/out.rst]] status message
    list $status [regexp {none/out\.rst: cannot be written} $message]
} -result {1 1}

test datasheet-2.14 {output over the values} -body {
    lassign [run_case overwrite -csv one.rst.in -arguments [list requal_bias \
        build/signoff/requal/spec/values.csv [file join $cases one.rst.in] \
        build/signoff/requal/spec/values.csv]] status message
    list $status $message [expr {[read_text [file join $cases one.rst.in]] eq
        [read_text [file join $work overwrite build signoff requal spec values.csv]]}]
} -result {1 {datasheet.tcl: build/signoff/requal/spec/values.csv: would overwrite an input} 1}

# Values

foreach {number name pattern} {
    0 header_four.csv {values\.csv:1: header is not row,where,value,unit,netlist}
    1 header_renamed.csv {values\.csv:1: header is not row,where,value,unit,netlist}
    2 header_order.csv {values\.csv:1: header is not row,where,value,unit,netlist}
    3 empty.csv {values\.csv:1: empty file}
    4 fields_short.csv {values\.csv:3: 4 fields, expected 5}
    5 fields_long.csv {values\.csv:4: 6 fields, expected 5}
    6 value_text.csv {values\.csv:3: value "n/a" is not a number}
    7 value_empty.csv {values\.csv:2: value "" is not a number}
    8 value_nan.csv {values\.csv:5: value "nan" is not a number}
    9 value_hex.csv {values\.csv:2: value "0x1f4" is not a number}
    10 quote.csv {values\.csv:3: unbalanced quote}
    11 corner_unknown.csv {values\.csv:5: corner "sf" is none of tt ss ff}
    12 point_key.csv {values\.csv:3: "cload=1p" in the point is not temp=NUMBER or vdd=NUMBER}
    13 point_number.csv {values\.csv:2: temp=hot is not a number}
    14 point_twice.csv {values\.csv:2: temp given twice in the point}
    15 duplicate.csv {values\.csv:5: second value for bias_unit_current at tt temp=-40 vdd=2.375 \(first on line 2\)}
    16 duplicate_spelling.csv {values\.csv:5: second value for bias_unit_current at tt vdd=2\.375 temp=-40\.0 \(first on line 2\)}
    17 missing_row.csv {one\.rst\.in:4: row bias_unit_current has no value in build/signoff/requal/spec/values\.csv}
    18 schematic.csv {values\.csv:3: bias_unit_current comes from the schematic netlist, a datasheet needs the extracted layout}
    19 unit.csv {values\.csv:2: unit "mA" of bias_unit_current differs from "uA"}
} {
    test datasheet-3.$number "values: $name" -body {
        fails [file rootname $name] $pattern -csv $name -template one.rst.in
    } -result {1 matched 0}
}

test datasheet-3.20 {a bad line of a row the template does not use fails too} -body {
    fails unused {values\.csv:5: value "x" is not a number} \
        -csv unused_row.csv -template one.rst.in
} -result {1 matched 0}

test datasheet-3.21 {two rows of one table at different points} -body {
    fails points {two\.rst\.in:3: rows bias_unit_current and bias_vds are not given at the same points} \
        -csv points.csv -template two.rst.in
} -result {1 matched 0}

test datasheet-3.22 {points of one row with and without a supply} -body {
    fails mixed {one\.rst\.in:4: the points of bias_unit_current differ in which of temp and vdd} \
        -csv mixed_points.csv -template one.rst.in
} -result {1 matched 0}

# Template

foreach {number name pattern} {
    0 unknown_row.rst.in {unknown_row\.rst\.in:3: row bias_nothing is not in signoff/requal\.toml or its includes}
    1 placeholder_garbled.rst.in {placeholder_garbled\.rst\.in:3: placeholder not understood}
    2 placeholder_empty.rst.in {placeholder_empty\.rst\.in:3: placeholder not understood}
    3 placeholder_twice.rst.in {placeholder_twice\.rst\.in:3: a row is named twice}
    4 placeholder_crowded.rst.in {placeholder_crowded\.rst\.in:3: a placeholder needs a blank line}
    5 no_placeholder.rst.in {no_placeholder\.rst\.in: no @table ROW \.\.\.@ line}
} {
    test datasheet-4.$number "template: $name" -body {
        fails [file rootname [file rootname $name]] $pattern -template $name \
            -csv unknown_row.csv
    } -result {1 matched 0}
}

# Configuration

foreach {number name pattern} {
    0 spec_key.toml {requal\.toml:22: key limit not understood in a \[\[spec\]\] block}
    1 spec_min.toml {requal\.toml:20: min is not a number}
    2 spec_string.toml {requal\.toml:18: name is not a plain string}
    3 spec_array.toml {requal\.toml:24: at is not an inline table on one line}
    4 spec_line.toml {requal\.toml:22: line not understood in a \[\[spec\]\] block}
    5 spec_twice.toml {requal\.toml:22: max given twice in one \[\[spec\]\] block}
    6 spec_unnamed.toml {requal\.toml:17: \[\[spec\]\] block without a name}
    7 spec_duplicate.toml {requal\.limits\.toml:23: row bias_unit_current is given twice}
    8 spec_header.toml {requal\.toml:17: table header not understood}
    9 include_missing.toml {signoff/none\.toml: cannot be read}
    10 library_lines.toml {requal\.toml:5: not a string or a list of strings on one line}
} {
    test datasheet-5.$number "configuration: $name" -body {
        fails [file rootname $name] $pattern -config $name
    } -result {1 matched 0}
}

cleanupTests
