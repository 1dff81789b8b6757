# Measurements on ngspice wrdata output, for the characteriser. A waveform
# is a dict of equal-length lists keyed by vector name, with "time" first.
# Every procedure raises an error when a figure does not resolve, and never
# returns a default in its place.

namespace eval measure {
    # share of the output swing that the output may still move over the
    # last settle_ps of a window and still count as settled
    variable settle_share 0.005
    variable settle_ps 100.0
}

# wrdata file written with wr_singlescale and wr_vecnames
proc measure::read_data {path names} {
    if {![file isfile $path] || [catch {open $path r} channel]} {
        error "no data file [file tail $path]"
    }
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        error "[file tail $path] holds [expr {max(0, [llength $lines] - 1)}] rows"
    }

    set header [string tolower [regexp -all -inline {\S+} [lindex $lines 0]]]
    set wanted [string tolower [concat time $names]]
    if {$header ne $wanted} {
        error "[file tail $path]: columns '$header', expected '$wanted'"
    }
    set count [llength $wanted]
    set columns [lrepeat $count {}]
    set row 1
    set previous ""
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != $count} {
            error "[file tail $path]:$row: [llength $line] fields, expected $count"
        }
        set index 0
        foreach field $line {
            if {![string is double -strict $field] || [regexp -nocase {nan|inf} $field]} {
                error "[file tail $path]:$row: '$field' is not a number"
            }
            lset columns $index end+1 $field
            incr index
        }
        set time [lindex $line 0]
        if {$previous ne "" && $time < $previous} {
            error "[file tail $path]:$row: time runs backwards"
        }
        set previous $time
    }

    set result [dict create]
    foreach name $wanted column $columns {
        dict set result $name $column
    }
    return $result
}

proc measure::vector {data name} {
    set name [string tolower $name]
    if {![dict exists $data $name]} {
        error "no vector $name"
    }
    return [dict get $data $name]
}

# value at time t, linear between samples
proc measure::value_at {data name t} {
    set times [vector $data time]
    set values [vector $data $name]
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "$name at $t s lies outside the run"
    }
    set index [index_before $times $t]
    set t1 [lindex $times $index]
    set v1 [lindex $values $index]
    if {$index == [llength $times] - 1} {
        return $v1
    }
    set t2 [lindex $times $index+1]
    set v2 [lindex $values $index+1]
    if {$t2 == $t1} {
        return $v2
    }
    return [expr {$v1 + ($v2 - $v1) * ($t - $t1) / ($t2 - $t1)}]
}

# last sample index at or before t (binary search)
proc measure::index_before {times t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$low < $high} {
        set middle [expr {($low + $high + 1) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high [expr {$middle - 1}]
        }
    }
    return $low
}

# Times at which a vector crosses level in direction rise or fall, within
# [from, to], interpolated between samples.
proc measure::crossings {data name level direction from to} {
    if {$direction ni {rise fall}} {
        error "direction $direction is not rise or fall"
    }
    set times [vector $data time]
    set values [vector $data $name]
    set found {}
    set start [index_before $times $from]
    set previous_t [lindex $times $start]
    set previous_v [lindex $values $start]
    foreach t [lrange $times $start+1 end] v [lrange $values $start+1 end] {
        if {$previous_t >= $to} {
            break
        }
        set up [expr {$previous_v < $level && $v >= $level}]
        set down [expr {$previous_v > $level && $v <= $level}]
        if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
            set crossing [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
            if {$crossing >= $from && $crossing <= $to} {
                lappend found $crossing
            }
        }
        set previous_t $t
        set previous_v $v
    }
    return $found
}

# the one crossing of level in direction within [from, to]
proc measure::crossing {data name level direction from to} {
    set found [crossings $data $name $level $direction $from $to]
    if {[llength $found] == 0} {
        error "$name does not [expr {$direction eq "rise" ? "rise" : "fall"}] through\
            [format %.4f $level] V"
    }
    set back [crossings $data $name $level [expr {$direction eq "rise" ? "fall" : "rise"}] \
        [lindex $found 0] $to]
    if {[llength $found] > 1 || [llength $back] > 0} {
        error "$name crosses [format %.4f $level] V more than once"
    }
    return [lindex $found 0]
}

# A level is settled when the vector moves by less than settle_share of the
# swing over the settle_ps before t.
proc measure::settled {data name t swing} {
    variable settle_share
    variable settle_ps
    set earlier [expr {$t - $settle_ps * 1e-12}]
    set now [value_at $data $name $t]
    set before [value_at $data $name $earlier]
    if {abs($now - $before) > $settle_share * abs($swing)} {
        error "$name has not settled at [format %.1f [expr {$t * 1e12}]] ps\
            (moved [format %.2f [expr {abs($now - $before) * 1e3}]] mV in $settle_ps ps)"
    }
    return $now
}

# One output edge caused by an input edge. The input crosses the middle of
# its drive levels; the output's thresholds are shares of its own swing,
# from its settled level before the input edge (at from) to its settled level
# at the end of the window (at to). Times in s, results in ps.
proc measure::edge {data input low high output direction from to} {
    set input_direction [expr {[value_at $data $input $from] < ($low + $high) / 2.0 ? "rise" : "fall"}]
    set t_input [crossing $data $input [expr {($low + $high) / 2.0}] $input_direction $from $to]

    set start [value_at $data $output $from]
    set end [value_at $data $output $to]
    set swing [expr {$end - $start}]
    if {($direction eq "rise" && $swing <= 0) || ($direction eq "fall" && $swing >= 0)} {
        error "$output moves from [format %.4f $start] V to [format %.4f $end] V, not a $direction"
    }
    settled $data $output $from $swing
    settled $data $output $to $swing

    set level_50 [expr {$start + 0.5 * $swing}]
    set level_20 [expr {$start + 0.2 * $swing}]
    set level_80 [expr {$start + 0.8 * $swing}]
    set t_50 [crossing $data $output $level_50 $direction $from $to]
    set t_20 [crossing $data $output $level_20 $direction $from $to]
    set t_80 [crossing $data $output $level_80 $direction $from $to]
    if {$t_80 <= $t_20} {
        error "$output reaches 80% of its swing before 20%"
    }
    return [dict create \
        delay [expr {($t_50 - $t_input) * 1e12}] \
        slew [expr {($t_80 - $t_20) * 1e12}] \
        swing [expr {abs($swing)}] start $start end $end]
}

# integral of a vector over [from, to], trapezoids with interpolated ends
proc measure::integral {data name from to} {
    if {$to <= $from} {
        error "empty window for the integral of $name"
    }
    set times [vector $data time]
    set values [vector $data $name]
    set sum 0.0
    set previous_t $from
    set previous_v [value_at $data $name $from]
    set first [expr {[index_before $times $from] + 1}]
    foreach t [lrange $times $first end] v [lrange $values $first end] {
        if {$t >= $to} {
            break
        }
        if {$t > $previous_t} {
            set sum [expr {$sum + 0.5 * ($v + $previous_v) * ($t - $previous_t)}]
        }
        set previous_t $t
        set previous_v $v
    }
    set v [value_at $data $name $to]
    return [expr {$sum + 0.5 * ($v + $previous_v) * ($to - $previous_t)}]
}

# Charge that a vector carries over a window beyond its settled values: the
# level at from until the switch time, the level at to after it.
proc measure::excess {data name from switch to} {
    if {$switch < $from || $switch > $to} {
        error "switch time outside the window of $name"
    }
    set before [value_at $data $name $from]
    set after [value_at $data $name $to]
    set total [integral $data $name $from $to]
    return [expr {$total - $before * ($switch - $from) - $after * ($to - $switch)}]
}

# A vector that must stand: it moves less than limit (V) either way from
# its value at from, up to to.
proc measure::stands {data name from to limit} {
    set times [vector $data time]
    set values [vector $data $name]
    set start [value_at $data $name $from]
    set end [value_at $data $name $to]
    set moved [expr {abs($end - $start)}]
    set first [expr {[index_before $times $from] + 1}]
    foreach t [lrange $times $first end] v [lrange $values $first end] {
        if {$t >= $to} {
            break
        }
        set moved [expr {max($moved, abs($v - $start))}]
    }
    if {$moved >= $limit} {
        error "$name moves by [format %.1f [expr {$moved * 1e3}]] mV where it must stand\
            (less than [format %.1f [expr {$limit * 1e3}]] mV)"
    }
    return $moved
}
