# Runs every tests/*.test in its own tclsh and exits non-zero on any failure.
# Options are passed on to each file (for example -match or -verbose).
set directory [file dirname [file normalize [info script]]]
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

foreach file [lsort [glob -nocomplain -directory $directory *.test]] {
    set name [file tail $file]
    puts $name
    flush stdout

    set summary ""
    set pipe [open |[list $shell $file {*}$argv 2>@1] r]
    while {[gets $pipe line] >= 0} {
        puts $line
        flush stdout
        if {[regexp {^[^:]+:\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)$} \
                $line -> total pass skip fail]} {
            set summary [list $total $pass $skip $fail]
        }
        if {[regexp {^\t(\d+)\tknownMiss$} $line -> count]} {
            incr misses $count
        }
    }
    set status [catch {close $pipe} message]

    # a file that crashed or printed no totals is one failure
    if {$status || $summary eq ""} {
        lappend broken $name
        incr failed
        if {$summary eq ""} {
            continue
        }
    }
    lassign $summary total pass skip fail
    incr passed $pass
    incr failed $fail
    incr skipped $skip
    if {$fail > 0} {
        lappend failing $name
    }
}

# Cases under the constraint knownMiss are known failures, listed in
# tests/misses.txt; they are skipped and reported, not counted as failed.
if {!$filtered} {
    incr failed [expr {$skipped - $misses}]
}

puts ""
puts "Test files: [llength [glob -nocomplain -directory $directory *.test]]"
if {$skipped > 0} {
    puts "Skipped cases: $skipped"
}
if {$misses > 0} {
    puts "Known misses: $misses (tests/misses.txt)"
}
if {[llength $failing] > 0} {
    puts "Files with failing cases: [join $failing {, }]"
}
if {[llength $broken] > 0} {
    puts "Files that crashed or gave no totals: [join $broken {, }]"
}
if {[glob -nocomplain -directory $directory *.test] eq ""} {
    puts "no test files in $directory"
    incr failed
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
