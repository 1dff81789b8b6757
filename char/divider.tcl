# Divider runs of the characteriser. A run holds one transient at one load
# of the grid. It starts from the configuration's start state (I and Q low),
# and for each slew of the grid the clock makes four edges, so that every
# output rail rises once and falls once at that slew: I and I_N after each
# rising edge of CK, Q and Q_N after each falling one.

namespace eval divider {
    # Middle of the first clock edge after the start, ps, and the time
    # between the middles of two edges less the later one's ramp. The
    # sign-off walks a sequential cell with one vector every 2 ns and puts
    # the measured edge a ramp later, so each state here lasts as long
    # before its edge as it does there. The HBTs heat and cool over that
    # time, and their temperatures move the delays.
    variable first 300.0
    variable period 2000.0

    # Largest time step of a run, ps, one value an attempt; a run that stops
    # on a time step too small runs again at the next.
    variable steps {20.0 15.0 10.0}
}

proc divider::pins {cell} {
    lassign [cells::get $cell clock] ck ck_n
    lassign [cells::get $cell outputs] i i_n q q_n
    return [list $ck $ck_n $i $i_n $q $q_n]
}

proc divider::vectors {cell} {
    lassign [pins $cell] ck ck_n i i_n q q_n
    set vectors {}
    foreach pin [list $ck $ck_n $i $i_n $q $q_n] {
        lappend vectors "v([string tolower $pin])"
    }
    lappend vectors i(vcell) i(vvcc)
    foreach pin [list $ck $ck_n] {
        lappend vectors "i(v[string tolower $pin])"
    }
    return $vectors
}

# The four edges at one slew, in order: the edge of the clock's true pin,
# each switching output with its direction and the clock pin its arc is
# related to, and the outputs that must stand.
proc divider::edges {cell} {
    lassign [pins $cell] ck ck_n i i_n q q_n
    return [list \
        [list rise [list $i rise $ck $i_n fall $ck_n] [list $q $q_n]] \
        [list fall [list $q rise $ck $q_n fall $ck_n] [list $i $i_n]] \
        [list rise [list $i fall $ck $i_n rise $ck_n] [list $q $q_n]] \
        [list fall [list $q fall $ck $q_n rise $ck_n] [list $i $i_n]]]
}

# The slowest clock edges come first, straight from the start state, as the
# sign-off measures the first edge from power-up. The faster edges follow
# after the slower ones have toggled the cell, which moved their delays by
# 0.6 ps at most against runs of their own (the extracted requal_div2_2 at
# ss and 60 fF).
proc divider::order {slews} {
    return [lsort -real -decreasing $slews]
}

# Each clock edge of a run: {slew start middle end}, ps; and the run's end
proc divider::times {slews} {
    variable first
    variable period
    set times {}
    set middle [expr {$first - $period}]
    foreach slew [order $slews] {
        set ramp [expr {$slew / 0.6}]
        foreach edge {1 2 3 4} {
            set middle [expr {$middle + $period + ($middle < $first ? 0 : $ramp)}]
            lappend times [list $slew [expr {$middle - $ramp / 2}] $middle [expr {$middle + $ramp / 2}]]
        }
    }
    set stop [expr {[lindex $times end 3] + [set char::hold]}]
    return [list $times $stop]
}

# .ic lines of the start state, from the configuration
proc divider::start_lines {task setup} {
    set cell [dict get $task cell]
    if {![dict exists $setup starts $cell]} {
        error "[char::place $task]: the configuration gives the cell no start state"
    }
    set vdd [dict get $task corner vdd]
    set ports [char::ports $cell]
    set lines {}
    dict for {net level} [dict get $setup starts $cell] {
        if {[catch {config::volts $level $vdd} volts]} {
            error "[char::place $task]: start of $net: $volts"
        }
        set node [string tolower $net]
        if {$node ni $ports} {
            set node xdut.$node
        }
        lappend lines ".ic v($node)=[format %.9g $volts]"
    }
    return $lines
}

proc divider::deck {task kit setup} {
    variable steps
    set cell [dict get $task cell]
    set load [dict get $task load]
    lassign [pins $cell] ck ck_n i i_n q q_n
    lassign [latch::levels $task] low high
    lassign [times [dict get $task slews]] times stop
    set attempt [expr {[dict exists $task attempt] ? [dict get $task attempt] : 0}]
    set step [lindex $steps $attempt]
    set lines [char::deck_head $task $kit $setup \
        "divider edges, slews [join [order [dict get $task slews]] {, }] ps, load $load fF, largest step $step ps"]
    lappend lines {*}[start_lines $task $setup]

    # CK starts low, as the sign-off starts a cell's inputs where legal. The
    # middle of each ramp and a few times after its end are points of their
    # own, so that ngspice takes short steps where the clock pair crosses
    # and the outputs move, and an ideal cell's edges are sampled finely too.
    set ck_points [list 0 $low]
    set ck_n_points [list 0 $high]
    set middle_level [expr {($low + $high) / 2.0}]
    set settle_points {5 15 35 75}
    set level 0
    foreach edge $times {
        lassign $edge - begin middle end
        set from [expr {$level ? $high : $low}]
        set to [expr {$level ? $low : $high}]
        lappend ck_points [expr {$begin * 1e-12}] $from [expr {$middle * 1e-12}] $middle_level \
            [expr {$end * 1e-12}] $to
        lappend ck_n_points [expr {$begin * 1e-12}] $to [expr {$middle * 1e-12}] $middle_level \
            [expr {$end * 1e-12}] $from
        foreach after $settle_points {
            lappend ck_points [expr {($end + $after) * 1e-12}] $to
            lappend ck_n_points [expr {($end + $after) * 1e-12}] $from
        }
        set level [expr {!$level}]
    }
    lappend lines "v[string tolower $ck] [string tolower $ck] 0 pwl([latch::pwl_text $ck_points])" \
        "v[string tolower $ck_n] [string tolower $ck_n] 0 pwl([latch::pwl_text $ck_n_points])"
    foreach pin [list $i $i_n $q $q_n] {
        lappend lines "cload_[string tolower $pin] [string tolower $pin] 0 ${load}f"
    }

    set name [dict get $task name]
    lappend lines .control "set wr_singlescale" "set wr_vecnames" \
        "tran 0.1p [format %.6gp $stop] 0 [format %.6gp $step]" \
        "wrdata $name.edges.txt [join [vectors $cell] { }]" quit .endc .end
    return "[join $lines \n]\n"
}

# Figures of one run, as {key figures ...} with a key for each slew. An
# output that must stand may move by less than half the swing, as the
# sign-off judges it.
proc divider::record {task base} {
    set cell [dict get $task cell]
    lassign [pins $cell] ck ck_n i i_n q q_n
    lassign [latch::levels $task] low high
    set vdd $high
    set load [dict get $task load]
    lassign [times [dict get $task slews]] times stop

    if {[catch {measure::read_data $base.edges.txt [vectors $cell]} data]} {
        error "[char::place $task]: $data"
    }
    set results [dict create]
    set number 0
    foreach span $times edge [concat {*}[lrepeat [llength [dict get $task slews]] [edges $cell]]] {
        incr number
        lassign $span slew begin middle end
        lassign $edge direction outputs standing
        set key [list $cell [dict get $task corner name] $slew $load]
        set position [expr {($number - 1) % 4 + 1}]
        set where "at slew $slew ps, clock edge $number"
        set from [expr {$begin * 1e-12}]
        set to [expr {($end + [set char::hold] - 1.0) * 1e-12}]
        set switch [expr {$middle * 1e-12}]

        foreach {output output_direction input} $outputs {
            if {[catch {measure::edge $data v([string tolower $input]) $low $high \
                    v([string tolower $output]) $output_direction $from $to} result]} {
                error "[char::place $task "$input -> $output $output_direction $where"]: $result"
            }
            dict set results $key arc "$input $output" delay_$output_direction [dict get $result delay]
            dict set results $key arc "$input $output" slew_$output_direction [dict get $result slew]
        }
        foreach output $standing {
            if {[catch {measure::stands $data v([string tolower $output]) $from $to \
                    [expr {$cells::swing / 2.0}]} result]} {
                error "[char::place $task "$output standing $where"]: $result"
            }
        }

        if {[catch {measure::excess $data i(vcell) $from $switch $to} charge]} {
            error "[char::place $task "supply energy $where"]: $charge"
        }
        dict set results $key energy $position [expr {$vdd * $charge * 1e15}]

        # capacitance of the clock pair, the base current taken out; each
        # pin edge comes twice at a slew, and the figure is the mean
        foreach input [list $ck $ck_n] {
            set rising [expr {($input eq $ck) == ($direction eq "rise")}]
            set sign [expr {$rising ? 1 : -1}]
            if {[catch {measure::excess $data i(v[string tolower $input]) $from $switch $to} charge]} {
                error "[char::place $task "capacitance of $input $where"]: $charge"
            }
            set value [expr {-$charge / ($sign * $cells::swing) * 1e15 / 2.0}]
            set figure [list capacitance $input [expr {$rising ? "rise" : "fall"}]]
            if {[dict exists $results $key {*}$figure]} {
                set value [expr {$value + [dict get $results $key {*}$figure]}]
            }
            dict set results $key {*}$figure $value
        }

        # static supply of the cell and of the bias cell before the edge,
        # the mean of the two edges of a state at a slew
        set state [expr {$direction eq "rise" ? "!$ck&$ck_n" : "$ck&!$ck_n"}]
        set cell_current [measure::value_at $data i(vcell) $from]
        set total_current [expr {-[measure::value_at $data i(vvcc) $from]}]
        foreach figure {leakage bias_leakage} value [list [expr {$vdd * $cell_current * 1e6 / 2.0}] \
                [expr {$vdd * ($total_current - $cell_current) * 1e6 / 2.0}]] {
            if {[dict exists $results $key $figure $state]} {
                set value [expr {$value + [dict get $results $key $figure $state]}]
            }
            dict set results $key $figure $state $value
        }
    }
    return $results
}
