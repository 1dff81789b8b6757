# tech/template.tcl: its own checks stop a layout script with a clear message.
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests template]
file delete -force $work
file mkdir $work
set magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

# run a few template calls in Magic; returns {status output}
proc run_template {body} {
    global root work magicrc
    set script [file join $work case.tcl]
    set channel [open $script w]
    puts $channel "source [list [file join $root tech template.tcl]]"
    puts $channel "namespace import requal::*"
    puts $channel $body
    puts $channel "quit -noprompt"
    close $channel
    set status [catch {exec magic -dnull -noconsole -rcfile $magicrc $script < /dev/null 2>@1} output]
    return [list $status $output]
}

test template-1.1 {a width of whole sites is accepted} -body {
    run_template {puts "width [begin case_cell 20]"}
} -match glob -result {0 *width 9.6*}

test template-1.2 {a width that is not a whole number of sites fails} -body {
    run_template {begin case_cell 20.5}
} -match glob -result {1 *case_cell: width must be a whole number of sites, got '20.5'*}

test template-1.3 {a width of no sites fails} -body {
    run_template {begin case_cell 0}
} -match glob -result {1 *width must be a whole number of sites*}

test template-2.1 {an empty rectangle fails and names the cell} -body {
    run_template {begin case_cell 4
        rect metal1 1 1 1 2}
} -match glob -result {1 *empty metal1 rectangle 1 1 1 2 in case_cell*}

test template-2.2 {a rectangle one grid step wide is drawn} -body {
    run_template {begin case_cell 4
        rect metal1 1 1 1.005 2
        puts done}
} -match glob -result {0 *done*}

test template-2.3 {a signal pin on the 0.48 um grid is drawn} -body {
    run_template {begin case_cell 10
        signal_pin A 2.4 12.0 1.0 0.24 input
        puts done}
} -match glob -result {0 *done*}

test template-2.4 {a signal pin 5 nm off the grid fails and names the pin} -body {
    run_template {begin case_cell 10
        signal_pin A 2.405 12.0 1.0 0.24 input}
} -match glob -result {1 *case_cell: pin A at x = 2.405 is not on the 0.48 um grid*}

test template-3.1 {a device that was never generated fails with the command to run} -body {
    run_template {devices {nokit_device}}
} -match glob -result {1 *device nokit_device has no GDS*make devices*}

cleanupTests
