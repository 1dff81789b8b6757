# Tests of tests/all.tcl and its known misses
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases runner]
set work [file join $root build tests runner]
file delete -force $work
file mkdir $work

# all.tcl in a tree of its own with the given test files and pending list;
# returns {status last-lines}
proc run_tree {name files pending} {
    global root cases work
    set tree [file join $work $name]
    file mkdir [file join $tree tests] [file join $tree signoff]
    file copy [file join $root tests all.tcl] [file join $tree tests]
    foreach file $files {
        file copy [file join $cases $file] [file join $tree tests]
    }
    if {$pending ne ""} {
        file copy [file join $cases $pending] [file join $tree signoff pending]
    }
    set status [catch {exec [info nameofexecutable] [file join $tree tests all.tcl] 2>@1} output]
    regsub {\nchild process exited abnormally$} $output "" output
    set lines [split $output \n]
    set start [lsearch -exact $lines "Test files: [llength $files]"]
    return [list $status [lrange $lines $start+1 end]]
}

test runner-1.1 {a listed miss that still fails is counted and passes the run} -body {
    run_tree good known.test good.pending
} -result {0 {{Known misses: 1 (miss: rows of signoff/pending)} {1 passed, 0 failed}}}

test runner-1.2 {a knownMiss case without a row fails} -body {
    run_tree no_row known.test no_row.pending
} -result {1 {{known.test: known-1.2 is a knownMiss case with no miss:known:known-1.2 row} {1 passed, 1 failed}}}

test runner-1.3 {a listed miss that passes fails until its row goes} -body {
    run_tree stale stale.test stale.pending
} -result {1 {{stale.test: listed miss stale-1.1 passes; remove its row miss:stale:stale-1.1} {0 passed, 1 failed}}}

test runner-1.4 {a row for a case that is no known miss fails} -body {
    lindex [run_tree not_miss known.test not_miss.pending] 1 end-1
} -result {known.test: listed miss known-1.1 is no knownMiss case of the file}

test runner-1.5 {a row for a file that does not exist fails} -body {
    lindex [run_tree no_file known.test no_file.pending] 1 end-1
} -result {miss:gone rows name no file gone.test}

test runner-1.10 {a miss row whose name is no case of its key is not read} -body {
    run_tree other known.test other.pending
} -result {0 {{Known misses: 1 (miss: rows of signoff/pending)} {1 passed, 0 failed}}}

foreach {number name message} {
    6 "" {all.tcl: * cannot be read}
    7 garbled {all.tcl: pending:2: a miss row is miss:KEY:NAME and a reason}
    8 no_reason {all.tcl: pending:2: a miss row is miss:KEY:NAME and a reason}
    9 twice {all.tcl: pending:2: miss:known:known-1.2 is listed twice}
} {
    test runner-1.$number "a pending list that is [expr {$name eq "" ? "missing" : $name}] fails" -body {
        lassign [run_tree case$number known.test [expr {$name eq "" ? "" : "$name.pending"}]] status lines
        list $status [string match $message [lindex $lines 0]] [lindex $lines end]
    } -result {1 1 {0 passed, 1 failed}}
}

cleanupTests
