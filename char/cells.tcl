# Cells of the Liberty views and what the characteriser measures of each

namespace eval cells {
    # L0 drive levels: high at VCC, low one swing below
    variable swing 0.3

    # table grid: input transition 20% to 80% of swing (ps), load on each output (fF)
    variable slews {5 25 100}
    variable loads {5 20 60}

    # setup and hold: D slew by CK slew (ps), two points each because every
    # point costs four searches
    variable constraint_slews {5 100}

    # kind bias: supply current and pin directions, no timing
    # kind fill: no Liberty, its Verilog model copied
    # kind pair: one differential input pair, each output a copy of one input
    # kind latch: data and clock pairs, transparent while the clock's true pin is high
    # kind divider: a clock pair and two latches in a loop, the first output
    # pair taking the second pair's complement as the clock rises and the
    # second pair taking the first as it falls; no reset, so its runs start
    # from the configuration's start state
    variable cells {
        requal_bias {
            kind bias
            outputs {VBN}
        }
        requal_buf_2 {
            kind pair
            inputs {A A_N}
            functions {Y A Y_N A_N}
        }
        requal_dlat_2 {
            kind latch
            data {D D_N}
            clock {CK CK_N}
            outputs {Q Q_N}
        }
        requal_div2_2 {
            kind divider
            clock {CK CK_N}
            outputs {I I_N Q Q_N}
            clock_transition 100
        }
        requal_fill_1 {
            kind fill
        }
        requal_fill_8 {
            kind fill
        }
    }
}

# grid in increasing order, whatever order it is written in
proc cells::grid {} {
    variable slews
    variable loads
    variable constraint_slews
    return [list [lsort -real -unique $slews] [lsort -real -unique $loads] \
        [lsort -real -unique $constraint_slews]]
}

proc cells::names {} {
    variable cells
    return [dict keys $cells]
}

proc cells::get {cell key} {
    variable cells
    if {![dict exists $cells $cell]} {
        error "no cell $cell in the characteriser's list"
    }
    if {![dict exists $cells $cell $key]} {
        error "cell $cell has no $key"
    }
    return [dict get $cells $cell $key]
}

proc cells::kind {cell} {
    return [get $cell kind]
}

# {input output} pairs of the timing arcs, in the order of the functions
proc cells::arcs {cell} {
    set arcs {}
    foreach {output input} [get $cell functions] {
        lappend arcs [list $input $output]
    }
    return $arcs
}
