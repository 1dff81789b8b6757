# Tests of the characteriser, char/
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases char]
set work [file join $root build tests char]
file delete -force $work
file mkdir $work

source [file join $root char config.tcl]
source [file join $root char cells.tcl]
source [file join $root char measure.tcl]
source [file join $root char views.tcl]
source [file join $root char latch.tcl]

proc read_text {path} {
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel $text
    close $channel
}

proc kit {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    return [file join $env(PDK_ROOT) ihp-sg13g2]
}

# read a configuration from its own folder, as signoff reads from the root
proc load_config {name} {
    global cases
    set here [pwd]
    cd [file join $cases config]
    set status [catch {config::corners [config::load $name]} result]
    cd $here
    if {$status} {
        error $result
    }
    return $result
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Configuration

test config-1.1 {corners add up over files and blocks, lib ignored} -body {
    set corners [load_config good.toml]
    list [lsort [dict keys $corners]] [dict get $corners tt vdd] [dict get $corners ss hbt] \
        [dict exists $corners tt lib]
} -result {{ss tt} 2.5 wcs 0}

test config-1.2 {fixture and options are read with their escapes} -body {
    set here [pwd]
    cd [file join $cases config]
    set setup [config::load good.toml]
    cd $here
    list [dict get $setup fixtures requal_buf_2] [dict get $setup options]
} -result [list "xbias VBN VCC VEE requal_bias\n.nodeset v(xbias.a)=0.74" "method=gear reltol=1e-4"]

test config-1.3 {a corner without temp fails} -body {
    load_config no_temp.toml
} -returnCodes error -result {corner ss has no temp}

test config-1.4 {a corner key given twice fails} -body {
    load_config twice.toml
} -returnCodes error -match glob -result {*corner tt gets vdd twice}

test config-1.5 {an unknown corner key fails} -body {
    load_config unknown_key.toml
} -returnCodes error -match glob -result {*corner key voltage not understood}

test config-1.6 {an escape other than newline, quote or backslash fails} -body {
    load_config escape.toml
} -returnCodes error -match glob -result {*escape not understood}

test config-1.7 {a missing include fails} -body {
    load_config include_missing.toml
} -returnCodes error -result {missing.limits.toml: cannot be read}

test config-1.8 {a configuration without corners fails} -body {
    load_config no_corners.toml
} -returnCodes error -match glob -result {no corners in *}

test config-1.9 {a voltage with a unit fails} -body {
    load_config vdd_text.toml
} -returnCodes error -match glob -result {*: not a number}

test config-1.10 {a broken table header fails} -body {
    load_config header.toml
} -returnCodes error -match glob -result {*table header not understood}

test config-1.11 {model lines follow the corner} -body {
    config::model_lines /kit [dict create process ss res wcs cap wcs hbt wcs]
} -result [list ".lib /kit/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss" \
    ".lib /kit/libs.tech/ngspice/models/cornerMOShv.lib mos_ss" \
    ".lib /kit/libs.tech/ngspice/models/cornerRES.lib res_wcs" \
    ".lib /kit/libs.tech/ngspice/models/cornerCAP.lib cap_wcs" \
    ".lib /kit/libs.tech/ngspice/models/cornerHBT.lib hbt_wcs" \
    ".lib /kit/libs.tech/ngspice/models/cornerDIO.lib dio_ss"]

# Reading ngspice data

test data-1.1 {a good file} -body {
    set data [measure::read_data [file join $cases data good.txt] {v(a) v(y)}]
    list [dict get $data time] [dict get $data v(y)]
} -result {{0 1e-12 2e-12} {2.5 2.4 2.2}}

foreach {number name pattern} {
    2 garbled.txt {*:3: '2.3.0' is not a number}
    3 short_row.txt {*:3: 2 fields, expected 3}
    4 header.txt {*columns 'time v(a) v(z)', expected 'time v(a) v(y)'}
    5 nan.txt {*:3: 'nan' is not a number}
    6 backwards.txt {*:4: time runs backwards}
    7 empty.txt {*holds 0 rows}
    8 missing.txt {no data file missing.txt}
} {
    test data-1.$number "$name fails" -body {
        measure::read_data [file join $cases data $name] {v(a) v(y)}
    } -returnCodes error -match glob -result $pattern
}

# Measurements

# A waveform from lists of {time value} corners, sampled every 0.1 ps
proc waveform {names args} {
    set data [dict create time {}]
    foreach name $names {
        dict set data $name {}
    }
    for {set step 0} {$step <= 10000} {incr step} {
        set t [expr {$step * 1e-13}]
        dict lappend data time $t
        foreach name $names corners $args {
            dict lappend data $name [corner_value $corners $t]
        }
    }
    return $data
}

proc corner_value {corners t} {
    set previous [lrange $corners 0 1]
    foreach {time value} $corners {
        if {$t <= $time} {
            lassign $previous t1 v1
            if {$time == $t1} {
                return $value
            }
            return [expr {$v1 + ($value - $v1) * ($t - $t1) / ($time - $t1)}]
        }
        set previous [list $time $value]
    }
    return [lindex $corners end]
}

# input 2.2 V to 2.5 V from 100 ps to 150 ps; output 2.5 V to 2.2 V from 120 ps to 220 ps
set falling [waveform {v(a) v(y)} \
    {0 2.2 100e-12 2.2 150e-12 2.5 1 2.5} {0 2.5 120e-12 2.5 220e-12 2.2 1 2.2}]

test measure-1.1 {delay and slew of a straight output ramp} -body {
    set figures [measure::edge $falling v(a) 2.2 2.5 v(y) fall 100e-12 900e-12]
    list [format %.3f [dict get $figures delay]] [format %.3f [dict get $figures slew]] \
        [format %.3f [dict get $figures swing]]
} -result {45.000 60.000 0.300}

test measure-1.2 {an output that moves the other way fails} -body {
    measure::edge $falling v(a) 2.2 2.5 v(y) rise 100e-12 900e-12
} -returnCodes error -match glob -result {v(y) moves from 2.5000 V to 2.2000 V, not a rise}

test measure-1.3 {an input that does not cross its middle fails} -body {
    set data [waveform {v(a) v(y)} {0 2.2 1 2.2} {0 2.5 120e-12 2.5 220e-12 2.2 1 2.2}]
    measure::edge $data v(a) 2.2 2.5 v(y) fall 100e-12 900e-12
} -returnCodes error -match glob -result {v(a) does not *}

# output still moving at the window end: 0.49% and 0.51% of its swing in the last 100 ps
foreach {number share code} {4 0.0049 ok 5 0.0051 error} {
    test measure-1.$number "output moving by $share of its swing at the end" -body {
        set drift [expr {0.3 * $share}]
        set data [waveform {v(a) v(y)} {0 2.2 100e-12 2.2 150e-12 2.5 1 2.5} \
            [list 0 2.5 120e-12 2.5 220e-12 [expr {2.2 + $drift}] 800e-12 [expr {2.2 + $drift}] \
                900e-12 2.2 1 2.2]]
        measure::edge $data v(a) 2.2 2.5 v(y) fall 100e-12 900e-12
        string cat ok
    } -returnCodes $code -match glob -result [expr {$code eq "ok" ? "ok" : "v(y) has not settled*"}]
}

test measure-1.6 {an output that crosses its middle twice fails} -body {
    set data [waveform {v(a) v(y)} {0 2.2 100e-12 2.2 150e-12 2.5 1 2.5} \
        {0 2.5 120e-12 2.5 160e-12 2.2 180e-12 2.4 220e-12 2.2 1 2.2}]
    measure::edge $data v(a) 2.2 2.5 v(y) fall 100e-12 900e-12
} -returnCodes error -match glob -result {v(y) crosses 2.3500 V more than once}

test measure-1.7 {charge beyond the settled currents: a pulse of 30 fC on a step} -body {
    # 1 uA before 200 ps, 2 uA after, plus 0.3 mA for 100 ps from 300 ps
    set data [waveform {i(v)} {0 1e-6 200e-12 1e-6 200.0001e-12 2e-6 300e-12 2e-6 \
        300.0001e-12 302e-6 400e-12 302e-6 400.0001e-12 2e-6 1 2e-6}]
    format %.4f [expr {[measure::excess $data i(v) 100e-12 200e-12 900e-12] * 1e15}]
} -result 30.0000

test measure-1.8 {a switch time outside the window fails} -body {
    measure::excess $falling v(y) 100e-12 950e-12 900e-12
} -returnCodes error -match glob -result {switch time outside*}

test measure-1.9 {a value outside the run fails} -body {
    measure::value_at $falling v(y) 2e-9
} -returnCodes error -match glob -result {*outside the run}

# Grid and writers

test grid-1.1 {the grid is sorted whichever order it is written in} -body {
    set saved [list $cells::slews $cells::loads $cells::constraint_slews]
    set result {}
    foreach slews {{5 25 100} {100 25 5}} loads {{60 5 20} {5 20 60}} constraint {{100 5} {5 100}} {
        set cells::slews $slews
        set cells::loads $loads
        set cells::constraint_slews $constraint
        lappend result [cells::grid]
    }
    lassign $saved cells::slews cells::loads cells::constraint_slews
    set result
} -result {{{5 25 100} {5 20 60} {5 100}} {{5 25 100} {5 20 60} {5 100}}}

proc pair_cell {leakage} {
    set table [dict create 5 [dict create 5 1.0 60 2.0] 100 [dict create 5 3.0 60 4.0]]
    set tables [dict create]
    foreach key {delay_rise delay_fall slew_rise slew_fall energy_rise energy_fall} {
        dict set tables $key $table
    }
    return [dict create name requal_buf_2 kind pair area 725.76 leakage $leakage \
        capacitance {A {16 15} A_N {15 16}} arcs [list {A Y} $tables {A_N Y_N} $tables]]
}

set corner [dict create name tt vdd 2.5 temp 27]

test views-1.1 {cell leakage is the mean of unequal states, in both orders} -body {
    set result {}
    foreach leakage {{!A&A_N 5000 A&!A_N 5200} {!A&A_N 5200 A&!A_N 5000}} {
        set text [views::liberty requal_tt $corner {5 100} {5 60} [list [pair_cell $leakage]]]
        regexp {cell_leakage_power : (\S+);} $text -> value
        lappend result $value
    }
    set result
} -result {5100 5100}

test views-1.2 {max_transition and max_capacitance are the largest index values} -body {
    set text [views::liberty requal_tt $corner {5 100} {5 60} [list [pair_cell {s 1 t 2}]]]
    list [regexp -all {max_transition : 100;} $text] [regexp -all {max_capacitance : 60;} $text]
} -result {2 2}

test views-1.3 {an index that does not increase fails} -body {
    views::liberty requal_tt $corner {100 5} {5 60} [list [pair_cell {s 1 t 2}]]
} -returnCodes error -result {the slews index '100 5' does not increase}

test views-1.4 {a table without a value at a grid point fails} -body {
    views::liberty requal_tt $corner {5 25 100} {5 60} [list [pair_cell {s 1 t 2}]]
} -returnCodes error -result {cell_rise has no value at slew 25 ps, load 5 fF}

test views-1.5 {a figure that is no number fails} -body {
    views::liberty requal_tt $corner {5 100} {5 60} [list [pair_cell {s nan t 2}]]
} -returnCodes error -result {'nan' is not a number}

test views-1.6 {the bias cell gets its supply and pin, fill cells no entry} -body {
    set text [views::liberty requal_tt $corner {5 100} {5 60} [list \
        {name requal_bias kind bias area 1403.1 leakage 463.5 outputs VBN} \
        {name requal_fill_1 kind fill area 12.096}]]
    list [regexp {cell \(requal_bias\) \{\n    area : 1403.1;\n    cell_leakage_power : 463.5;\n    pin \(VBN\) \{\n      direction : output;\n    \}} $text] \
        [string match *requal_fill_1* $text]
} -result {1 0}

set model "module m (input A, output Y);\n    assign Y = A;\n\n    // begin generated specify (char/)\n    // old\n    // end generated specify\nendmodule\n"

test views-2.1 {specify delays in ns between the markers} -body {
    views::specify $model {{path A Y 4.21 6.04}} "test source"
} -result "module m (input A, output Y);\n    assign Y = A;\n\n    // begin generated specify (char/)\n    // Written by char/characterise.tcl from test source.\n    specify\n        (A => Y) = (0.0042, 0.0060);\n    endspecify\n    // end generated specify\nendmodule\n"

test views-2.2 {a model without markers fails} -body {
    views::specify "module m;\nendmodule\n" {{path A Y 1 1}} x
} -returnCodes error -result {the model has no single generated specify part}

test views-2.3 {a model with two generated parts fails} -body {
    views::specify "$model$model" {{path A Y 1 1}} x
} -returnCodes error -result {the model has no single generated specify part}

# A whole run on the ideal stand-in of tests/cases/char/standin: a 2 mA switch
# into 150 ohm loads with 30 fF inside on Y, 10 fF and 1 Mohm on each input.

proc standin_root {name} {
    global root cases work
    set tree [file join $work $name]
    file delete -force $tree
    file mkdir [file join $tree build]
    file copy [file join $cases standin signoff] $tree
    file copy [file join $cases standin extracted] [file join $tree build extracted]
    file copy [file join $cases standin lef] [file join $tree build lef]
    foreach cell [cells::names] {
        file mkdir [file join $tree cells $cell]
        file copy [file join $root cells $cell $cell.v] [file join $tree cells $cell]
    }
    return $tree
}

# run the characteriser in a tree; returns {status output}
proc characterise {tree args} {
    global root
    set here [pwd]
    cd $tree
    set status [catch {exec tclsh [file join $root char characterise.tcl] {*}$args 2>@1} output]
    cd $here
    regsub {\nchild process exited abnormally$} $output "" output
    return [list $status $output]
}

# the values of one table of a cell pin as rows, from Liberty text
proc liberty_table {text cell pin kind} {
    set body [cell_body $text $cell]
    if {![regexp [string map [list PIN $pin] {pin \(PIN\) \{(.*?)\n    \}}] $body -> pin_body]} {
        error "no pin $pin in $cell"
    }
    if {![regexp [string map [list KIND $kind] {KIND \([a-z_]+\) \{.*?values \((.*?)\);}] $pin_body -> values]} {
        error "no $kind table on $cell/$pin"
    }
    return [lmap row [regexp -all -inline {"[^"]*"} $values] {split [string trim $row \"] ,}]
}

proc cell_body {text cell} {
    if {![regexp [string map [list CELL $cell] {\n  cell \(CELL\) \{(.*?)\n  \}}] $text -> body]} {
        error "no cell $cell"
    }
    return $body
}

proc liberty_value {text cell pattern} {
    if {![regexp $pattern [cell_body $text $cell] -> value]} {
        error "no $pattern in $cell"
    }
    return $value
}

set standin [standin_root run]
set standin_run [characterise $standin -jobs 2]
set standin_lib ""
if {[file exists [file join $standin build lib requal_tt.lib]]} {
    set standin_lib [read_text [file join $standin build lib requal_tt.lib]]
}

test standin-1.1 {the stand-in characterises} -body {
    lindex $standin_run 0
} -result 0

# 0.69 RC with R = 150 ohm and C = 60 fF load, plus 30 fF on Y; slew 5 ps, load 60 fF
test standin-1.2 {delays against 0.69 R C} -body {
    set y [lindex [liberty_table $standin_lib requal_buf_2 Y cell_rise] 0 2]
    set y_n [lindex [liberty_table $standin_lib requal_buf_2 Y_N cell_rise] 0 2]
    list [near $y [expr {0.69 * 150 * 90e-15 * 1e12}] 0.4] \
        [near $y_n [expr {0.69 * 150 * 60e-15 * 1e12}] 0.4]
} -result {1 1}

# 20% to 80% of an RC edge is ln(4) R C
test standin-1.3 {slews against ln(4) R C} -body {
    set y [lindex [liberty_table $standin_lib requal_buf_2 Y fall_transition] 0 2]
    near $y [expr {log(4) * 150 * 90e-15 * 1e12}] 0.4
} -result 1

# Y rising draws 30 fF x 0.3 V more from VCC at 2.5 V, Y falling returns it;
# each output of the pair carries half of the cell's edge
test standin-1.4 {energy and its sense against VCC C dV} -body {
    set rise [lindex [liberty_table $standin_lib requal_buf_2 Y rise_power] 1 1]
    set fall [lindex [liberty_table $standin_lib requal_buf_2 Y fall_power] 1 1]
    set expected [expr {2.5 * 30e-15 * 0.3 * 1e15 / 2}]
    list [near $rise $expected 0.1] [near $fall [expr {-$expected}] 0.1]
} -result {1 1}

test standin-1.5 {pin capacitance is the 10 fF, the 2.2 uA input current taken out} -body {
    near [liberty_value $standin_lib requal_buf_2 {pin \(A\) \{[^\}]*?\n      capacitance : (\S+);}] 10.0 0.1
} -result 1

test standin-1.6 {leakage of the cell and of the fixture's bias} -body {
    list [liberty_value $standin_lib requal_buf_2 {cell_leakage_power : (\S+);}] \
        [liberty_value $standin_lib requal_bias {cell_leakage_power : (\S+);}]
} -result {5000 375}

test standin-1.7 {Verilog delays are the middle grid point of the tables, in ns} -body {
    set rise [lindex [liberty_table $standin_lib requal_buf_2 Y cell_rise] 1 1]
    set fall [lindex [liberty_table $standin_lib requal_buf_2 Y cell_fall] 1 1]
    set model [read_text [file join $standin build verilog requal_buf_2 requal_buf_2.v]]
    regexp {\(A => Y\) = \((\S+), (\S+)\);} $model -> verilog_rise verilog_fall
    list [expr {abs($verilog_rise * 1000 - $rise) <= 0.05}] [expr {abs($verilog_fall * 1000 - $fall) <= 0.05}]
} -result {1 1}

test standin-1.8 {the models without timing are copied unchanged} -body {
    string equal [read_text [file join $standin build verilog requal_bias requal_bias.v]] \
        [read_text [file join $root cells requal_bias requal_bias.v]]
} -result 1

# The ideal latch of the stand-in: its state follows D through 1 ps while CK
# is above CK_N, so D must lead the closing edge by about ln(2) ps to be
# stored (setup), and may change about as long before it without harm (hold).

proc constraint_rows {text cell pin type} {
    set body [cell_body $text $cell]
    if {![regexp [string map [list PIN $pin TYPE $type] {pin \(PIN\) \{.*?timing_type : TYPE;(.*?)\n      \}}] \
            $body -> timing]} {
        error "no $type on $cell/$pin"
    }
    set result {}
    foreach kind {rise_constraint fall_constraint} {
        regexp [string map [list KIND $kind] {KIND \(requal_constraint\) \{.*?values \((.*?)\);}] $timing -> values
        lappend result [lmap row [regexp -all -inline {"[^"]*"} $values] {split [string trim $row \"] ,}]
    }
    return $result
}

test standin-2.1 {setup is positive and hold negative, about ln(2) ps each way} -body {
    lassign [constraint_rows $standin_lib requal_dlat_2 D setup_falling] rise fall
    lassign [constraint_rows $standin_lib requal_dlat_2 D hold_falling] hold_rise hold_fall
    set setup [lindex $rise 0 0]
    set hold [lindex $hold_rise 0 0]
    list [expr {$setup > 0 && abs($setup - log(2)) < 1.0}] [expr {$hold < 0 && abs($hold + log(2)) < 1.0}] \
        [expr {abs([lindex $fall 0 0] - $setup) < 0.3}]
} -result {1 1 1}

test standin-2.2 {D_N carries the constraints of D with its edges exchanged} -body {
    lassign [constraint_rows $standin_lib requal_dlat_2 D setup_falling] rise fall
    lassign [constraint_rows $standin_lib requal_dlat_2 D_N setup_rising] rise_n fall_n
    list [expr {$rise_n eq $fall}] [expr {$fall_n eq $rise}]
} -result {1 1}

# 0.69 R C of the output with 10 fF inside and 60 fF of load, plus ln(2) ps for the state
test standin-2.3 {D to Q and CK to Q against 0.69 R C} -body {
    set expected [expr {0.69 * 150 * 70e-15 * 1e12 + log(2)}]
    set transparent [lindex [liberty_table $standin_lib requal_dlat_2 Q cell_rise] 0 2]
    set body [cell_body $standin_lib requal_dlat_2]
    set timing [lindex [regexp -all -inline {related_pin : "CK";[^\}]*timing_type : rising_edge;[^\}]*cell_rise[^\}]*\}} $body] 0]
    regexp {values \("[^"]*"} $timing first
    set opening [string trim [lindex [split [string range $first 9 end-1] ,] 2]]
    list [near $transparent $expected 1.0] [near $opening $expected 1.0]
} -result {1 1}

# constraint logs
set constraint_task [dict create type latch_constraint cell requal_dlat_2 \
    corner [dict create name tt vdd 2.5 temp 27] slew 5 clock_slew 25 name test]
set good_log "knee setup_rise 1 0 1.2e-12\nknee setup_fall 1 0 1.1e-12\nknee hold_rise 1 0 -9e-13\nknee hold_fall 1 0 -8e-13\n"

test latch-1.1 {knees of a constraint run, in ps} -body {
    lassign [latch::record_constraint $constraint_task $good_log] key figures
    list $key [lmap {kind value} [dict get $figures constraint] {list $kind [format %.2f $value]}]
} -result {{requal_dlat_2 tt constraint 5 25} {{setup_rise 1.20} {setup_fall 1.10} {hold_rise -0.90} {hold_fall -0.80}}}

foreach {number change pattern} {
    2 {knee hold_fall 1 0 -8e-13} {*hold of D fall*the search printed 0 results}
    3 {knee setup_rise 1 0 1.2e-12} {*setup of D rise*the search printed 2 results}
} {
    test latch-1.$number "a search that printed a wrong count of results fails" -body {
        if {$number == 2} {
            set log [string map [list "$change\n" ""] $good_log]
        } else {
            set log "$good_log$change\n"
        }
        latch::record_constraint $constraint_task $log
    } -returnCodes error -match glob -result $pattern
}

foreach {number line pattern} {
    4 {knee setup_rise 0 0 2.5e-11} {*setup of D rise*does not hold the knee (works at the late end: 0, at the early end: 0)}
    5 {knee setup_rise 1 1 -2.5e-11} {*setup of D rise*does not hold the knee (works at the late end: 1, at the early end: 1)}
    6 {knee setup_rise 1 0 nan} {*setup of D rise*'nan' is not a number}
} {
    test latch-1.$number "a search that does not resolve fails: $line" -body {
        latch::record_constraint $constraint_task \
            [string map [list "knee setup_rise 1 0 1.2e-12" $line] $good_log]
    } -returnCodes error -match glob -result $pattern
}

test latch-1.7 {each search expects the stored level its constraint keeps} -body {
    lmap kind {setup_rise setup_fall hold_rise hold_fall} {
        set lines [latch::search $kind d d_n ck ck_n q q_n 2.2 2.5 8.3 8.3 700 5.0]
        regexp {let works = \((-?1) \*} [join $lines \n] -> sign
        set sign
    }
} -result {1 -1 -1 1}

# Verilog limits: the larger of the two edges of D, whichever it is
source [file join $root char characterise.tcl]

proc latch_results {setup_rise setup_fall hold_rise hold_fall} {
    set results [dict create]
    foreach slew $cells::slews {
        foreach other $cells::slews {
            dict set results [list requal_dlat_2 tt constraint $slew $other] constraint \
                [dict create setup_rise $setup_rise setup_fall $setup_fall hold_rise $hold_rise hold_fall $hold_fall]
        }
        foreach load $cells::loads {
            foreach arc {{D Q} {D_N Q_N} {CK Q} {CK_N Q_N}} {
                dict set results [list requal_dlat_2 tt $slew $load] arc $arc \
                    [dict create delay_rise 5.0 delay_fall 6.0 slew_rise 7.0 slew_fall 8.0]
            }
        }
    }
    return $results
}

foreach {number values expected} {
    1 {2.0 1.5 -1.0 -1.2} {0.0020 -0.0010}
    2 {1.5 2.0 -1.2 -1.0} {0.0020 -0.0010}
} {
    test specify-1.$number "setup and hold limits are the larger edge: $values" -body {
        set char::results [latch_results {*}$values]
        set lines [lmap entry [char::specify_entries requal_dlat_2 tt 25 20] {views::specify_line $entry}]
        regexp {\$setup\(D, negedge CK, (\S+)\);} [join $lines \n] -> setup
        regexp {\$hold\(negedge CK, D, (\S+)\);} [join $lines \n] -> hold
        list $setup $hold
    } -result $expected
}

# Failing runs

test run-1.1 {-jobs 0 fails} -body {
    characterise $standin -jobs 0
} -result {1 {characterise.tcl: -jobs must be a whole number of at least 1}}

test run-1.2 {an unknown option fails} -body {
    characterise $standin -threads 2
} -result {1 {characterise.tcl: unknown option '-threads'; options are -jobs, -corners, -out, -models, -work}}

test run-1.3 {an unknown corner fails} -body {
    characterise $standin -corners "tt nokit"
} -result {1 {characterise.tcl: no corner nokit in signoff/requal.toml (corners: tt)}}

test run-1.4 {a missing extracted netlist fails} -body {
    set tree [standin_root no_netlist]
    file delete [file join $tree build extracted requal_buf_2.spice]
    characterise $tree -jobs 1
} -match glob -result {1 {*build/extracted/requal_buf_2.spice: cannot be read}}

# ngspice stand-ins from tests/cases/char/fake; no Liberty is left behind.
# The latch's constraint runs start first.
foreach {number mode pattern} {
    5 garbled {*requal_dlat_2, setup of D rise, corner tt, D slew 5 ps, CK slew 5 ps: '1.2.3e-12' is not a number}
    6 exit {*requal_dlat_2, corner tt, D slew 5 ps, CK slew 5 ps: ngspice failed*}
    7 error {*requal_dlat_2, corner tt, D slew 5 ps, CK slew 5 ps: ngspice reported 'Error: no such device'*}
    8 silent {*requal_dlat_2, setup of D rise, corner tt, D slew 5 ps, CK slew 5 ps: the search printed 0 results}
    9 flat {*requal_dlat_2, setup of D rise, corner tt, D slew 5 ps, CK slew 5 ps: the bracket * does not hold the knee*}
} {
    test run-1.$number "ngspice that is $mode fails the run" -setup {
        set tree [standin_root fake_$mode]
        set saved $env(PATH)
        set env(PATH) "[file join $cases fake]:$env(PATH)"
        set env(FAKE_NGSPICE) $mode
    } -body {
        lassign [characterise $tree -jobs 1] status output
        list $status [string match $pattern $output] \
            [file exists [file join $tree build lib requal_tt.lib]] $output
    } -cleanup {
        set env(PATH) $saved
        unset env(FAKE_NGSPICE)
    } -match glob -result [list 1 1 0 *]
}

test run-1.10 {a constraint run that stops on a time step too small at every step fails} -setup {
    set tree [standin_root fake_stuck]
    set saved $env(PATH)
    set env(PATH) "[file join $cases fake]:$env(PATH)"
    set env(FAKE_NGSPICE) stuck
} -body {
    lassign [characterise $tree -jobs 1] status output
    list $status [string match {*requal_dlat_2, corner tt, D slew 5 ps, CK slew 5 ps: ngspice reported\
        'doAnalyses: TRAN:  Timestep too small;*' at a largest step of 3.0 ps, attempt 3 of 3 (see *} $output] \
        [file exists [file join $tree build lib requal_tt.lib]]
} -cleanup {
    set env(PATH) $saved
    unset env(FAKE_NGSPICE)
} -result {1 1 0}

test run-1.11 {a constraint run that stops once is run again at the next step and goes on} -setup {
    set tree [standin_root fake_stuck_once]
    set saved $env(PATH)
    set env(PATH) "[file join $cases fake]:$env(PATH)"
    set env(FAKE_NGSPICE) stuck_once
} -body {
    lassign [characterise $tree -jobs 1] status output
    set deck [read_text [file join $tree build char worker1 requal_dlat_2.tt.d0.c0.sp]]
    list $status [string match {*slew * ps, load * fF*} $output] \
        [regexp {largest step 4.0 ps} $deck] [regexp -line {^tran .* 0 4p$} $deck]
} -cleanup {
    set env(PATH) $saved
    unset env(FAKE_NGSPICE)
} -result {1 1 1 1}

# Nodes that a fixture's .nodeset names must exist in the extracted netlists,
# or a re-extraction that renames them drops the aid without a word.

# nodes of the nodesets in a fixture or deck that it and the extracted
# netlists do not hold
proc missing_nodes {text} {
    global root
    set instances [dict create]
    set missing {}
    set lines [split $text \n]
    foreach line $lines {
        if {[regexp -nocase {^(x\S+)\s.*\s(\S+)$} $line -> instance cell]} {
            dict set instances [string tolower $instance] $cell
        }
    }
    set own [string tolower [regexp -all -inline {\S+} [join [lsearch -all -inline -not -regexp $lines {^\s*\.nodeset}] " "]]]
    foreach line $lines {
        if {![regexp -nocase {^\.nodeset\s} $line]} {
            continue
        }
        foreach {- instance net} [regexp -all -inline -nocase {v\((?:([^.()\s]+)\.)?([^()\s]+)\)} $line] {
            set instance [string tolower $instance]
            if {$instance eq ""} {
                if {[string tolower $net] ni $own} {
                    lappend missing $net
                }
                continue
            }
            if {![dict exists $instances $instance]} {
                lappend missing "$instance.$net"
                continue
            }
            set path [file join $root build extracted [dict get $instances $instance].spice]
            if {![file exists $path]} {
                lappend missing "$instance.$net"
                continue
            }
            set nets [string tolower [regexp -all -inline {\S+} [read_text $path]]]
            if {[string tolower $net] ni $nets} {
                lappend missing "$instance.$net"
            }
        }
    }
    return $missing
}

test fixture-1.1 {every node of the configuration's nodesets is in the extracted netlists} -body {
    set here [pwd]
    cd $root
    set fixtures [dict get [config::load signoff/requal.toml] fixtures]
    cd $here
    set checked 0
    set missing {}
    dict for {cell fixture} $fixtures {
        if {[regexp -nocase {\.nodeset} $fixture]} {
            incr checked
            set nodes [missing_nodes $fixture]
            if {$nodes ne ""} {
                lappend missing $cell $nodes
            }
        }
    }
    list [expr {$checked > 0}] $missing
} -result {1 {}}

test fixture-1.2 {a renamed node, an unknown instance and an unknown net are found} -body {
    missing_nodes "xbias VBN VCC VEE requal_bias\n.nodeset v(xbias.pg)=0.5 v(xbias.pgate)=0.5 v(xnone.a)=1 v(vbn)=0.5 v(vbx)=0.5"
} -result {xbias.pgate xnone.a vbx}

test fixture-1.3 {every node of the benches' nodesets is in the deck or the extracted netlists} -body {
    set checked 0
    set missing {}
    foreach deck [lsort [glob -directory [file join $root benches] *.sp]] {
        set text [read_text $deck]
        if {[regexp -nocase -line {^\.nodeset} $text]} {
            incr checked
            set nodes [missing_nodes $text]
            if {$nodes ne ""} {
                lappend missing [file tail $deck] $nodes
            }
        }
    }
    list [expr {$checked >= 3}] $missing
} -result {1 {}}

# The built Liberty of requal_buf_2 at tt against hand calculations and a
# second simulation. Needs `make liberty`; a missing file fails.

set built [file join $root build lib requal_tt.lib]
set extracted [file join $root build extracted requal_buf_2.spice]
set lib ""
if {[file exists $built]} {
    set lib [read_text $built]
}

# a .param or model parameter of the kit's files, as a number
proc kit_number {path pattern} {
    if {![regexp -line $pattern [read_text $path] -> value]} {
        error "no $pattern in [file tail $path]"
    }
    return $value
}

# end resistance of the kit's rppd times its width, from its subcircuit
proc rppd_head {} {
    set text [read_text [file join [kit] libs.tech ngspice models resistors_mod.lib]]
    if {![regexp {\.subckt rppd .*?\n\+rzspec=([0-9.eE+-]+)\s} $text -> head]} {
        error "no rzspec in the kit's rppd"
    }
    return $head
}

# an rppd of the extracted netlist between two nets, in ohm at tt
proc load_resistance {net} {
    global extracted
    if {![regexp -line "^X\\S+ VCC $net VEE rppd l=(\\S+)u w=(\\S+)u" [read_text $extracted] -> l w]} {
        error "no rppd load on $net"
    }
    set models [file join [kit] libs.tech ngspice models]
    set sheet [kit_number [file join $models cornerRES.lib] {^\s*\.param rsh_rppd\s*=\s*(\S+)}]
    set head [rppd_head]
    return [expr {$sheet * $l / ($w + 0.006) + 2 * $head / ($w * 1e-6)}]
}

test buffer-1.1 {delay against 0.69 R_L C_load plus the intrinsic delay} -body {
    set r [load_resistance Y]
    set rows [liberty_table $lib requal_buf_2 Y cell_rise]
    set intrinsic [lindex $rows 0 0]
    set delay [lindex $rows 0 2]
    set expected [expr {$intrinsic + 0.69 * $r * (60e-15 - 5e-15) * 1e12}]
    list [format %.0f $r] [expr {abs($delay / $expected - 1) < 0.15}]
} -result {153 1}

# slew 100 ps, load 5 fF, where rise and fall are 3.5 ps apart
test buffer-1.2 {rising and falling delays match a second simulation, not exchanged} -body {
    set directory [file join $work edges]
    file mkdir $directory
    set header [list "* second simulation of requal_buf_2 edges" \
        {*}[config::model_lines [kit] [dict create process tt res typ cap typ hbt typ]]]
    foreach cell {requal_buf_2 requal_bias} {
        lappend header ".include [file join $root build extracted $cell.spice]"
    }
    set body [lrange [split [read_text [file join $cases buffer_edges.sp]] \n] 1 end]
    write_text [file join $directory run.sp] [join [concat $header $body] \n]
    write_text [file join $directory .spiceinit] "set num_threads=1\n[join [lmap model \
        {psp103 psp103_nqs r3_cmc mosvar} {string cat "osdi " [file join [kit] libs.tech ngspice osdi $model.osdi]}] \n]\n"
    set output [exec env -C $directory OMP_NUM_THREADS=1 ngspice -b run.sp 2>@1]
    if {![regexp {rise_ps = (\S+)} $output -> rise] || ![regexp {fall_ps = (\S+)} $output -> fall]} {
        error "no delays in the second simulation: $output"
    }
    set table_rise [lindex [liberty_table $lib requal_buf_2 Y cell_rise] 2 0]
    set table_fall [lindex [liberty_table $lib requal_buf_2 Y cell_fall] 2 0]
    list [near $table_rise $rise 0.2] [near $table_fall $fall 0.2] [expr {abs($rise - $fall) > 1.0}]
} -result {1 1 1}

# current-mode bandgap: I_ref = VBE1 / R_C + VT ln(8) / R_P, VBE1 of an npn13G2
# (Nx = 1) at the PTAT current; the tail has 30 fingers of the reference device
test buffer-1.3 {supply current against V_BG / R_REF times the mirror ratio} -body {
    set models [file join [kit] libs.tech ngspice models]
    set sheet [kit_number [file join $models cornerRES.lib] {^\s*\.param rsh_rppd\s*=\s*(\S+)}]
    set head [rppd_head]
    set r_c [expr {$sheet * 35 / 0.506 + 2 * $head / 0.5e-6}]
    set r_p [expr {$sheet * 5.5 / 0.506 + 2 * $head / 0.5e-6}]
    set vt [expr {1.380649e-23 * 300.15 / 1.602177e-19}]
    set i_q1 [expr {$vt * log(8) / $r_p}]
    set saturation [expr {[kit_number [file join $models sg13g2_hbt_mod.lib] {^\+ is = '(\S+)\*\(Nx\*0\.25\)\*vbic_is'}] * 0.25}]
    set vbe [expr {1.018 * $vt * log($i_q1 / $saturation)}]
    set v_bg [expr {$vbe + $vt * log(8) * $r_c / $r_p}]
    set expected [expr {30 * $v_bg / $r_c * 1e3}]
    set measured [expr {[liberty_value $lib requal_buf_2 {cell_leakage_power : (\S+);}] / 2.5 / 1e3}]
    list [format %.2f $v_bg] [expr {abs($measured / $expected - 1) < 0.25}]
} -result {1.07 1}

# the on transistor's base-emitter depletion charge over the swing, the
# base-collector charges over twice the swing (its collector falls as its base
# rises), the diffusion charge TF I_tail and the wiring on A
test buffer-1.4 {pin capacitance against the input pair's base capacitance from the model} -body {
    set models [file join [kit] libs.tech ngspice models]
    set card [file join $models sg13g2_hbt_mod.lib]
    set scale 0.5
    set cje [expr {[kit_number $card {^\+ cje = '(\S+)\*\(Nx\*0\.25\)\*\*0\.975\*vbic_cje'}] * $scale ** 0.975}]
    set cbeo [expr {[kit_number $card {^\+ cbeo = '(\S+)\*\(Nx\*0\.25\)\*\*0\.975'}] * $scale ** 0.975}]
    set cbc [expr {([kit_number $card {^\+ cjc = '(\S+)\*\(Nx\*0\.25\)\*vbic_cjc'}] \
        + [kit_number $card {^\+ cbco = '(\S+)\*\(Nx\*0\.25\)'}] \
        + [kit_number $card {^\+ cjep = '(\S+)\*\(Nx\*0\.25\)\*vbic_cjc'}]) * $scale}]
    set tf [kit_number $card {^\+ tf = '(\S+)\*vbic_tf}]
    set vt 0.025865
    set vbe_on [expr {1.018 * $vt * log(2e-3 / (4.81e-17 * $scale))}]

    # depletion charge, with the model's linear extension above fc pe
    set pe 0.92
    set me 0.12
    set fc 0.8
    set charge 0.0
    for {set step 0} {$step < 300} {incr step} {
        set v [expr {$vbe_on - 0.3 + ($step + 0.5) * 1e-3}]
        if {$v < $fc * $pe} {
            set c [expr {$cje / (1 - $v / $pe) ** $me}]
        } else {
            set c [expr {$cje / (1 - $fc) ** (1 + $me) * (1 - $fc * (1 + $me) + $me * $v / $pe)}]
        }
        set charge [expr {$charge + $c * 1e-3}]
    }
    set tail [expr {[liberty_value $lib requal_buf_2 {cell_leakage_power : (\S+);}] / 2.5 * 1e-6}]
    set wiring 0.0
    foreach {- value} [regexp -all -inline -line {^Cw\d+ (?:A \S+|\S+ A) (\S+)$} [read_text $extracted]] {
        set wiring [expr {$wiring + $value}]
    }
    set expected [expr {($charge / 0.3 + $cbeo + 2 * $cbc + $tf * $tail / 0.3 + $wiring) * 1e15}]
    set measured [liberty_value $lib requal_buf_2 {pin \(A\) \{[^\}]*?\n      capacitance : (\S+);}]
    list [expr {abs($measured / $expected - 1) < 0.2}] [expr {$expected > 12 && $expected < 20}]
} -result {1 1}

cleanupTests
