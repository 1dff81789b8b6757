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

# layers of the VCC segment from A as "LAYER WIDTH SHARE mA LIMIT"
proc vcc_layers {result a} {
    foreach segment [dict get $result segments] {
        lassign $segment net y from - - - - layers
        if {$net eq "VCC" && $from eq $a} {
            return [lmap layer $layers {format "%s %s %.3f %.3f %.3f" {*}$layer}]
        }
    }
    error "no VCC segment from x $a"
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

# metal2.def has a VCC rail on Metal1 and Metal2, 2.4 um each, stitched by
# a Via1 array of 5 rows of 124 cuts at a pitch of 0.48 um from x 0.48 to
# 59.52, with stacks from Via2 to Metal5 at x 15 and 30. Its VEE rail is on
# Metal1 alone, as in one.def. Metal1 takes at most 103 / (85 + 103) = 0.548
# of a VCC segment and Metal2 at most 135 / (73 + 135) = 0.649.
set m1_wide {Metal1 2400 + SHAPE FOLLOWPIN ( 0 25200 )}
set m2_wide {Metal2 2400 + SHAPE FOLLOWPIN ( 0 25200 )}
set stitched {      NEW Metal1 0 + SHAPE FOLLOWPIN ( 30000 25200 ) via1_rail ;}
set rail_array {ROWCOL 5 124}

test rails-10.1 {the two-layer DEF passes with a line for the stitching} -body {
    run_rails [file join $cases metal2.def]
} -result {0 {worst segment: VCC rail at y 25.200, x 0.000 to 15.000, 2.000 mA on Metal1 and Metal2, Metal1 1.096 mA (share 0.548), width 2.400 um, limit 2.400 mA, Metal2 1.298 mA (share 0.649), width 2.400 um, limit 4.800 mA
worst contact: VEE rail at y 0.000, x 45.000, 1.100 mA, fewest cuts 8 at Via1, limit 3.200 mA
worst stitching: VCC rail at y 25.200, x 4.000 to 5.000, 1.298 mA, 10 cuts of Via1, limit 4.000 mA
rails: PASS}}

test rails-10.2 {stacks on Metal2 count their cuts from Via2 up, and the Via1 array is no contact} -body {
    lmap contact [dict get [check_def [file join $cases metal2.def]] contacts] {
        lassign $contact net y x current cuts
        list $net $x $cuts
    }
} -match list -result {
    {VEE 45.000 {Via1 8 Via2 8 Via3 8 Via4 8 TopVia1 8}}
    {VCC 15.000 {Via2 15 Via3 15 Via4 15}}
    {VCC 30.000 {Via2 15 Via3 15 Via4 15}}
}

# t_big at x 40 and t_b at x 50 put 2.4 + 2.0 = 4.4 mA on the end piece
# beyond the stack at x 30. With Metal1 2.41 um wide its share is
# (2.41 / 85) / (2.41 / 85 + 2.4 / 103) = 0.5489, or 2.415 mA, and
# 2.43 um wide 0.5509, or 2.424 mA.
proc heavy_end {name changes} {
    global t_b_at_0 t_a_at_50
    variant $name metal2.def [concat [list \
        $t_b_at_0 {- u0 t_big + PLACED ( 40000 0 ) N ;} $t_a_at_50 {- u1 t_b + PLACED ( 50000 0 ) N ;}] $changes]
}

test rails-10.3 {a two-layer segment just past the Metal1 limit at Metal1's worst share fails} -body {
    run_rails [heavy_end m1_narrow [list $m1_wide {Metal1 2410 + SHAPE FOLLOWPIN ( 0 25200 )}]]
} -result {1 {worst segment: VCC rail at y 25.200, x 30.000 to 60.000, 4.400 mA on Metal1 and Metal2, Metal1 2.415 mA (share 0.549), width 2.410 um, limit 2.410 mA, Metal2 2.852 mA (share 0.648), width 2.400 um, limit 4.800 mA
worst contact: VCC rail at y 25.200, x 30.000, 4.400 mA, fewest cuts 15 at Via2, limit 6.000 mA
worst stitching: VCC rail at y 25.200, x 44.000 to 45.000, 1.555 mA, 10 cuts of Via1, limit 4.000 mA
rails: FAIL
  segment of VCC rail at y 25.200, x 30.000 to 60.000, Metal1 2.415 mA (share 0.549 of 4.400 mA) over its limit 2.410 mA}}

test rails-10.4 {a two-layer segment just inside the Metal1 limit at Metal1's worst share passes} -body {
    run_line [heavy_end m1_wide [list $m1_wide {Metal1 2430 + SHAPE FOLLOWPIN ( 0 25200 )}]] worst\ segment
} -result {0 {worst segment: VCC rail at y 25.200, x 30.000 to 60.000, 4.400 mA on Metal1 and Metal2, Metal1 2.424 mA (share 0.551), width 2.430 um, limit 2.430 mA, Metal2 2.843 mA (share 0.646), width 2.400 um, limit 4.800 mA}}

# Metal2 is never the first layer over its limit with these figures. It
# carries I * s2 <= 2 w2 up to I = 2 w2 + (2 * 73 / 135) w1 and Metal1 up to
# I = w1 + (85 / 103) w2, which is always less. Metal1 fails in both cases
# and only the Metal2 line differs. Narrowed to 0.9 um, Metal2 takes
# (0.9 / 73) / (0.9 / 73 + 2.4 / 135) = 0.4095 of 4.4 mA, 1.802 mA over
# 1.8 mA, and at 0.91 um 0.4122, 1.814 mA within 1.82 mA. The Via1 array is
# left as drawn, since the check reads only its cuts.
test rails-10.5 {a two-layer segment just past the Metal2 limit at Metal2's worst share fails on Metal2} -body {
    lrange [split [lindex [run_rails [heavy_end m2_narrow [list $m2_wide {Metal2 900 + SHAPE FOLLOWPIN ( 0 25200 )}]]] 1] \n] 3 end
} -result {{rails: FAIL} {  segment of VCC rail at y 25.200, x 30.000 to 60.000, Metal1 3.360 mA (share 0.764 of 4.400 mA) over its limit 2.400 mA} {  segment of VCC rail at y 25.200, x 30.000 to 60.000, Metal2 1.802 mA (share 0.410 of 4.400 mA) over its limit 1.800 mA}}

test rails-10.6 {a two-layer segment just inside the Metal2 limit at Metal2's worst share passes on Metal2} -body {
    lrange [split [lindex [run_rails [heavy_end m2_wide [list $m2_wide {Metal2 910 + SHAPE FOLLOWPIN ( 0 25200 )}]]] 1] \n] 3 end
} -result {{rails: FAIL} {  segment of VCC rail at y 25.200, x 30.000 to 60.000, Metal1 3.351 mA (share 0.762 of 4.400 mA) over its limit 2.400 mA}}

# Hand calculation. t_b at x 16 and t_a at x 26 give the segment from 15
# to 30 5/3 = 1.667 mA at its end at 30, as in rails-7.1. With Metal2 3 um
# wide over the 2.4 um Metal1,
#   Metal1 share (2.4 / 85) / (2.4 / 85 + 3.0 / 103) = 0.02824 / 0.05736 = 0.4922, 0.820 mA of 2.4 mA
#   Metal2 share (3.0 / 73) / (3.0 / 73 + 2.4 / 135) = 0.04110 / 0.05887 = 0.6980, 1.163 mA of 6.0 mA
# Sheet resistances swapped would give Metal1 0.302 and typical ones 0.390,
# and widths swapped 0.602.
test rails-10.7 {one two-layer segment against a hand calculation} -body {
    set def [variant hand_two metal2.def [list \
        $t_b_at_0 {- u0 t_b + PLACED ( 16000 0 ) N ;} $t_a_at_50 {- u1 t_a + PLACED ( 26000 0 ) N ;} \
        $m2_wide {Metal2 3000 + SHAPE FOLLOWPIN ( 0 25200 )}]]
    set result [check_def $def]
    list [lindex [vcc_segments $result] 1] [vcc_layers $result 15.000]
} -match list -result {
    {15.000 30.000 1.333 1.667 1.667}
    {{Metal1 2.400 0.492 0.820 2.400} {Metal2 3.000 0.698 1.163 6.000}}
}

test rails-10.8 {a Metal1 rail beside a two-layer one keeps its figures} -body {
    lmap segment [dict get [check_def [file join $cases metal2.def]] segments] {
        lassign $segment net y a b - - current layers
        if {$net ne "VEE"} continue
        list $a $b [format %.3f $current] $layers
    }
} -match list -result {
    {0.000 45.000 0.500 {{Metal1 2.400 1.0 0.5 2.4}}}
    {45.000 60.000 0.600 {{Metal1 2.400 1.0 0.6 2.4}}}
}

test rails-10.9 {Metal2 over part of a rail cannot be judged and fails} -body {
    run_rails [variant m2_part metal2.def [list "$m2_wide ( 60000 25200 )" {Metal2 2400 + SHAPE FOLLOWPIN ( 0 25200 ) ( 40000 25200 )}]]
} -match glob -result {2 {rails.tcl: DEF '*m2_part.def': Metal2 over the VCC rail at y 25.200 leaves x 40.000 to 60.000 bare, and a rail partly on Metal2 is not read}}

test rails-11.1 {a Metal2 follow pin with no Via1 stitching fails} -body {
    run_rails [variant unstitched metal2.def [list "via2_15\n$stitched" "via2_15 ;"]]
} -result {1 {worst segment: VCC rail at y 25.200, x 0.000 to 15.000, 2.000 mA on Metal1 and Metal2, Metal1 1.096 mA (share 0.548), width 2.400 um, limit 2.400 mA, Metal2 1.298 mA (share 0.649), width 2.400 um, limit 4.800 mA
worst contact: VEE rail at y 0.000, x 45.000, 1.100 mA, fewest cuts 8 at Via1, limit 3.200 mA
rails: FAIL
  VCC rail at y 25.200 has no Via1 stitching between its Metal1 and Metal2}}

# 100 columns from x 6.24 to 53.76 leave both ends bare, and t_b's 2.0 mA
# at x 5 enters where there is no cut.
test rails-11.2 {stitching with gaps fails} -body {
    lrange [split [lindex [run_rails [variant gaps metal2.def [list $rail_array {ROWCOL 5 100}]]] 1] \n] 3 end
} -result {{rails: FAIL} {  Via1 stitching of VCC rail at y 25.200 has no cut from x 0.000 to 6.240} {  Via1 stitching of VCC rail at y 25.200 has no cut from x 53.760 to 60.000} {  Via1 stitching of VCC rail at y 25.200, x 4.000 to 5.000, 1.298 mA over its limit 0.000 mA (0 cuts)}}

# Only Metal2's share of a branch crosses the stitching, at most
# (2.4 / 73) / (2.4 / 73 + 2.4 / 135) = 0.6490 on these rails. Two rows of
# cuts leave as few as 4 in a um, 1.6 mA, which a load of 1.6 / 0.6490 =
# 2.465 mA reaches: 2.47 mA puts 1.603 mA on them and 2.46 mA 1.597 mA.
test rails-11.3 {stitching just short of a branch's Metal2 share fails} -body {
    run_line [variant two_rows_over metal2.def [list $rail_array {ROWCOL 2 124} \
        $t_b_at_0 {- u0 t_s247 + PLACED ( 0 0 ) N ;}]] {  Via1}
} -result {1 {  Via1 stitching of VCC rail at y 25.200, x 4.000 to 5.000, 1.603 mA over its limit 1.600 mA (4 cuts)}}

test rails-11.4 {stitching just enough for a branch's Metal2 share passes} -body {
    run_line [variant two_rows_under metal2.def [list $rail_array {ROWCOL 2 124} \
        $t_b_at_0 {- u0 t_s246 + PLACED ( 0 0 ) N ;}]] worst\ stitching
} -result {0 {worst stitching: VCC rail at y 25.200, x 4.000 to 5.000, 1.597 mA, 4 cuts of Via1, limit 1.600 mA}}

# clkgen.def is the routed requal_clkgen with the grid of Metal2 follow pins
# over its Metal1 rails, less its fillers, which draw no current. Checked by
# hand, the worst segment is the VCC rail at y 50.4 from the stack at
# 193.83 to that at 207.75, where clock_stage1 (N) and clock_input (FS),
# both at x 178.08, each draw 2.6 mA at x 178.08 + 18.875 = 196.955, of
# which 2.6 * (207.75 - 196.955) / 13.92 = 2.016 mA each reaches x 207.75.
# Both draw it at x 188.005 too, 5.2 mA in one um, of which Metal2's share
# of 0.649 crosses the Via1 array, 3.375 mA on two columns of 5 cuts,
# 4.0 mA.
test rails-12.1 {the real block with Metal2 follow pins passes, its worst stitching under two stacked buffers} -body {
    run_program [list [file join $cases clkgen.def]]
} -result {0 {worst segment: VCC rail at y 50.400, x 193.830 to 207.750, 4.033 mA on Metal1 and Metal2, Metal1 2.209 mA (share 0.548), width 2.400 um, limit 2.400 mA, Metal2 2.617 mA (share 0.649), width 2.400 um, limit 4.800 mA
worst contact: VCC rail at y 50.400, x 138.150, 4.182 mA, fewest cuts 15 at Via2, limit 6.000 mA
worst stitching: VCC rail at y 50.400, x 187.005 to 188.005, 3.375 mA, 10 cuts of Via1, limit 4.000 mA
rails: PASS}}

cleanupTests
