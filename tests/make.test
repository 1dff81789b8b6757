# Makefile: bad inputs stop the build with a clear message and leave no view.
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests make]
file delete -force $work
file mkdir $work
set make [auto_execok make]

# run make in a folder with the given environment changes; returns
# {status output}
proc run_make {folder environment args} {
    global make
    set saved {}
    foreach {name value} $environment {
        if {[info exists ::env($name)]} {
            lappend saved $name $::env($name)
        } else {
            lappend saved $name ""
        }
        if {$value eq ""} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    set status [catch {exec {*}$make -C $folder {*}$args 2>@1} output]
    foreach {name value} $saved {
        if {$value eq ""} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    return [list $status $output]
}

# a copy of the project's sources, so that a test may add a broken cell
proc copy_tree {name} {
    global root work
    set tree [file join $work $name]
    file mkdir $tree
    foreach item {Makefile cells tech signoff benches} {
        file copy [file join $root $item] $tree
    }
    return $tree
}

test make-1.1 {a missing PDK_ROOT stops make} -body {
    run_make $root {PDK_ROOT ""} check
} -match glob -result {1 *PDK_ROOT is not set*}

test make-1.2 {a PDK_ROOT without the kit stops make} -body {
    run_make $root [list PDK_ROOT [file join $work nokit]] check
} -match glob -result {1 *no ihp-sg13g2 kit under PDK_ROOT*}

test make-1.3 {a missing tool stops make and is named} -setup {
    set bin [file join $work bin]
    file mkdir $bin
    foreach tool {tclsh klayout xschem ngspice netgen signoff} {
        file link -symbolic [file join $bin $tool] [auto_execok $tool]
    }
} -body {
    run_make $root [list PATH $bin] check
} -cleanup {
    file delete -force $bin
} -match glob -result {1 *the tool 'magic' is not on PATH*}

test make-1.4 {a cell that does not exist stops make} -body {
    run_make $root {} check CELLS=nokit_cell
} -match glob -result {1 *no cell 'nokit_cell'*}

test make-1.5 {the real cells pass the input check} -body {
    lindex [run_make $root {} check] 0
} -result 0

test make-2.1 {a layout script that fails leaves no GDS behind} -setup {
    set tree [copy_tree broken]
    set cell [file join $tree cells requal_bias requal_bias.tcl]
    set channel [open $cell r]
    fconfigure $channel -encoding utf-8
    set script [read $channel]
    close $channel
    set channel [open $cell w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel [string map {"\nfinish\n" "\nrect metal1 1 1 0 0\nfinish\n"} $script]
    close $channel
} -body {
    set result [run_make $tree {} build/gds/requal_bias.gds]
    list [lindex $result 0] \
        [string match "*layout script of requal_bias failed*" [lindex $result 1]] \
        [glob -nocomplain -directory [file join $tree build gds] requal_bias.gds*]
} -result {1 1 {}}

cleanupTests
