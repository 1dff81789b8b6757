# Tests of block/flow.tcl and the routed block it writes

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests block]
set def [file join $root build block requal_clkgen.def]
file delete -force $work
file mkdir $work

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A copy of the flow's inputs with the netlist changed by a string map,
# run there. Returns {status output}.
proc flow_run {name changes} {
    global root work
    set tree [file join $work $name]
    file mkdir $tree
    foreach item {block lef tech} {
        file copy [file join $root $item] $tree
    }
    set netlist [file join $tree block requal_clkgen.v]
    write_text $netlist [string map $changes [read_text $netlist]]
    set here [pwd]
    cd $tree
    set status [catch {exec timeout 300 openroad -exit -no_init block/flow.tcl 2>@1} output]
    cd $here
    return [list $status $output]
}

# the entries of one DEF section, each as one line of words
proc def_section {text name} {
    if {![regexp "\n$name \\d+ ;(.*?)\nEND $name" $text -> body]} {
        return {}
    }
    set entries {}
    foreach entry [split $body ";"] {
        set entry [string trim [regsub -all {\s+} $entry " "]]
        if {$entry ne ""} {
            lappend entries $entry
        }
    }
    return $entries
}

# instance -> row index, from the placed components
proc def_rows {text} {
    set rows {}
    foreach entry [def_section $text COMPONENTS] {
        if {[regexp {^- (\S+) \S+ .*\+ (?:PLACED|FIXED) \( \S+ (\S+) \)} $entry -> instance y]} {
            dict set rows $instance [expr {($y - 25200) / 25200}]
        }
    }
    return $rows
}

test block-1.1 {a row without a bias cell stops the flow and is named} -body {
    lassign [flow_run nobias [list {requal_bias bias_row2 (.VBN(VBN_ROW2), .VCC(VCC), .VEE(VEE));} ""]] \
        status output
    list $status [regexp {row 2 \(y 75\.6 um\) holds no requal_bias} $output] \
        [file exists [file join $work nobias build block requal_clkgen.def]]
} -result {1 1 0}

test block-1.2 {a netlist with an unknown cell stops the flow and writes no DEF} -body {
    lassign [flow_run unknown [list {requal_dlat_2 retime} {requal_dlat_9 retime}]] status output
    list $status [file exists [file join $work unknown build block requal_clkgen.def]]
} -result {1 0}

test block-2.1 {every instance's VBN is on its own row's net and no other} -body {
    set text [read_text $def]
    set rows [def_rows $text]
    set wrong {}
    set seen 0
    foreach entry [def_section $text SPECIALNETS] {
        if {![regexp {^- VBN_ROW(\d+) } $entry -> row]} {
            continue
        }
        foreach {- instance} [regexp -all -inline {\( (\S+) VBN \)} $entry] {
            incr seen
            if {[dict get $rows $instance] != $row} {
                lappend wrong $instance
            }
        }
    }
    list $seen [dict size $rows] $wrong
} -match glob -result {56 56 {}}

test block-2.2 {the bias nets are neither routed nor ordinary nets} -body {
    set text [read_text $def]
    set found {}
    foreach entry [def_section $text SPECIALNETS] {
        if {[string match "- VBN_ROW*" $entry] && [string match "*+ ROUTED*" $entry]} {
            lappend found [lindex $entry 1]
        }
    }
    foreach entry [def_section $text NETS] {
        if {[string match "* VBN )*" $entry]} {
            lappend found [lindex $entry 1]
        }
    }
    set found
} -result {}

test block-2.3 {each row holds a requal_bias} -body {
    set text [read_text $def]
    set rows [def_rows $text]
    set held {}
    foreach entry [def_section $text COMPONENTS] {
        if {[lindex $entry 2] eq "requal_bias"} {
            lappend held [dict get $rows [lindex $entry 1]]
        }
    }
    lsort -integer $held
} -result {0 1 2}

test block-2.4 {every via of the power grid has at least 11 cuts} -body {
    set text [read_text $def]
    set small {}
    set count 0
    foreach entry [def_section $text VIAS] {
        if {[regexp {^- (\S+) .*\+ ROWCOL (\d+) (\d+)} $entry -> name rows columns]} {
            incr count
            if {$rows * $columns < 11} {
                lappend small $name
            }
        }
    }
    list [expr {$count > 0}] $small
} -result {1 {}}

cleanupTests
