# Runs every tests/*.test in its own tclsh and exits non-zero on any failure.
# Options are passed on to each file (for example -match or -verbose).
#
# A case that fails and stays in carries the constraint knownMiss and a row
# "miss:FILE:CASE reason" in signoff/pending (FILE without .test, CASE named
# FILE-N.N as every case here is). Such a case is skipped in the first run of
# its file and run alone afterwards, where it must still fail. A knownMiss
# case without a row, a row without a case, and a listed case that passes
# are failures. Other miss: rows (a mutant that survives) are not read here.
set directory [file dirname [file normalize [info script]]]
set pending [file join [file dirname $directory] signoff pending]
set shell [info nameofexecutable]

# A skipped case counts as failed unless the run was filtered on purpose.
set filtered 0
foreach option {-match -skip -file -notfile -constraints} {
    if {$option in $argv} {
        set filtered 1
    }
}

set passed 0
set failed 0
set skipped 0
set misses 0
set broken {}
set failing {}
set problems {}

# miss rows of the pending list, as a dict FILE -> {CASE ...}
proc read_misses {path} {
    if {![file isfile $path] || [catch {open $path r} channel]} {
        error "$path cannot be read"
    }
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    set misses [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![string match miss:* $line]} {
            continue
        }
        if {![regexp {^miss:([A-Za-z0-9_]+):([A-Za-z0-9_.-]+)\s+\S} $line -> file name]} {
            error "[file tail $path]:$number: a miss row is miss:KEY:NAME and a reason"
        }
        if {![string match $file-* $name]} {
            continue
        }
        if {[dict exists $misses $file] && $name in [dict get $misses $file]} {
            error "[file tail $path]:$number: miss:$file:$name is listed twice"
        }
        dict lappend misses $file $name
    }
    return $misses
}

# run one test file; returns {output totals} with totals empty if none printed
proc run_file {file arguments} {
    global shell
    set output ""
    set totals ""
    set pipe [open |[list $shell $file {*}$arguments 2>@1] r]
    fconfigure $pipe -encoding utf-8
    while {[gets $pipe line] >= 0} {
        append output $line \n
        if {[regexp {^[^:]+:\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)$} \
                $line -> total pass skip fail]} {
            set totals [list $total $pass $skip $fail]
        }
    }
    if {[catch {close $pipe}]} {
        return [list $output ""]
    }
    return [list $output $totals]
}

if {[catch {read_misses $pending} listed]} {
    puts "all.tcl: $listed"
    puts "0 passed, 1 failed"
    exit 1
}

set files [lsort [glob -nocomplain -directory $directory *.test]]
foreach file $files {
    set name [file tail $file]
    set stem [file rootname $name]
    puts $name
    flush stdout

    lassign [run_file $file [concat -verbose bse $argv]] output summary
    puts -nonewline $output
    flush stdout

    # a file that crashed or printed no totals is one failure
    if {$summary eq ""} {
        lappend broken $name
        incr failed
        continue
    }
    lassign $summary total pass skip fail
    incr passed $pass
    incr failed $fail
    incr skipped $skip
    if {$fail > 0} {
        lappend failing $name
    }

    # known misses: each skipped one needs its row, and each row must still fail
    set skipped_misses [regexp -all -inline -line {^\+\+\+\+ (\S+) SKIPPED: knownMiss$} $output]
    set skipped_misses [lmap {- case} $skipped_misses {set case}]
    set rows [expr {[dict exists $listed $stem] ? [dict get $listed $stem] : {}}]
    foreach case $skipped_misses {
        if {$case ni $rows} {
            lappend problems "$name: $case is a knownMiss case with no miss:$stem:$case row"
            incr failed
            incr skipped -1
        }
    }
    if {$filtered || $rows eq ""} {
        continue
    }
    lassign [run_file $file [list -verbose bpse -constraints knownMiss -match $rows]] again -
    foreach case $rows {
        if {$case ni $skipped_misses} {
            lappend problems "$name: listed miss $case is no knownMiss case of the file"
            incr failed
            continue
        }
        incr skipped -1
        if {[regexp -line "^==== [string map {. \\.} $case] FAILED\$" $again]} {
            incr misses
        } elseif {[regexp -line "^\\+\\+\\+\\+ [string map {. \\.} $case] PASSED\$" $again]} {
            lappend problems "$name: listed miss $case passes; remove its row miss:$stem:$case"
            incr failed
        } else {
            lappend problems "$name: listed miss $case did not run as a knownMiss case"
            incr failed
        }
    }
}

# rows that name no test file
if {!$filtered} {
    foreach stem [dict keys $listed] {
        if {![file exists [file join $directory $stem.test]]} {
            lappend problems "miss:$stem rows name no file $stem.test"
            incr failed
        }
    }
    incr failed $skipped
}

puts ""
puts "Test files: [llength $files]"
if {$skipped > 0} {
    puts "Skipped cases: $skipped"
}
if {$misses > 0} {
    puts "Known misses: $misses (miss: rows of signoff/pending)"
}
foreach problem $problems {
    puts $problem
}
if {[llength $failing] > 0} {
    puts "Files with failing cases: [join $failing {, }]"
}
if {[llength $broken] > 0} {
    puts "Files that crashed or gave no totals: [join $broken {, }]"
}
if {$files eq ""} {
    puts "no test files in $directory"
    incr failed
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
