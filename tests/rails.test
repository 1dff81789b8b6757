# Tests of block/rails.tcl, the rail-current check of a routed block
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases rails]
set work [file join $root build tests rails]
set checker [file join $root block rails.tcl]
set shell [info nameofexecutable]
set lefs [file join $cases lef]
set tables [file join $cases cells]
file delete -force $work
file mkdir $work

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

# A DEF of tests/cases/rails with each FROM replaced by TO, written to
# build/tests/rails/NAME.def. A FROM that is not in the file is an error.
proc variant {name base {changes {}}} {
    global cases work
    set text [read_text [file join $cases $base]]
    foreach {from to} $changes {
        if {[string first $from $text] < 0} {
            error "$base holds no '$from'"
        }
        set text [string map [list $from $to] $text]
    }
    set path [file join $work $name.def]
    write_text $path $text
    return $path
}

# the same with one section left out
proc without {name base section} {
    global cases work
    set text [read_text [file join $cases $base]]
    if {![regsub "\n$section \[0-9\]+ ;\n.*?\nEND $section\n" $text \n text]} {
        error "$base has no $section section"
    }
    set path [file join $work $name.def]
    write_text $path $text
    return $path
}

# Run rails.tcl and return its exit status and output.
proc run_program {arguments} {
    global shell checker
    set status [catch {exec $shell $checker {*}$arguments 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "cannot run $checker: $output"
        }
        set status [lindex $code 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# the same with the test cells
proc run_rails {def args} {
    global lefs tables
    run_program [concat [list $def -lef $lefs -currents $tables] $args]
}

# exit status and the output line that starts with PREFIX
proc run_line {def prefix args} {
    lassign [run_rails $def {*}$args] status output
    list $status [lsearch -inline [split $output \n] "$prefix*"]
}

# rails::check in an interpreter of its own, for the figures of every
# segment and contact
proc check_def {def} {
    global checker lefs tables
    set child [interp create]
    $child eval [list source $checker]
    set result [$child eval [list rails::check $def $lefs $tables]]
    interp delete $child
    return $result
}

# contacts that carry current, as "NET Y X mA"
proc contact_currents {result} {
    set lines {}
    foreach contact [dict get $result contacts] {
        lassign $contact net y x current
        if {$current > 0} {
            lappend lines [format "%s %s %s %.3f" $net $y $x $current]
        }
    }
    return $lines
}

# segments of the VCC rail as "A B LEFT RIGHT CURRENT"
proc vcc_segments {result} {
    set lines {}
    foreach segment [dict get $result segments] {
        lassign $segment net y a b left right current
        if {$net eq "VCC"} {
            lappend lines [format "%s %s %s %s %.3f" $a $b $left $right $current]
        }
    }
    return $lines
}

proc list_match {expected actual} {
    expr {[list {*}$expected] eq [list {*}$actual]}
}
customMatch list list_match

set t_b_at_0 {- u0 t_b + PLACED ( 0 0 ) N ;}
set t_a_at_50 {- u1 t_a + PLACED ( 50000 0 ) N ;}
set via3_at_15 {( 15000 25200 ) via3_8}
set via3_at_30 {( 30000 25200 ) via3_8}

test rails-1.1 {the cells' tables hold their supply budgets on each rail} -setup {
    set child [interp create]
    $child eval [list source $checker]
} -body {
    lmap {cell budget} {
        requal_bias 0.4 requal_buf_2 2.6 requal_dlat_2 3.8 requal_fill_1 0 requal_fill_8 0
    } {
        set width [lindex [$child eval [list rails::read_lef [file join $root lef] $cell]] 0]
        set sums {VCC 0.0 VEE 0.0}
        foreach branch [$child eval [list rails::read_table [file join $root cells] $cell $width]] {
            lassign $branch rail places current
            dict set sums $rail [expr {[dict get $sums $rail] + $current}]
        }
        list $cell $budget [format %.4f [dict get $sums VCC]] [format %.4f [dict get $sums VEE]]
    }
} -cleanup {
    interp delete $child
} -match list -result {
    {requal_bias 0.4 0.4000 0.4000}
    {requal_buf_2 2.6 2.6000 2.6000}
    {requal_dlat_2 3.8 3.8000 3.8000}
    {requal_fill_1 0 0.0000 0.0000}
    {requal_fill_8 0 0.0000 0.0000}
}

test rails-1.2 {every table opens with a comment line} -body {
    lmap path [lsort [glob [file join $root cells * *.rails]]] {
        if {[string match "# ?*" [lindex [split [read_text $path] \n] 0]]} continue
        file tail $path
    }
} -result {}

test rails-2.1 {the hand-written DEF passes with three lines of output} -body {
    run_rails [file join $cases one.def]
} -result {0 {worst segment: VCC rail at y 25.200, x 0.000 to 15.000, 2.000 mA, width 2.400 um, limit 2.400 mA
worst contact: VCC rail at y 25.200, x 15.000, 2.000 mA, fewest cuts 8 at Via1, limit 3.200 mA
rails: PASS}}

# t_big puts 2.4 mA on the end piece beyond the contact at x 30.
test rails-2.2 {a segment just past its limit fails} -body {
    set def [variant narrow one.def [list \
        $t_a_at_50 {- u1 t_big + PLACED ( 50000 0 ) N ;} \
        {Metal1 2400 + SHAPE FOLLOWPIN ( 0 25200 )} {Metal1 2390 + SHAPE FOLLOWPIN ( 0 25200 )}]]
    run_rails $def
} -result {1 {worst segment: VCC rail at y 25.200, x 30.000 to 60.000, 2.400 mA, width 2.390 um, limit 2.390 mA
worst contact: VCC rail at y 25.200, x 30.000, 2.400 mA, fewest cuts 8 at Via1, limit 3.200 mA
rails: FAIL
  segment of VCC rail at y 25.200, x 30.000 to 60.000, 2.400 mA over its limit 2.390 mA}}

test rails-2.3 {a segment just inside its limit passes} -body {
    set def [variant wide one.def [list \
        $t_a_at_50 {- u1 t_big + PLACED ( 50000 0 ) N ;} \
        {Metal1 2400 + SHAPE FOLLOWPIN ( 0 25200 )} {Metal1 2410 + SHAPE FOLLOWPIN ( 0 25200 )}]]
    run_line $def worst\ segment
} -result {0 {worst segment: VCC rail at y 25.200, x 30.000 to 60.000, 2.400 mA, width 2.410 um, limit 2.410 mA}}

# one.def puts t_b (2.0 mA on VCC) left of the contact at x 15 and t_a
# (1.0 mA) right of the contact at x 30.
test rails-3.1 {the worst segment is the end piece with 2 mA, on the left} -body {
    run_line [file join $cases one.def] worst\ segment
} -result {0 {worst segment: VCC rail at y 25.200, x 0.000 to 15.000, 2.000 mA, width 2.400 um, limit 2.400 mA}}

test rails-3.2 {the worst segment is the end piece with 2 mA, on the right} -body {
    set def [variant swapped one.def [list \
        $t_b_at_0 {- u0 t_a + PLACED ( 0 0 ) N ;} $t_a_at_50 {- u1 t_b + PLACED ( 50000 0 ) N ;}]]
    run_line $def worst\ segment
} -result {0 {worst segment: VCC rail at y 25.200, x 30.000 to 60.000, 2.000 mA, width 2.400 um, limit 2.400 mA}}

test rails-3.3 {the worst contact is the one that feeds 2 mA, on the left} -body {
    run_line [file join $cases one.def] worst\ contact
} -result {0 {worst contact: VCC rail at y 25.200, x 15.000, 2.000 mA, fewest cuts 8 at Via1, limit 3.200 mA}}

test rails-3.4 {the worst contact is the one that feeds 2 mA, on the right} -body {
    set def [variant swapped one.def [list \
        $t_b_at_0 {- u0 t_a + PLACED ( 0 0 ) N ;} $t_a_at_50 {- u1 t_b + PLACED ( 50000 0 ) N ;}]]
    run_line $def worst\ contact
} -result {0 {worst contact: VCC rail at y 25.200, x 30.000, 2.000 mA, fewest cuts 8 at Via1, limit 3.200 mA}}

# Two t_b put 2.0 mA on each contact, and one stack has six Via3 cuts.
test rails-3.5 {of equal currents the contact with fewer cuts is the worst, on the left} -body {
    set def [variant fewer_left one.def [list \
        $t_a_at_50 {- u1 t_b + PLACED ( 50000 0 ) N ;} $via3_at_15 {( 15000 25200 ) via3_6}]]
    run_line $def worst\ contact
} -result {0 {worst contact: VCC rail at y 25.200, x 15.000, 2.000 mA, fewest cuts 6 at Via3, limit 2.400 mA}}

test rails-3.6 {of equal currents the contact with fewer cuts is the worst, on the right} -body {
    set def [variant fewer_right one.def [list \
        $t_a_at_50 {- u1 t_b + PLACED ( 50000 0 ) N ;} $via3_at_30 {( 30000 25200 ) via3_6}]]
    run_line $def worst\ contact
} -result {0 {worst contact: VCC rail at y 25.200, x 30.000, 2.000 mA, fewest cuts 6 at Via3, limit 2.400 mA}}

# 2.0 mA needs five cuts of 0.4 mA at every level.
test rails-4.1 {a strap one cut short at one level fails} -body {
    set def [variant short one.def [list \
        $t_a_at_50 {- u1 t_b + PLACED ( 50000 0 ) N ;} $via3_at_15 {( 15000 25200 ) via3_4}]]
    run_rails $def
} -result {1 {worst segment: VCC rail at y 25.200, x 0.000 to 15.000, 2.000 mA, width 2.400 um, limit 2.400 mA
worst contact: VCC rail at y 25.200, x 15.000, 2.000 mA, fewest cuts 4 at Via3, limit 1.600 mA
rails: FAIL
  contact on VCC rail at y 25.200, x 15.000, 2.000 mA over its limit 1.600 mA (4 cuts at Via3)}}

test rails-4.2 {the same strap with five cuts passes} -body {
    set def [variant enough one.def [list \
        $t_a_at_50 {- u1 t_b + PLACED ( 50000 0 ) N ;} $via3_at_15 {( 15000 25200 ) via3_5}]]
    run_line $def rails:
} -result {0 {rails: PASS}}

# At x 30 Via1 is a fixed via of two cuts, placed DO 2 BY 1 here, and
# TopVia1 a fixed via of four cuts placed DO 1 BY 2. Via4 at x 30 is a
# generated via with no ROWCOL.
test rails-4.3 {cuts of fixed vias times their arrays, of generated vias from ROWCOL} -body {
    set def [variant arrays one.def [list \
        {v1_2 DO 2 BY 2 STEP 800 700} {v1_2 DO 2 BY 1 STEP 800 0} \
        {( 30000 25200 ) via4_8} {( 30000 25200 ) via4_1}]]
    lmap contact [dict get [check_def $def] contacts] {
        lassign $contact net y x current cuts
        list $net $x $cuts
    }
} -match list -result {
    {VEE 45.000 {Via1 8 Via2 8 Via3 8 Via4 8 TopVia1 8}}
    {VCC 15.000 {Via1 8 Via2 8 Via3 8 Via4 8 TopVia1 8}}
    {VCC 30.000 {Via1 4 Via2 8 Via3 8 Via4 1 TopVia1 8}}
}

test rails-4.4 {a stack with no Via3 under its strap fails} -body {
    set def [variant gap one.def [list "      NEW Metal3 0 + SHAPE STRIPE $via3_at_15\n" ""]]
    lindex [run_rails $def] 1
} -match glob -result {*rails: FAIL
  contact on VCC rail at y 25.200, x 15.000, has no cut at Via3 below its strap on TopMetal1}

test rails-4.5 {a Via1 that reaches no strap fails} -body {
    set def [variant dead one.def [list \
        "( 60000 25200 )\n" "( 60000 25200 )\n      NEW Metal1 0 + SHAPE STRIPE ( 50000 25200 ) via1_8\n"]]
    lindex [run_rails $def] 1
} -match glob -result {*rails: FAIL
  via stack on VCC rail at y 25.200, x 50.000, reaches no strap of VCC}

# two.def has VCC contacts at x 15 and 45 on the shared rail at y 25.2 and
# VEE contacts at x 5 and 30 on the edge rails at y 0.6 and 49.8. t_a,
# 10 um wide, draws 1.0 mA from VCC at x 2 and 0.6 mA into VEE at x 7.
# Placed at x 20 its VCC branch sits at 22, or at 28 mirrored, and its VEE
# branch at 27, or at 23 mirrored. At 22 the contact at 15 takes
# 1.0 * (45 - 22) / 30 = 0.767 mA, and at 27 the contact at 5 takes
# 0.6 * (30 - 27) / 25 = 0.072 mA.
test rails-5.1 {N: VCC above, VEE below, x as drawn} -body {
    contact_currents [check_def [file join $cases two.def]]
} -match list -result {
    {VEE 0.600 5.000 0.072} {VEE 0.600 30.000 0.528}
    {VCC 25.200 15.000 0.767} {VCC 25.200 45.000 0.233}
}

test rails-5.2 {FN: VCC above, VEE below, x mirrored} -body {
    set def [variant fn two.def {{( 20000 0 ) N ;} {( 20000 0 ) FN ;}}]
    contact_currents [check_def $def]
} -match list -result {
    {VEE 0.600 5.000 0.168} {VEE 0.600 30.000 0.432}
    {VCC 25.200 15.000 0.567} {VCC 25.200 45.000 0.433}
}

test rails-5.3 {FS: VCC below, VEE above, x as drawn} -body {
    set def [variant fs two.def {{( 20000 0 ) N ;} {( 20000 25200 ) FS ;}}]
    contact_currents [check_def $def]
} -match list -result {
    {VCC 25.200 15.000 0.767} {VCC 25.200 45.000 0.233}
    {VEE 49.800 5.000 0.072} {VEE 49.800 30.000 0.528}
}

test rails-5.4 {S: VCC below, VEE above, x mirrored} -body {
    set def [variant s two.def {{( 20000 0 ) N ;} {( 20000 25200 ) S ;}}]
    contact_currents [check_def $def]
} -match list -result {
    {VCC 25.200 15.000 0.567} {VCC 25.200 45.000 0.433}
    {VEE 49.800 5.000 0.168} {VEE 49.800 30.000 0.432}
}

test rails-5.5 {a cell turned on its side fails} -body {
    set def [variant east two.def {{( 20000 0 ) N ;} {( 20000 0 ) E ;}}]
    run_rails $def
} -result {2 {rails.tcl: component u0 (t_a): orientation E is not a row orientation (N, FN, FS or S)}}

test rails-5.6 {a cell in a flipped row with the wrong orientation finds no rail} -body {
    set def [variant unflipped two.def {{( 20000 0 ) N ;} {( 20000 25200 ) N ;}}]
    run_rails $def
} -result {2 {rails.tcl: component u0 (t_a, N): no VCC rail at y 50.400 under branch load at x 22.000}}

# t_pair at x 10 draws 1.8 mA at x 12 or at x 18, on either side of the
# contact at x 15. The end piece takes it at 12 and the segment from 15 to
# 30 at 18, where 1.8 * 12 / 15 = 1.44 mA comes from x 15 and
# 1.8 * 3 / 15 = 0.36 mA from x 30.
test rails-6.1 {a two-place branch takes the worse place for each segment} -body {
    set def [variant pair one.def [list \
        $t_b_at_0 {- u0 t_pair + PLACED ( 10000 0 ) N ;} $t_a_at_50 {- u1 t_fill + PLACED ( 50000 0 ) N ;}]]
    set result [check_def $def]
    list [vcc_segments $result] [lrange [contact_currents $result] 1 end]
} -match list -result {
    {{0.000 15.000 0.000 1.800 1.800} {15.000 30.000 1.440 0.360 1.440} {30.000 60.000 0.000 0.000 0.000}}
    {{VCC 25.200 15.000 1.800} {VCC 25.200 30.000 0.360}}
}

# Hand calculation. Contacts at x 15 and x 30, 15 um apart. t_b at x 16
# draws 2.0 mA at x 21, t_a at x 26 draws 1.0 mA at x 28.
#   end at 15: 2.0 * (30 - 21) / 15 + 1.0 * (30 - 28) / 15 = 1.200 + 0.133 = 1.333 mA
#   end at 30: 2.0 * (21 - 15) / 15 + 1.0 * (28 - 15) / 15 = 0.800 + 0.867 = 1.667 mA
# The segment carries 1.667 mA, and each contact what its end carries.
test rails-7.1 {one segment against a hand calculation} -body {
    set def [variant hand one.def [list \
        $t_b_at_0 {- u0 t_b + PLACED ( 16000 0 ) N ;} $t_a_at_50 {- u1 t_a + PLACED ( 26000 0 ) N ;}]]
    set result [check_def $def]
    list [lindex [vcc_segments $result] 1] [lrange [contact_currents $result] 1 end]
} -match list -result {
    {15.000 30.000 1.333 1.667 1.667}
    {{VCC 25.200 15.000 1.333} {VCC 25.200 30.000 1.667}}
}

test rails-8.1 {a missing DEF fails} -body {
    run_rails [file join $work missing.def]
} -match glob -result {2 {rails.tcl: DEF '*missing.def' does not exist}}

test rails-8.2 {a garbled placement fails with its line} -body {
    run_rails [variant garbled one.def {{( 50000 0 ) N ;} {( 50000 O ) N ;}}]
} -match glob -result {2 {rails.tcl: DEF '*garbled.def' line 25: expected a coordinate, found 'O'}}

test rails-8.3 {a special net path with a point left open fails with its line} -body {
    run_rails [variant open one.def {{( 45000 0 ) ( 45000 25200 )} {( 45000 0 ( 45000 25200 )}}]
} -match glob -result {2 {rails.tcl: DEF '*open.def' line 54: expected ')' or an extension, found '('}}

test rails-8.4 {a cell with no table fails} -body {
    run_rails [variant untabled one.def [list $t_a_at_50 {- u1 t_none + PLACED ( 50000 0 ) N ;}]]
} -match glob -result {2 {rails.tcl: cell t_none has no table of branch currents ('*t_none.rails' does not exist)}}

test rails-8.5 {a cell with no LEF fails} -body {
    run_rails [variant unlef one.def [list $t_a_at_50 {- u1 t_other + PLACED ( 50000 0 ) N ;}]]
} -match glob -result {2 {rails.tcl: LEF of t_other '*t_other.lef' does not exist}}

test rails-8.6 {a missing VIAS section fails} -body {
    run_rails [without novias one.def VIAS]
} -match glob -result {2 {rails.tcl: DEF '*novias.def' has no VIAS section}}

test rails-8.7 {a missing COMPONENTS section fails} -body {
    run_rails [without nocomponents one.def COMPONENTS]
} -match glob -result {2 {rails.tcl: DEF '*nocomponents.def' has no COMPONENTS section}}

test rails-8.8 {a missing SPECIALNETS section fails} -body {
    run_rails [without nospecial one.def SPECIALNETS]
} -match glob -result {2 {rails.tcl: DEF '*nospecial.def' has no SPECIALNETS section}}

test rails-8.9 {a DEF cut short fails} -body {
    set text [read_text [file join $cases one.def]]
    set path [file join $work cut.def]
    write_text $path [string range $text 0 [string first "END SPECIALNETS" $text]-1]
    run_rails $path
} -match glob -result {2 {rails.tcl: DEF '*cut.def' ends before END DESIGN}}

test rails-8.10 {a VIAS count that disagrees fails} -body {
    run_rails [variant count one.def {{VIAS 10 ;} {VIAS 11 ;}}]
} -match glob -result {2 {rails.tcl: DEF '*count.def' line 22: VIAS announces 11 vias and holds 10}}

test rails-8.11 {a via the VIAS section does not define fails} -body {
    run_rails [variant undefined one.def {{( 45000 0 ) via4_8} {( 45000 0 ) via4_9}}]
} -match glob -result {2 {rails.tcl: DEF '*undefined.def' line 58: via via4_9 is not defined in the DEF's VIAS section}}

test rails-8.12 {a rail whose stack reaches no strap has no contact and fails} -body {
    run_rails [variant nostrap one.def {{NEW TopMetal1 2000 + SHAPE STRIPE ( 45000 0 )} {NEW TopMetal2 2000 + SHAPE STRIPE ( 45000 0 )}}]
} -result {2 {rails.tcl: VEE rail at y 0.000 from x 0.000 to 60.000 has no strap contact}}

test rails-8.13 {a special net of the supply missing fails} -body {
    run_rails [variant novee one.def {{- VEE ( PIN VEE )} {- VSS ( PIN VEE )}}]
} -match glob -result {2 {rails.tcl: DEF '*novee.def' has no special net VEE}}

test rails-8.14 {a table line that cannot be read fails} -setup {
    set folder [file join $work badtable]
    file delete -force $folder
    file copy $tables $folder
    write_text [file join $folder t_a t_a.rails] "# test\nVCC 2.0 one load\n"
} -body {
    run_rails [file join $cases one.def] -currents $folder
} -match glob -result {2 {rails.tcl: table '*t_a.rails' line 2: current 'one' is not a positive number of mA}}

test rails-8.15 {a branch beyond its cell fails} -setup {
    set folder [file join $work widetable]
    file delete -force $folder
    file copy $tables $folder
    write_text [file join $folder t_a t_a.rails] "# test\nVCC {2.0 10.5} 1.0 load\n"
} -body {
    run_rails [file join $cases one.def] -currents $folder
} -match glob -result {2 {rails.tcl: table '*t_a.rails' line 2: place '10.5' is not a number from 0 to the cell width 10.000}}

test rails-8.16 {no DEF argument fails with the usage} -body {
    run_program {}
} -result {2 {rails.tcl: usage: tclsh block/rails.tcl DEF ?-lef DIR? ?-currents DIR?}}

# requal_buf_2 in the lower row and requal_dlat_2 flipped in the upper,
# each with a VEE rail of its own
proc real_cells {} {
    variant real two.def {
        {- f0 t_fill + PLACED ( 0 0 ) N ;} {- b0 requal_buf_2 + PLACED ( 0 0 ) N ;}
        {- u0 t_a + PLACED ( 20000 0 ) N ;} {- d0 requal_dlat_2 + PLACED ( 0 25200 ) FS ;}
    }
}

test rails-9.1 {the real cells' VEE currents all reach the contacts of their rails} -setup {
    set child [interp create]
    $child eval [list source $checker]
} -body {
    set result [$child eval [list rails::check [real_cells] [file join $root lef] [file join $root cells]]]
    set sums {}
    foreach contact [dict get $result contacts] {
        lassign $contact net y x current
        if {$net eq "VEE"} {
            dict set sums $y [expr {([dict exists $sums $y] ? [dict get $sums $y] : 0) + $current}]
        }
    }
    dict map {y sum} $sums {format %.4f $sum}
} -cleanup {
    interp delete $child
} -result {0.600 2.6000 49.800 3.8000}

test rails-9.2 {the program finds the project's LEF and tables by default} -body {
    lassign [run_program [list [real_cells]]] status output
    list [expr {$status in {0 1}}] [string match "worst segment: *" $output]
} -result {1 1}

cleanupTests
