# Characteriser of the REQUAL cells. It simulates each cell's extracted
# netlist at every corner on a grid of input slews and loads, with the
# configuration's fixture around it, and writes a Liberty file a corner and
# the Verilog models with specify delays from the typical corner. It runs
# from the project's root, and any run or figure that fails stops it.

set here [file dirname [file normalize [info script]]]
source [file join $here config.tcl]
source [file join $here cells.tcl]
source [file join $here measure.tcl]
source [file join $here views.tcl]
source [file join $here latch.tcl]
source [file join $here divider.tcl]

namespace eval char {
    variable program characterise.tcl
    variable library requal
    variable typical tt
    variable configuration signoff/requal.toml
    variable netlists build/extracted
    variable lefs build/lef
    variable sources cells

    # settling before and after an edge, ps
    variable lead 100.0
    variable hold 500.0

    variable queue {}
    variable running 0
    variable failure ""
    variable results [dict create]
    variable runs 0
    variable retries 0
}

proc char::fail {message} {
    variable program
    puts stderr "$program: $message"
    exit 1
}

proc char::options {arguments} {
    set options [dict create -jobs "" -corners "" -out build/lib -models build/verilog \
        -work build/char]
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            fail "unknown option '$key'; options are [join [dict keys $options] {, }]"
        }
        if {$value eq ""} {
            fail "option $key needs a value"
        }
        dict set options $key $value
    }
    if {[llength $arguments] % 2} {
        fail "option [lindex $arguments end] needs a value"
    }
    set jobs [dict get $options -jobs]
    if {$jobs eq ""} {
        set jobs [cores]
    } elseif {![string is integer -strict $jobs] || $jobs < 1} {
        fail "-jobs must be a whole number of at least 1"
    }
    dict set options -jobs $jobs
    return $options
}

proc char::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

proc char::kit {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set (it must name the folder that holds ihp-sg13g2)"
    }
    set kit [file join $env(PDK_ROOT) ihp-sg13g2]
    if {![file isdirectory [file join $kit libs.tech ngspice models]]} {
        fail "no ihp-sg13g2 models under PDK_ROOT ($kit)"
    }
    return $kit
}

proc char::read_text {path} {
    if {[catch {config::read_text $path} text]} {
        fail $text
    }
    return $text
}

proc char::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path.part w]
    fconfigure $channel -encoding utf-8 -translation lf
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.part $path
}

# port order of a cell's extracted subcircuit
proc char::ports {cell} {
    variable netlists
    set path [file join $netlists $cell.spice]
    foreach line [split [read_text $path] \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $line -> ports]} {
            return [string tolower $ports]
        }
    }
    fail "$path: no .subckt $cell"
}

# cell area from the LEF SIZE
proc char::area {cell} {
    variable lefs
    set path [file join $lefs $cell.lef]
    if {![regexp {\n\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} [read_text $path] -> width height]
            || ![string is double -strict $width] || ![string is double -strict $height]} {
        fail "$path: no SIZE"
    }
    return [expr {$width * $height}]
}

# Runs

proc char::spiceinit {kit} {
    set lines [list "set num_threads=1" "set ng_nomodcheck"]
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        lappend lines "osdi [file join $kit libs.tech ngspice osdi $model.osdi]"
    }
    return "[join $lines \n]\n"
}

# Each edge is its own transient from the operating point of the state
# before it, as a single-edge measurement starts: the pair's HBTs then start
# at the temperatures of that state and not of an earlier one. The ramp is
# straight and spans 20% to 80% of the swing in the given slew.
proc char::edge_times {slew} {
    variable lead
    variable hold
    set ramp [expr {$slew / 0.6}]
    return [list $lead $ramp [expr {$lead + $ramp + $hold}]]
}

# title, models, netlists, supplies, the cell and its fixture
proc char::deck_head {task kit setup title} {
    variable netlists
    set cell [dict get $task cell]
    set corner [dict get $task corner]
    set vdd [dict get $corner vdd]
    set lines [list "* $cell at [dict get $corner name], $title"]
    lappend lines {*}[config::model_lines $kit $corner]
    foreach path [lsort [glob -directory $netlists *.spice]] {
        lappend lines ".include [file normalize $path]"
    }
    lappend lines ".option seed=1 [dict get $setup options]" ".temp [dict get $corner temp]" \
        ".param vdd=$vdd" "vvcc vcc 0 $vdd" "vvee vee 0 0" "vcell vcc vcc_cell 0"

    set nodes {}
    foreach port [ports $cell] {
        lappend nodes [expr {$port eq "vcc" ? "vcc_cell" : $port}]
    }
    lappend lines "xdut $nodes $cell"
    if {![dict exists $setup fixtures $cell]} {
        error "[place $task]: the configuration gives the cell no fixture, so VBN would float"
    }
    lappend lines {*}[split [dict get $setup fixtures $cell] \n]
    return $lines
}

proc char::pair_deck {task kit setup} {
    set cell [dict get $task cell]
    set slew [dict get $task slew]
    set load [dict get $task load]
    set vdd [dict get $task corner vdd]
    set low [expr {$vdd - $cells::swing}]
    lassign [cells::get $cell inputs] true complement
    lassign [edge_times $slew] start ramp stop
    set lines [deck_head $task $kit $setup "slew $slew ps, load $load fF"]

    # the true input rises in the first transient and falls in the second
    set times [list 0 [format %.6gp $start] [format %.6gp [expr {$start + $ramp}]]]
    set rising [join [lmap t $times v [list $low $low $vdd] {list $t $v}]]
    set falling [join [lmap t $times v [list $vdd $vdd $low] {list $t $v}]]
    lappend lines "v[string tolower $true] [string tolower $true] 0 pwl($rising)"
    lappend lines "v[string tolower $complement] [string tolower $complement] 0 pwl($falling)"
    foreach {output input} [cells::get $cell functions] {
        lappend lines "cload_[string tolower $output] [string tolower $output] 0 ${load}f"
    }

    set name [dict get $task name]
    set transient "tran 0.1p [format %.6gp $stop] 0 0.5p"
    set saved [join [vectors $cell] { }]
    lappend lines .control "set wr_singlescale" "set wr_vecnames" \
        $transient "wrdata $name.rise.txt $saved" "destroy all" \
        "alter @v[string tolower $true]\[pwl\] = \[ [string map {p e-12} $falling] \]" \
        "alter @v[string tolower $complement]\[pwl\] = \[ [string map {p e-12} $rising] \]" \
        $transient "wrdata $name.fall.txt $saved" quit .endc .end
    return "[join $lines \n]\n"
}

proc char::vectors {cell} {
    set vectors {}
    foreach pin [cells::get $cell inputs] {
        lappend vectors "v([string tolower $pin])"
    }
    foreach {output input} [cells::get $cell functions] {
        lappend vectors "v([string tolower $output])"
    }
    lappend vectors i(vcell) i(vvcc)
    foreach pin [cells::get $cell inputs] {
        lappend vectors "i(v[string tolower $pin])"
    }
    return $vectors
}

# where a failure is reported
proc char::place {task {arc ""}} {
    set text "[dict get $task cell]"
    if {$arc ne ""} {
        append text ", arc $arc"
    }
    append text ", corner [dict get $task corner name]"
    if {[dict get $task type] eq "latch_constraint"} {
        append text ", D slew [dict get $task slew] ps, CK slew [dict get $task clock_slew] ps"
    } elseif {[dict get $task type] eq "divider"} {
        append text ", load [dict get $task load] fF"
    } else {
        append text ", slew [dict get $task slew] ps, load [dict get $task load] fF"
    }
    return $text
}

proc char::tasks {corners} {
    set tasks {}
    foreach corner $corners {
        foreach cell [cells::names] {
            set kind [cells::kind $cell]
            if {$kind ni {pair latch divider}} {
                continue
            }
            set type [dict get {pair pair latch latch_delay divider divider} $kind]

            # a divider run holds every slew of the grid at one load
            if {$kind eq "divider"} {
                set j 0
                foreach load $cells::loads {
                    lappend tasks [dict create type divider cell $cell corner $corner slews $cells::slews \
                        load $load name "$cell.[dict get $corner name].l$j"]
                    incr j
                }
                continue
            }
            set i 0
            foreach slew $cells::slews {
                set j 0
                foreach load $cells::loads {
                    lappend tasks [dict create type $type cell $cell corner $corner slew $slew \
                        load $load name "$cell.[dict get $corner name].s$i.l$j"]
                    incr j
                }
                incr i
            }
            if {$kind ne "latch"} {
                continue
            }
            set i 0
            foreach slew $cells::constraint_slews {
                set j 0
                foreach clock_slew $cells::constraint_slews {
                    lappend tasks [dict create type latch_constraint cell $cell corner $corner \
                        slew $slew clock_slew $clock_slew name "$cell.[dict get $corner name].d$i.c$j"]
                    incr j
                }
                incr i
            }
        }
    }

    # the long constraint runs first, so that the workers end together
    return [lsort -command char::by_length $tasks]
}

proc char::by_length {first second} {
    set order {latch_constraint 0 divider 1 latch_delay 2 pair 3}
    return [expr {[dict get $order [dict get $first type]] - [dict get $order [dict get $second type]]}]
}

# Worker pool: one folder a worker, one ngspice (one thread) at a time in each.

proc char::start {worker folder kit setup} {
    variable queue
    variable running
    variable failure
    if {$failure ne "" || [llength $queue] == 0} {
        return
    }
    set task [lindex $queue 0]
    set queue [lrange $queue 1 end]
    set name [dict get $task name]
    set deck [dict get {pair char::pair_deck latch_delay latch::delay_deck
        latch_constraint latch::constraint_deck divider divider::deck} [dict get $task type]]
    if {[catch {$deck $task $kit $setup} text]} {
        set failure $text
        return
    }
    write_text [file join $folder $name.sp] $text
    file delete -force {*}[glob -nocomplain -directory $folder $name.*.txt]
    set command [list env -C $folder OMP_NUM_THREADS=1 ngspice -b $name.sp]
    if {[catch {open "|$command 2>@1" r} channel]} {
        set failure "[place $task]: cannot start ngspice: $channel"
        return
    }
    fconfigure $channel -blocking 0
    incr running
    fileevent $channel readable [list char::output $worker $folder $kit $setup $task $channel ""]
}

proc char::output {worker folder kit setup task channel log} {
    variable running
    variable failure
    variable runs
    append log [read $channel]
    if {![eof $channel]} {
        fileevent $channel readable [list char::output $worker $folder $kit $setup $task $channel $log]
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    incr running -1
    incr runs
    set name [dict get $task name]
    write_text [file join $folder $name.log] $log

    if {$failure eq ""} {
        set problem [run_problem $status $message $log]
        if {$problem ne "" && [retry $task $problem]} {
            start $worker $folder $kit $setup
            return
        }
        if {$problem ne ""} {
            set failure "[place $task]: ngspice $problem[attempts $task] (see [file join $folder $name.log])"
        } elseif {[catch {record_task $task [file join $folder $name] $log} message]} {
            set failure $message
        }
    }
    start $worker $folder $kit $setup
}

# A constraint or divider run that stopped on a time step too small goes to
# the front of the queue with the next largest step, while steps are left.
proc char::retry {task problem} {
    variable queue
    variable retries
    set steps [steps $task]
    if {$steps eq "" || ![string match -nocase "*timestep too small*" $problem]} {
        return 0
    }
    set attempt [expr {[dict exists $task attempt] ? [dict get $task attempt] : 0}]
    if {$attempt + 1 >= [llength $steps]} {
        return 0
    }
    dict set task attempt [expr {$attempt + 1}]
    set queue [linsert $queue 0 $task]
    incr retries
    return 1
}

# largest time steps of a run's attempts, or none where a run has one try
proc char::steps {task} {
    switch -- [dict get $task type] {
        latch_constraint {
            return $latch::steps
        }
        divider {
            return $divider::steps
        }
    }
    return {}
}

proc char::attempts {task} {
    set steps [steps $task]
    if {$steps eq ""} {
        return ""
    }
    set attempt [expr {[dict exists $task attempt] ? [dict get $task attempt] : 0}]
    return " at a largest step of [lindex $steps $attempt] ps, attempt [expr {$attempt + 1}]\
        of [llength $steps]"
}

# ngspice exits with 0 after most errors in .control, so the log is read too
proc char::run_problem {status message log} {
    if {$status} {
        return "failed: [lindex [split $message \n] 0]"
    }
    foreach line [split $log \n] {
        if {[regexp -nocase {error|aborted|timestep too small|singular matrix} $line]} {
            return "reported '[string trim $line]'"
        }
    }
    return ""
}

proc char::record_task {task base log} {
    variable results
    switch -- [dict get $task type] {
        pair {
            record $task $base
        }
        latch_delay {
            lassign [latch::record_delay $task $base] key figures
            dict set results $key $figures
        }
        latch_constraint {
            lassign [latch::record_constraint $task $log] key figures
            dict set results $key $figures
        }
        divider {
            dict for {key figures} [divider::record $task $base] {
                dict set results $key $figures
            }
        }
    }
}

# Figures of one grid point of a pair cell, from the runs of its two edges
proc char::record {task base} {
    variable results
    set cell [dict get $task cell]
    set corner [dict get $task corner]
    set vdd [dict get $corner vdd]
    set swing $cells::swing
    set low [expr {$vdd - $swing}]
    lassign [cells::get $cell inputs] true complement
    lassign [edge_times [dict get $task slew]] start ramp stop
    set key [list $cell [dict get $corner name] [dict get $task slew] [dict get $task load]]
    set from [expr {$start * 1e-12}]
    set to [expr {($stop - 1.0) * 1e-12}]
    set middle [expr {($start + 0.5 * $ramp) * 1e-12}]

    foreach edge {rise fall} {
        if {[catch {measure::read_data $base.$edge.txt [vectors $cell]} data]} {
            error "[place $task "$true $edge"]: $data"
        }
        set opposite [expr {$edge eq "rise" ? "fall" : "rise"}]
        foreach {output input} [cells::get $cell functions] {
            set direction [expr {$input eq $true ? $edge : $opposite}]
            if {[catch {measure::edge $data v([string tolower $input]) $low $vdd \
                    v([string tolower $output]) $direction $from $to} figures]} {
                error "[place $task "$input -> $output $direction"]: $figures"
            }
            dict set results $key arc "$input $output" delay_$direction [dict get $figures delay]
            dict set results $key arc "$input $output" slew_$direction [dict get $figures slew]
        }

        # supply energy beyond the static current, for the whole cell
        if {[catch {measure::excess $data i(vcell) $from $middle $to} charge]} {
            error "[place $task "supply energy at the $edge of $true"]: $charge"
        }
        dict set results $key energy_$edge [expr {$vdd * $charge * 1e15}]

        # input charge over swing, with the base current taken out
        foreach pin [list $true $complement] {
            set sign [expr {($pin eq $true) == ($edge eq "rise") ? 1 : -1}]
            if {[catch {measure::excess $data i(v[string tolower $pin]) $from $middle $to} charge]} {
                error "[place $task "capacitance of $pin"]: $charge"
            }
            dict set results $key capacitance $pin [expr {$sign > 0 ? "rise" : "fall"}] \
                [expr {-$charge / ($sign * $swing) * 1e15}]
        }

        # static supply of the cell and of the fixture's bias cell in the state before
        set state [expr {$edge eq "rise" ? "!$true&$complement" : "$true&!$complement"}]
        set cell_current [measure::value_at $data i(vcell) $from]
        set total_current [expr {-[measure::value_at $data i(vvcc) $from]}]
        dict set results $key leakage $state [expr {$vdd * $cell_current * 1e6}]
        dict set results $key bias_leakage $state [expr {$vdd * ($total_current - $cell_current) * 1e6}]
    }
}

proc char::run_all {tasks jobs work kit setup} {
    variable queue
    variable running
    variable failure
    set queue $tasks
    file mkdir $work
    for {set worker 1} {$worker <= $jobs} {incr worker} {
        set folder [file normalize [file join $work worker$worker]]
        file delete -force $folder
        file mkdir $folder
        write_text [file join $folder .spiceinit] [spiceinit $kit]
        start $worker $folder $kit $setup
    }
    while {$running > 0} {
        vwait char::running
    }
    if {$failure ne ""} {
        fail $failure
    }
    if {[llength $queue] > 0} {
        fail "[llength $queue] runs were not started"
    }
}

# Tables

proc char::grid_table {cell corner figure} {
    variable results
    set table [dict create]
    foreach slew $cells::slews {
        foreach load $cells::loads {
            set key [list $cell $corner $slew $load]
            if {![dict exists $results $key {*}$figure]} {
                fail "$cell, corner $corner, slew $slew ps, load $load fF: no figure $figure"
            }
            dict set table $slew $load [dict get $results $key {*}$figure]
        }
    }
    return $table
}

# a constraint of D over the grid of D slew by CK slew
proc char::constraint_table {cell corner kind} {
    variable results
    set table [dict create]
    foreach slew $cells::constraint_slews {
        foreach clock_slew $cells::constraint_slews {
            set key [list $cell $corner constraint $slew $clock_slew]
            if {![dict exists $results $key constraint $kind]} {
                fail "$cell, corner $corner, D slew $slew ps, CK slew $clock_slew ps: no $kind"
            }
            dict set table $slew $clock_slew [dict get $results $key constraint $kind]
        }
    }
    return $table
}

proc char::halved {table} {
    dict for {slew row} $table {
        dict for {load value} $row {
            dict set table $slew $load [expr {$value / 2.0}]
        }
    }
    return $table
}

# mean over the grid
proc char::grid_mean {cell corner figure} {
    set sum 0.0
    set count 0
    dict for {slew row} [grid_table $cell $corner $figure] {
        dict for {load value} $row {
            set sum [expr {$sum + $value}]
            incr count
        }
    }
    return [expr {$sum / $count}]
}

proc char::cell_figures {cell corner} {
    set figures [dict create name $cell kind [cells::kind $cell] area [area $cell]]
    switch -- [cells::kind $cell] {
        fill {}
        bias {
            dict set figures outputs [cells::get $cell outputs]
            set sum 0.0
            set count 0
            foreach other [cells::names] {
                if {[cells::kind $other] ni {pair latch}} {
                    continue
                }
                foreach state [dict keys [dict get [grid_table $other $corner bias_leakage] \
                        [lindex $cells::slews 0] [lindex $cells::loads 0]]] {
                    set sum [expr {$sum + [grid_mean $other $corner [list bias_leakage $state]]}]
                    incr count
                }
            }
            if {$count == 0} {
                fail "$cell, corner $corner: no run measured the bias cell's supply"
            }
            dict set figures leakage [expr {$sum / $count}]
        }
        pair {
            lassign [cells::get $cell inputs] true complement
            set leakage {}
            foreach state [list "!$true&$complement" "$true&!$complement"] {
                lappend leakage $state [grid_mean $cell $corner [list leakage $state]]
            }
            dict set figures leakage $leakage
            set capacitance {}
            foreach pin [list $true $complement] {
                lappend capacitance $pin [list \
                    [grid_mean $cell $corner [list capacitance $pin rise]] \
                    [grid_mean $cell $corner [list capacitance $pin fall]]]
            }
            dict set figures capacitance $capacitance
            set arcs {}
            foreach {output input} [cells::get $cell functions] {
                set tables [dict create]
                foreach figure {delay_rise delay_fall slew_rise slew_fall} {
                    dict set tables $figure [grid_table $cell $corner [list arc "$input $output" $figure]]
                }
                foreach edge {rise fall} {
                    # the true output's edge names the energy of the whole cell's
                    # edge; each output of the pair carries half of it
                    set cell_edge [expr {$input eq $true ? $edge : ($edge eq "rise" ? "fall" : "rise")}]
                    set table [grid_table $cell $corner energy_$cell_edge]
                    dict for {slew row} $table {
                        dict for {load value} $row {
                            dict set table $slew $load [expr {$value / 2.0}]
                        }
                    }
                    dict set tables energy_$edge $table
                }
                lappend arcs [list $input $output] $tables
            }
            dict set figures arcs $arcs
        }
        latch {
            lassign [latch::pins $cell] d d_n ck ck_n q q_n
            set leakage {}
            set first [dict get [grid_table $cell $corner leakage] [lindex $cells::slews 0] \
                [lindex $cells::loads 0]]
            foreach state [lsort [dict keys $first]] {
                lappend leakage $state [grid_mean $cell $corner [list leakage $state]]
            }
            dict set figures leakage $leakage
            set capacitance {}
            foreach pin [list $d $d_n $ck $ck_n] {
                lappend capacitance $pin [list \
                    [grid_mean $cell $corner [list capacitance $pin rise]] \
                    [grid_mean $cell $corner [list capacitance $pin fall]]]
            }
            dict set figures capacitance $capacitance

            # each output carries half of the cell's energy at an edge
            set arcs {}
            foreach {input output rise fall} [list $d $q d_rise d_fall $d_n $q_n d_fall d_rise \
                    $ck $q ck_rise ck_fall $ck_n $q_n ck_fall ck_rise] {
                set tables [dict create]
                foreach figure {delay_rise delay_fall slew_rise slew_fall} {
                    dict set tables $figure [grid_table $cell $corner [list arc "$input $output" $figure]]
                }
                dict set tables energy_rise [halved [grid_table $cell $corner [list energy $rise]]]
                dict set tables energy_fall [halved [grid_table $cell $corner [list energy $fall]]]
                lappend arcs [list $input $output] $tables
            }
            dict set figures arcs $arcs
            set constraints {}
            foreach kind {setup_rise setup_fall hold_rise hold_fall} {
                lappend constraints $kind [constraint_table $cell $corner $kind]
            }
            dict set figures constraints $constraints
            dict set figures pins [list $d $d_n $ck $ck_n $q $q_n]
        }
        divider {
            lassign [divider::pins $cell] ck ck_n i i_n q q_n
            set leakage {}
            set first [dict get [grid_table $cell $corner leakage] [lindex $cells::slews 0] \
                [lindex $cells::loads 0]]
            foreach state [lsort [dict keys $first]] {
                lappend leakage $state [grid_mean $cell $corner [list leakage $state]]
            }
            dict set figures leakage $leakage
            set capacitance {}
            foreach pin [list $ck $ck_n] {
                lappend capacitance $pin [list \
                    [grid_mean $cell $corner [list capacitance $pin rise]] \
                    [grid_mean $cell $corner [list capacitance $pin fall]]]
            }
            dict set figures capacitance $capacitance

            # clock edges 1 to 4 at a slew; each output carries half of the
            # cell's energy at the edge that switches it
            set arcs {}
            foreach {input output rise fall} [list $ck $i 1 3 $ck_n $i_n 3 1 $ck $q 2 4 $ck_n $q_n 4 2] {
                set tables [dict create]
                foreach figure {delay_rise delay_fall slew_rise slew_fall} {
                    dict set tables $figure [grid_table $cell $corner [list arc "$input $output" $figure]]
                }
                dict set tables energy_rise [halved [grid_table $cell $corner [list energy $rise]]]
                dict set tables energy_fall [halved [grid_table $cell $corner [list energy $fall]]]
                lappend arcs [list $input $output] $tables
            }
            dict set figures arcs $arcs
            dict set figures pins [list $ck $ck_n $i $i_n $q $q_n]
            dict set figures clock_transition [cells::get $cell clock_transition]
        }
    }
    return $figures
}

# Verilog delays of a cell at one grid point; each limit is the largest of
# its typical tables, both edges of D
proc char::specify_entries {cell corner slew load} {
    set entries {}
    switch -- [cells::kind $cell] {
        pair {
            foreach {output input} [cells::get $cell functions] {
                set figures [dict get [grid_table $cell $corner [list arc "$input $output"]] $slew $load]
                lappend entries [list path $input $output [dict get $figures delay_rise] \
                    [dict get $figures delay_fall]]
            }
        }
        latch {
            lassign [latch::pins $cell] d d_n ck ck_n q q_n
            foreach {input output kind} [list $d $q path $d_n $q_n path $ck $q posedge $ck_n $q_n negedge] {
                set figures [dict get [grid_table $cell $corner [list arc "$input $output"]] $slew $load]
                set rise [dict get $figures delay_rise]
                set fall [dict get $figures delay_fall]
                if {$kind eq "path"} {
                    lappend entries [list path $input $output $rise $fall]
                } else {
                    set data [expr {$output eq $q ? $d : $d_n}]
                    lappend entries [list edge $kind $input $output $data $rise $fall]
                }
            }
            foreach data [list $d $d_n] clock [list $ck $ck_n] edge {negedge posedge} {
                foreach constraint {setup hold} {
                    set limits {}
                    foreach table [list [constraint_table $cell $corner ${constraint}_rise] \
                            [constraint_table $cell $corner ${constraint}_fall]] {
                        dict for {slew row} $table {
                            lappend limits {*}[dict values $row]
                        }
                    }
                    set limit [tcl::mathfunc::max {*}$limits]
                    if {$constraint eq "setup"} {
                        lappend entries [list setup $data $edge $clock $limit]
                    } else {
                        lappend entries [list hold $edge $clock $data $limit]
                    }
                }
            }
        }
        divider {
            lassign [divider::pins $cell] ck ck_n i i_n q q_n
            foreach {kind input output data} [list posedge $ck $i $q_n negedge $ck_n $i_n $q \
                    negedge $ck $q $i posedge $ck_n $q_n $i_n] {
                set figures [dict get [grid_table $cell $corner [list arc "$input $output"]] $slew $load]
                lappend entries [list edge $kind $input $output $data [dict get $figures delay_rise] \
                    [dict get $figures delay_fall]]
            }
        }
    }
    return $entries
}

proc char::main {arguments} {
    variable configuration
    variable library
    variable typical
    variable sources
    variable runs
    variable retries
    set options [options $arguments]
    set kit [kit]
    lassign [cells::grid] cells::slews cells::loads cells::constraint_slews
    if {[catch {config::load $configuration} setup] || [catch {config::corners $setup} corners]} {
        fail [expr {[info exists corners] ? $corners : $setup}]
    }
    set names [dict get $options -corners]
    if {$names eq ""} {
        set names [dict keys $corners]
    }
    foreach name $names {
        if {![dict exists $corners $name]} {
            fail "no corner $name in $configuration (corners: [join [dict keys $corners] {, }])"
        }
    }
    set chosen [lmap name $names {dict get $corners $name}]

    set started [clock milliseconds]
    run_all [tasks $chosen] [dict get $options -jobs] [dict get $options -work] $kit $setup
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    foreach corner $chosen {
        set name [dict get $corner name]
        set figures [lmap cell [cells::names] {cell_figures $cell $name}]
        set path [file join [dict get $options -out] ${library}_$name.lib]
        if {[catch {views::liberty ${library}_$name $corner $cells::slews $cells::loads $figures \
                $cells::constraint_slews} text]} {
            fail "corner $name: $text"
        }
        write_text $path $text
        puts "wrote $path"
    }

    # Verilog models: specify delays of the middle grid point at the typical corner
    if {$typical in $names} {
        set slew [lindex $cells::slews [expr {[llength $cells::slews] / 2}]]
        set load [lindex $cells::loads [expr {[llength $cells::loads] / 2}]]
        foreach cell [cells::names] {
            set model [file join $sources $cell $cell.v]
            set text [read_text $model]
            set entries [specify_entries $cell $typical $slew $load]
            if {$entries ne ""} {
                set source "the ${library}_$typical Liberty, slew $slew ps and load $load fF"
                if {[catch {views::specify $text $entries $source} text]} {
                    fail "$model: $text"
                }
            }
            set path [file join [dict get $options -models] $cell $cell.v]
            write_text $path $text
            puts "wrote $path"
        }
    }
    puts "characterised [llength $chosen] corners in $runs ngspice runs ($retries run again at a smaller\
        step), [format %.0f $seconds] s, [dict get $options -jobs] workers"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    char::main $argv
}
