# Latch runs of the characteriser. A delay run holds four transients at one
# grid point: D to Q both ways while CK is high, and CK to Q both ways after
# D has changed behind a closed latch. A constraint run searches the setup
# and hold times of D against the closing edge of CK by bisection inside one
# ngspice process, one search for each edge of D.

namespace eval latch {
    # phases of a CK to Q run, ps: CK closes, D changes, CK opens
    variable close 2000.0
    variable change 4000.0
    variable open 6000.0

    # constraint search, ps: where the edges meet, the bracket and its halvings
    variable meet 250.0
    variable bracket 25.0
    variable halvings 6
    variable after 200.0

    # Largest time step of a trial, ps, one value an attempt. ngspice now and
    # then stops a trial at a breakpoint with a time step too small (seen at
    # 10 ps and at 5 ps, on different runs), and the same run passes at
    # another step, so a run that stops so is run again at the next.
    variable steps {5.0 4.0 3.0}
}

# straight ramp from one level to the other, as a pwl list in s
proc latch::ramp {from to start ramp} {
    return [list 0 $from [expr {$start * 1e-12}] $from [expr {($start + $ramp) * 1e-12}] $to]
}

proc latch::pwl_text {points} {
    return [join [lmap value $points {format %.8g $value}] " "]
}

proc latch::pins {cell} {
    lassign [cells::get $cell data] d d_n
    lassign [cells::get $cell clock] ck ck_n
    lassign [cells::get $cell outputs] q q_n
    return [list $d $d_n $ck $ck_n $q $q_n]
}

proc latch::vectors {cell} {
    lassign [pins $cell] d d_n ck ck_n q q_n
    set vectors {}
    foreach pin [list $d $d_n $ck $ck_n $q $q_n] {
        lappend vectors "v([string tolower $pin])"
    }
    lappend vectors i(vcell) i(vvcc)
    foreach pin [list $d $d_n $ck $ck_n] {
        lappend vectors "i(v[string tolower $pin])"
    }
    return $vectors
}

proc latch::alter {pin points} {
    return "alter @v[string tolower $pin]\[pwl\] = \[ [pwl_text $points] \]"
}

# levels: high at VCC, low one swing below
proc latch::levels {task} {
    set vdd [dict get $task corner vdd]
    return [list [expr {$vdd - $cells::swing}] $vdd]
}

proc latch::delay_deck {task kit setup} {
    variable close
    variable change
    variable open
    set cell [dict get $task cell]
    set slew [dict get $task slew]
    set load [dict get $task load]
    lassign [pins $cell] d d_n ck ck_n q q_n
    lassign [levels $task] low high
    lassign [char::edge_times $slew] start ramp stop
    set fast [expr {5 / 0.6}]
    set lines [char::deck_head $task $kit $setup "latch delays, slew $slew ps, load $load fF"]

    # D to Q while CK is high
    set d_up [ramp $low $high $start $ramp]
    set d_down [ramp $high $low $start $ramp]
    lappend lines "v[string tolower $d] [string tolower $d] 0 pwl([pwl_text $d_up])" \
        "v[string tolower $d_n] [string tolower $d_n] 0 pwl([pwl_text $d_down])" \
        "v[string tolower $ck] [string tolower $ck] 0 pwl(0 $high 1 $high)" \
        "v[string tolower $ck_n] [string tolower $ck_n] 0 pwl(0 $low 1 $low)"
    foreach pin [list $q $q_n] {
        lappend lines "cload_[string tolower $pin] [string tolower $pin] 0 ${load}f"
    }

    set name [dict get $task name]
    set saved [join [vectors $cell] { }]
    set short "tran 0.1p [format %.6gp $stop] 0 0.5p"
    lappend lines .control "set wr_singlescale" "set wr_vecnames" \
        $short "wrdata $name.d_rise.txt $saved" "destroy all" \
        [alter $d $d_down] [alter $d_n $d_up] \
        $short "wrdata $name.d_fall.txt $saved" "destroy all"

    # CK to Q: CK closes, D changes behind it, CK opens with the table's slew
    set ck_points [list 0 $high [expr {$close * 1e-12}] $high [expr {($close + $fast) * 1e-12}] $low \
        [expr {$open * 1e-12}] $low [expr {($open + $ramp) * 1e-12}] $high]
    set ck_n_points [list 0 $low [expr {$close * 1e-12}] $low [expr {($close + $fast) * 1e-12}] $high \
        [expr {$open * 1e-12}] $high [expr {($open + $ramp) * 1e-12}] $low]
    set long_stop [expr {$open + $ramp + [set char::hold]}]
    set long "tran 0.1p [format %.6gp $long_stop] [format %.6gp [expr {$close - 200}]] 5p"
    lappend lines [alter $ck $ck_points] [alter $ck_n $ck_n_points]
    foreach {edge from to} [list rise $low $high fall $high $low] {
        lappend lines [alter $d [ramp $from $to $change $fast]] [alter $d_n [ramp $to $from $change $fast]] \
            $long "wrdata $name.ck_$edge.txt $saved" "destroy all"
    }
    lappend lines quit .endc .end
    return "[join $lines \n]\n"
}

# One bisection of the offset between the edge of D and the closing edge of
# CK. A setup offset is how long D settles before CK closes, a hold offset
# how long after it D changes. A trial works when the latch ends with the
# right level and, for a hold, neither output moved half the swing on the
# way. The search first runs both ends of the bracket, which must work and
# fail, and prints "knee KIND works_high works_low offset", the smallest
# offset that worked.
proc latch::search {kind d d_n ck ck_n q q_n low high d_ramp ck_ramp stop step} {
    variable meet
    variable bracket
    variable halvings
    lassign [split $kind _] constraint edge
    set from [expr {$edge eq "rise" ? $low : $high}]
    set to [expr {$edge eq "rise" ? $high : $low}]

    # the stored level after a setup is the new D, after a hold the old one
    set expected [expr {($constraint eq "setup") == ($edge eq "rise") ? 1 : -1}]
    set half_d [expr {$d_ramp / 2.0}]
    set half_ck [expr {$ck_ramp / 2.0}]
    if {$constraint eq "setup"} {
        set d_start "[expr {($meet - $half_d) * 1e-12}]"
        set ck_start "(([expr {$meet * 1e-12}] + \$offset) - [expr {$half_ck * 1e-12}])"
    } else {
        set d_start "(([expr {$meet * 1e-12}] + \$offset) - [expr {$half_d * 1e-12}])"
        set ck_start "[expr {($meet - $half_ck) * 1e-12}]"
    }

    # In a hold search each output must also stand: from before the edges
    # to the end it may move by less than half the swing either way.
    set standing {}
    if {$constraint eq "hold"} {
        set before [format %.6gp [expr {$meet - $bracket - max($d_ramp, $ck_ramp)}]]
        set end [format %.6gp $stop]
        foreach pin [list $q $q_n] {
            set node "v([string tolower $pin])"
            set name [string tolower $pin]
            lappend standing "meas tran ${name}_start find $node at=$before" \
                "meas tran ${name}_lowest min $node from=$before to=$end" \
                "meas tran ${name}_highest max $node from=$before to=$end" \
                "let ${name}_down = ${name}_start - ${name}_lowest" \
                "let ${name}_up = ${name}_highest - ${name}_start" \
                "let ${name}_moved = (${name}_down + ${name}_up + abs(${name}_down - ${name}_up)) / 2" \
                "let works = works * (${name}_moved lt [expr {$cells::swing / 2.0}])"
        }
    }

    set lines [list "* search $kind" "set low = [expr {-$bracket * 1e-12}]" \
        "set high = [expr {$bracket * 1e-12}]" "set step = 0" "set works_high = 0" \
        "set works_low = 0" "repeat [expr {$halvings + 2}]" \
        "if \$step = 0" "set offset = \$high" "else" "if \$step = 1" "set offset = \$low" "else" \
        "let middle = (\$low + \$high) / 2" "set offset = \"\$&middle\"" "end" "end" \
        "let d0 = $d_start" "let d1 = d0 + [expr {$d_ramp * 1e-12}]" \
        "let c0 = $ck_start" "let c1 = c0 + [expr {$ck_ramp * 1e-12}]" \
        "alter @v[string tolower $d]\[pwl\] = \[ 0 $from \$&d0 $from \$&d1 $to \]" \
        "alter @v[string tolower $d_n]\[pwl\] = \[ 0 $to \$&d0 $to \$&d1 $from \]" \
        "alter @v[string tolower $ck]\[pwl\] = \[ 0 $high \$&c0 $high \$&c1 $low \]" \
        "alter @v[string tolower $ck_n]\[pwl\] = \[ 0 $low \$&c0 $low \$&c1 $high \]" \
        "tran 0.1p [format %.6gp $stop] 0 [format %.6gp $step]" \
        "meas tran q_end find v([string tolower $q]) at=[format %.6gp $stop]" \
        "meas tran q_n_end find v([string tolower $q_n]) at=[format %.6gp $stop]" \
        "let works = ($expected * (q_end - q_n_end)) gt [expr {$cells::swing / 2.0}]" \
        {*}$standing \
        "set works = \"\$&works\"" \
        "if \$step = 0" "set works_high = \$works" "else" "if \$step = 1" "set works_low = \$works" \
        "else" "if \$works" "set high = \$offset" "else" "set low = \$offset" "end" "end" "end" \
        "let next = \$step + 1" "set step = \"\$&next\"" "destroy all" "end" \
        "echo knee $kind \$works_high \$works_low \$high"]
    return $lines
}

proc latch::constraint_deck {task kit setup} {
    variable meet
    variable bracket
    variable after
    variable steps
    set cell [dict get $task cell]
    set d_slew [dict get $task slew]
    set ck_slew [dict get $task clock_slew]
    lassign [pins $cell] d d_n ck ck_n q q_n
    lassign [levels $task] low high
    set d_ramp [expr {$d_slew / 0.6}]
    set ck_ramp [expr {$ck_slew / 0.6}]
    set stop [expr {$meet + $bracket + max($d_ramp, $ck_ramp) + $after}]
    set attempt [expr {[dict exists $task attempt] ? [dict get $task attempt] : 0}]
    set step [lindex $steps $attempt]
    set lines [char::deck_head $task $kit $setup \
        "setup and hold, D slew $d_slew ps, CK slew $ck_slew ps, largest step $step ps"]
    foreach pin [list $d $d_n $ck $ck_n] level [list $low $high $high $low] {
        lappend lines "v[string tolower $pin] [string tolower $pin] 0 pwl(0 $level 1 $level)"
    }
    foreach pin [list $q $q_n] {
        lappend lines "cload_[string tolower $pin] [string tolower $pin] 0 [lindex $cells::loads 0]f"
    }
    lappend lines .control
    foreach kind {setup_rise setup_fall hold_rise hold_fall} {
        lappend lines {*}[search $kind $d $d_n $ck $ck_n $q $q_n $low $high $d_ramp $ck_ramp $stop $step]
    }
    lappend lines quit .endc .end
    return "[join $lines \n]\n"
}

# Figures of one delay run
proc latch::record_delay {task base} {
    set cell [dict get $task cell]
    lassign [pins $cell] d d_n ck ck_n q q_n
    lassign [levels $task] low high
    lassign [char::edge_times [dict get $task slew]] start ramp stop
    set vdd $high
    set key [list $cell [dict get $task corner name] [dict get $task slew] [dict get $task load]]
    set figures [dict create]

    # runs: the input that moves, its edge, the outputs and their edges
    set runs [list \
        d_rise $d rise [list $q rise $d $q_n fall $d_n] [expr {$start * 1e-12}] \
        d_fall $d fall [list $q fall $d $q_n rise $d_n] [expr {$start * 1e-12}] \
        ck_rise $ck rise [list $q rise $ck $q_n fall $ck_n] [expr {$latch::open * 1e-12}] \
        ck_fall $ck rise [list $q fall $ck $q_n rise $ck_n] [expr {$latch::open * 1e-12}]]
    foreach {run pin edge outputs from} $runs {
        if {[catch {measure::read_data $base.$run.txt [vectors $cell]} data]} {
            error "[char::place $task "$pin $edge"]: $data"
        }
        set to [expr {[lindex [dict get $data time] end] - 1e-12}]
        set middle [expr {$from + $ramp * 0.5e-12}]
        foreach {output direction input} $outputs {
            if {[catch {measure::edge $data v([string tolower $input]) $low $high \
                    v([string tolower $output]) $direction $from $to} result]} {
                error "[char::place $task "$input -> $output $direction"]: $result"
            }
            dict set figures arc "$input $output" delay_$direction [dict get $result delay]
            dict set figures arc "$input $output" slew_$direction [dict get $result slew]
        }
        if {[catch {measure::excess $data i(vcell) $from $middle $to} charge]} {
            error "[char::place $task "supply energy of $run"]: $charge"
        }
        dict set figures energy $run [expr {$vdd * $charge * 1e15}]

        # capacitance of the pair that moved
        set pair [expr {$pin eq $d ? [list $d $d_n] : [list $ck $ck_n]}]
        foreach input $pair {
            set rising [expr {($input eq [lindex $pair 0]) == ($edge eq "rise")}]
            set sign [expr {$rising ? 1 : -1}]
            if {[catch {measure::excess $data i(v[string tolower $input]) $from $middle $to} charge]} {
                error "[char::place $task "capacitance of $input"]: $charge"
            }
            dict set figures capacitance $input [expr {$rising ? "rise" : "fall"}] \
                [expr {-$charge / ($sign * $cells::swing) * 1e15}]
        }

        # the closing edge of a CK run gives the other edge of the clock pair
        if {$pin eq $ck} {
            set closing [expr {$latch::close * 1e-12}]
            set closed [expr {$latch::change * 1e-12}]
            set switch [expr {($latch::close + 2.5 / 0.6) * 1e-12}]
            foreach input [list $ck $ck_n] direction {fall rise} sign {-1 1} {
                if {[catch {measure::excess $data i(v[string tolower $input]) $closing $switch $closed} charge]} {
                    error "[char::place $task "capacitance of $input"]: $charge"
                }
                dict set figures capacitance $input $direction [expr {-$charge / ($sign * $cells::swing) * 1e15}]
            }
        }

        # static supply of the cell and of the bias cell before the edge
        set d_level [expr {[measure::value_at $data v([string tolower $d]) $from] > ($low + $high) / 2.0}]
        set ck_level [expr {[measure::value_at $data v([string tolower $ck]) $from] > ($low + $high) / 2.0}]
        set state [format "%s%s&%s%s&%s%s&%s%s" [expr {$d_level ? "" : "!"}] $d \
            [expr {$d_level ? "!" : ""}] $d_n [expr {$ck_level ? "" : "!"}] $ck \
            [expr {$ck_level ? "!" : ""}] $ck_n]
        set cell_current [measure::value_at $data i(vcell) $from]
        set total_current [expr {-[measure::value_at $data i(vvcc) $from]}]
        dict set figures leakage $state [expr {$vdd * $cell_current * 1e6}]
        dict set figures bias_leakage $state [expr {$vdd * ($total_current - $cell_current) * 1e6}]
    }
    return [list $key $figures]
}

# knees of one constraint run, from the ngspice output
proc latch::record_constraint {task log} {
    set cell [dict get $task cell]
    set key [list $cell [dict get $task corner name] constraint [dict get $task slew] [dict get $task clock_slew]]
    set figures [dict create]
    foreach kind {setup_rise setup_fall hold_rise hold_fall} {
        set found [regexp -all -inline -line "^knee $kind (\\S+) (\\S+) (\\S+)\$" $log]
        if {[llength $found] != 4} {
            error "[constraint_place $task $kind]: the search printed [expr {[llength $found] / 4}] results"
        }
        lassign $found - works_high works_low knee
        foreach value [list $works_high $works_low $knee] {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "[constraint_place $task $kind]: '$value' is not a number"
            }
        }
        if {$works_high != 1 || $works_low != 0} {
            error "[constraint_place $task $kind]: the bracket of\
                $latch::bracket ps each way does not hold the knee (works at the late end: [expr {$works_high == 1}],\
                at the early end: [expr {$works_low == 1}])"
        }
        dict set figures constraint $kind [expr {$knee * 1e12}]
    }
    return [list $key $figures]
}

proc latch::constraint_place {task kind} {
    return "[dict get $task cell], [string map {_ " of D "} $kind], corner [dict get $task corner name],\
        D slew [dict get $task slew] ps, CK slew [dict get $task clock_slew] ps"
}
