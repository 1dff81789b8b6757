# Tests of the measurements in benches/*.sp, run on stand-ins for the cells
package require tcltest 2
namespace import ::tcltest::*

# Cases of a deck weakness that is not fixed yet. They are skipped and listed unless
# the run is given -constraints knownMiss.
testConstraint knownMiss 0
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases benches]
set benches [file join $root benches]
set work [file join $root build tests benches]

file delete -force $work
file mkdir $work

proc kit {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    return [file join $env(PDK_ROOT) ihp-sg13g2]
}

proc read_text {path} {
    if {[catch {open $path r} stream]} {
        error "cannot read $path: $stream"
    }
    fconfigure $stream -encoding utf-8
    set text [read $stream]
    close $stream
    return $text
}

# run deck
# The title line, the kit's models, the case's parameters and the stand-in come first,
# then the bench without its title line and with vdd set as the sign-off sets it.
proc assemble {name deck stub parameters vdd} {
    global work
    set lines [split [string trimright [read_text $deck] \n] \n]
    if {[string trim [join $lines ""]] eq ""} {
        error "[file tail $deck] is empty"
    }
    if {![string match {\**} [lindex $lines 0]]} {
        error "[file tail $deck] has no title line"
    }
    set body {}
    set found 0
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\.param\s+vdd\s*=} $line]} {
            set line ".param vdd=$vdd"
            incr found
        }
        lappend body $line
    }
    if {$found != 1} {
        error "[file tail $deck] has $found .param vdd lines, need one"
    }

    set header [list "* benches test $name" \
        ".lib cornerMOSlv.lib mos_tt" ".lib cornerMOShv.lib mos_tt" \
        ".lib cornerHBT.lib hbt_typ" ".lib cornerRES.lib res_typ"]
    if {$parameters ne ""} {
        lappend header ".param $parameters"
    }
    if {$stub ne ""} {
        lappend header [string trimright [read_text $stub] \n]
    }

    set directory [file join $work $name]
    file delete -force $directory
    file mkdir $directory
    file copy [file join [kit] libs.tech ngspice .spiceinit] $directory
    return [list $directory [concat $header $body]]
}

proc write_deck {directory lines} {
    set path [file join $directory run.sp]
    set stream [open $path w]
    fconfigure $stream -encoding utf-8
    puts $stream [join $lines \n]
    close $stream
    return $path
}

# run ngspice in the deck's directory, where it reads .spiceinit
# Returns the merged output. ngspice exits with 0 after most errors in a .control
# section, so the caller must also look at the output.
proc simulate {directory} {
    global env
    set log [file join $directory run.log]
    set command [list env PDK_ROOT=$env(PDK_ROOT) PDK=ihp-sg13g2 OMP_NUM_THREADS=1 \
        timeout 60 ngspice -b -D num_threads=1 run.sp]
    set here [pwd]
    cd $directory
    set status [catch {exec {*}$command >& $log} message options]
    cd $here
    set output [read_text $log]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "cannot run ngspice in $directory: $message"
        }
        if {[lindex $code 2] == 124} {
            error "ngspice timed out in $directory"
        }
        error "ngspice exited with status [lindex $code 2] in $directory:\
            [lindex [problems $output] 0]"
    }
    return $output
}

proc problems {output} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp -nocase {error|warning|failed|not available|interrupted} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# run one bench on one stand-in
# Returns the figures of the bench's print lines as a dict, with a list of values in
# print order for a figure that the deck prints more than once. Any error or warning
# from ngspice, and any figure not a number or printed more or fewer times than the
# deck prints it, fails the run. Lines in ending run after the deck's own control
# lines, on the same results.
proc bench {name deck stub {parameters {}} {vdd 2.5} {ending {}}} {
    lassign [assemble $name $deck $stub $parameters $vdd] directory lines
    if {$ending ne ""} {
        set end [lsearch -regexp $lines {(?i)^\.endc}]
        if {$end < 0} {
            error "[file tail $deck] has no .endc line"
        }
        set lines [linsert $lines $end {*}$ending]
    }
    set expected {}
    foreach line $lines {
        if {[regexp -nocase {^\s*print\s+(.*)$} $line -> names]} {
            lappend expected {*}[string tolower $names]
        }
    }
    if {$expected eq ""} {
        error "[file tail $deck] prints no figures"
    }
    write_deck $directory $lines
    set output [simulate $directory]

    set failures [problems $output]
    if {$failures ne ""} {
        error "[file tail $deck] with [file tail $stub]: ngspice reported\
            '[lindex $failures 0]'"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> figure value] && $figure in $expected} {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "[file tail $deck]: $figure = $value is not a number"
            }
            dict lappend figures $figure $value
        }
    }
    foreach figure [lsort -unique $expected] {
        if {![dict exists $figures $figure]} {
            error "[file tail $deck] with [file tail $stub]: no value for $figure"
        }
        set printed [llength [dict get $figures $figure]]
        set wanted [llength [lsearch -all -exact $expected $figure]]
        if {$printed != $wanted} {
            error "[file tail $deck]: $figure has $printed values, the deck prints $wanted"
        }
    }
    return $figures
}

# one vector of the bench's own circuit and transient, written by our own .control
# Returns a flat list of time and value.
proc waveform {name deck stub vector {parameters {}} {vdd 2.5}} {
    lassign [assemble $name $deck $stub $parameters $vdd] directory lines
    set circuit {}
    set transient ""
    set control 0
    foreach line $lines {
        if {[regexp -nocase {^\.control} $line]} {
            set control 1
        } elseif {!$control} {
            lappend circuit $line
        } elseif {[regexp -nocase {^\s*tran\s} $line]} {
            set transient $line
        }
    }
    if {$transient eq ""} {
        error "[file tail $deck] has no tran line"
    }
    write_deck $directory [concat $circuit \
        [list .control $transient "wrdata wave.txt $vector" .endc .end]]
    set failures [problems [simulate $directory]]
    if {$failures ne ""} {
        error "waveform of $vector in [file tail $deck]: [lindex $failures 0]"
    }
    set result {}
    foreach line [split [read_text [file join $directory wave.txt]] \n] {
        if {[llength $line] == 2} {
            lappend result {*}$line
        }
    }
    return $result
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test benches-0.1 {ngspice and the kit's .spiceinit are present} -body {
    list [expr {[auto_execok ngspice] ne ""}] \
        [file isfile [file join [kit] libs.tech ngspice .spiceinit]]
} -result {1 1}

# bias.sp: largest VCE and PMOS VSD
# The largest of each set sits just past its sign-off row (1.4 V and 1.32 V) and the
# others 1 mV to 3 mV below it, so a wrong pick shows in the figure.

set bias [file join $benches bias.sp]
set stub [file join $cases stub.sp]
set common {vbn=0.49 supply=0.2m t=2.0}

foreach {case largest values} {
    1.1 a  {a=1.401 e2=1.399 c3=1.398}
    1.2 e2 {a=1.398 e2=1.401 c3=1.399}
    1.3 c3 {a=1.399 e2=1.398 c3=1.401}
} {
    test benches-$case "vce_max_v is the VCE at $largest when it is the largest" -body {
        set figures [bench vce_$largest $bias $stub "$common $values d1=1.0 pg=0.9"]
        near [dict get $figures vce_max_v] 1.401 1e-6
    } -result 1
}

foreach {case largest values} {
    1.4 d1 {d1=0.679 pg=0.681}
    1.5 pg {d1=0.681 pg=0.679}
} {
    test benches-$case "pmos_vsd_max_v is T - $largest when it is the larger" -body {
        set figures [bench vsd_$largest $bias $stub "$common a=0.9 e2=0.8 c3=0.7 $values"]
        near [dict get $figures pmos_vsd_max_v] 1.321 1e-6
    } -result 1
}

# bias.sp: maxima over the whole run

test benches-1.6 {peaks of 100 ns during the ramp set vce, pmos and vds maxima} -body {
    set figures [bench peak_early $bias [file join $cases peak_early.sp]]
    list [near [dict get $figures vce_max_v] 1.5 1e-6] \
        [near [dict get $figures pmos_vsd_max_v] 1.5 1e-6] \
        [near [dict get $figures vds_max_v] 0.9 1e-4] \
        [near [dict get $figures vbn_v] 0.49 1e-4]
} -result {1 1 1 1}

test benches-1.7 {peaks of 50 ns in the last 100 ns of the run set vce and pmos maxima} -body {
    set figures [bench peak_end $bias [file join $cases peak_end.sp]]
    list [near [dict get $figures vce_max_v] 1.2 1e-6] \
        [near [dict get $figures pmos_vsd_max_v] 1.25 1e-6]
} -result {1 1}

# When a source has a corner at 6 us, ngspice can end a run that stops at 6 us
# one rounding step short of it, and every find at=6u then fails with 'out of
# interval'. The decks therefore run a little past the time they measure at.

test benches-1.8 {a source corner at the measuring time still gives figures} -body {
    set figures [bench end_corner $bias [file join $cases end_corner.sp]]
    list [near [dict get $figures vce_max_v] 0.9 1e-6] [near [dict get $figures vbn_v] 0.49 1e-4]
} -result {1 1}

# bias.sp: currents and VBN
# The stand-in draws exactly 0.2 mA from VCC. The unit current is compared with an
# operating point of the same mirror at the same VBN, so sign and unit both show.

proc currents {} {
    global bias stub common
    if {![info exists ::bias_currents]} {
        set ::bias_currents [bench currents $bias $stub "$common a=0.9 e2=0.8 c3=0.7 d1=1.0 pg=0.9"]
    }
    return $::bias_currents
}

test benches-1.9 {supply_ma is the stand-in's 0.2 mA} -body {
    near [dict get [currents] supply_ma] 0.2 0.002
} -result 1

test benches-1.10 {unit_ua is the unit mirror current in uA at the stand-in's VBN} -body {
    set reference [bench unit_op [file join $cases unit_op.sp] "" vbn=0.49]
    set unit [dict get [currents] unit_ua]
    set expected [dict get $reference unit_op_ua]
    list [expr {$expected > 400 && $expected < 600}] \
        [near $unit $expected [expr {0.005 * $expected}]]
} -result {1 1}

test benches-1.11 {vbn_v is the stand-in's final VBN} -body {
    near [dict get [currents] vbn_v] 0.49 1e-4
} -result 1

# bias_startup.sp: settling
# ringing.sp enters the 1% band for the last time at 2.3333 us. A late step out of
# 1.05% leaves at 15.0952 us and comes back at 15.2048 us; one of 0.95% stays inside.

set startup [file join $benches bias_startup.sp]
set ringing [file join $cases ringing.sp]

foreach {case bump expected about} {
    2.1 0       2.3333  {last entry into the band after ringing}
    2.2 0.0105  15.2048 {return after a step just out of the band at 15 us}
    2.3 0.0095  2.3333  {a step just inside the band at 15 us does not count}
} {
    test benches-$case "settle_us is the $about" -body {
        set figures [bench ringing_$bump $startup $ringing "vbn=0.49 bump=$bump"]
        set settle [dict get $figures settle_us]
        list [near $settle $expected 0.01] $settle
    } -match glob -result {1 *}
}

# bias_startup.sp: a bias that never starts
# settle_us means nothing here because the band is 1% of a VBN near zero. The
# bias_startup_current row catches it on unit_end_ua, and tail_vds_max_v is high too.

test benches-2.4 {VBN at 0 V gives unit_end_ua far below 400} -body {
    set figures [bench dead $startup $stub \
        "vbn=0 supply=0.2m a=0 e2=0 c3=0 t=0 d1=0 pg=0"]
    list [expr {abs([dict get $figures unit_end_ua]) < 1}] \
        [expr {[dict get $figures tail_vds_max_v] > 1.32}]
} -result {1 1}

test benches-2.5 {VBN tied to VEE gives no settling time and fails the run} -body {
    bench zero $startup [file join $cases zero.sp]
} -returnCodes error -match glob -result {*measure*settle_s*}

# bias_startup.sp: tail drain
# With VBN held at 0 V until 3 us the tail is off through the ramp, so its drain peaks
# well above where it settles. The figure must be the peak of v(td) over the run.

test benches-2.6 {tail_vds_max_v is the peak of the tail drain voltage} -body {
    set late [file join $cases late_start.sp]
    set figures [bench late_start $startup $late]
    set wave [waveform late_start_wave $startup $late v(td)]
    set peak -1e9
    foreach {time value} $wave {
        set peak [expr {max($peak, $value)}]
    }
    set tail [dict get $figures tail_vds_max_v]
    list [near $tail $peak 1e-3] [expr {$tail < 2.5}] \
        [expr {$tail > [lindex $wave end] + 0.3}]
} -result {1 1 1}

# bias_shared.sp: per-unit current
# Both stand-ins drive VBN to 0.49 V, as in test 1.10, and the second one draws 0.2 mA
# from its own supply.

test benches-3.1 {unit_ua is the per-unit current, equal to bias.sp at the same VBN} -body {
    set figures [bench shared [file join $benches bias_shared.sp] $stub \
        "$common a=0.9 e2=0.8 c3=0.7 d1=1.0 pg=0.9"]
    set single [dict get [currents] unit_ua]
    list [near [dict get $figures unit_ua] $single [expr {0.005 * $single}]] \
        [near [dict get $figures late_supply_ma] 0.2 0.002]
} -result {1 1}

# missing and garbled input

test benches-4.1 {stand-in without node T fails with no figure} -body {
    set status [catch {bench no_t $bias [file join $cases no_t.sp]} message]
    set log [read_text [file join $work no_t run.log]]
    list $status [string match {*x1.t*} $message] \
        [regexp -line {^(unit_ua|supply_ma|vds_max_v|vce_max_v|pmos_vsd_max_v|vbn_v) = } $log]
} -result {1 1 0}

test benches-4.2 {stand-in with a PWL value that is not a number fails} -body {
    bench garbled $bias [file join $cases garbled.sp]
} -returnCodes error -match glob -result {ngspice exited with status 1 *}

test benches-4.3 {empty deck fails} -body {
    bench empty [file join $cases empty.sp] $stub
} -returnCodes error -result {empty.sp is empty}

test benches-4.4 {missing stand-in fails} -body {
    bench nostub $bias [file join $cases nosuch.sp]
} -returnCodes error -match glob -result {cannot read *nosuch.sp: *}

# buffer.sp: settled swing
# Every case joins the bias stand-in of the bias.sp cases and one requal_buf_2 stand-in,
# which serves the driver, the cell under test and the load alike. buffer_stub.sp has
# Y follow A and Y_N follow A_N, each high level {top_*} under VCC and {swing_*} lower
# when low.

set buffer [file join $benches buffer.sp]
set settled "$common a=0.9 e2=0.8 c3=0.7 d1=1.0 pg=0.9"
set levels {top_y 0.05 top_yn 0.05 swing_y 0.3 swing_yn 0.3 e 1.0 td 0.9 cell_supply 2m}

proc joined {name parts} {
    global work
    set directory [file join $work stand-ins]
    file mkdir $directory
    set path [file join $directory $name.sp]
    set stream [open $path w]
    fconfigure $stream -encoding utf-8
    foreach part $parts {
        puts $stream [string trimright [read_text $part] \n]
    }
    close $stream
    return $path
}

proc stand_ins {name cell} {
    global stub
    joined $name [list $stub $cell]
}

proc buffer_bench {name cell {parameters {}}} {
    global buffer settled
    bench $name $buffer [stand_ins $name $cell] "$settled $parameters"
}

proc follower {name {changes {}}} {
    global cases levels
    set parameters {}
    dict for {key value} [dict merge $levels $changes] {
        lappend parameters $key=$value
    }
    buffer_bench $name [file join $cases buffer_stub.sp] [join $parameters]
}

proc timed {name settle shift glitch} {
    global cases
    buffer_bench $name [file join $cases buffer_timed.sp] \
        "settle=$settle shift=$shift glitch=$glitch"
}

proc swings {figures} {
    set result {}
    foreach value [dict get $figures swing_mv] {
        lappend result [format %.2f $value]
    }
    return $result
}

test benches-5.1 {swing_mv is printed for Y and then for Y_N, at the stand-in's swing} -body {
    swings [follower swing_300]
} -result {300.00 300.00}

test benches-5.2 {unequal swings print in order, Y_N at 249 mV under the buffer_swing min} -body {
    swings [follower swing_y_wide {swing_y 0.31 swing_yn 0.249}]
} -result {310.00 249.00}

test benches-5.3 {unequal swings print in order, Y at 249 mV under the buffer_swing min} -body {
    swings [follower swing_yn_wide {swing_y 0.249 swing_yn 0.31}]
} -result {249.00 310.00}

test benches-5.4 {outputs swapped give negative swings, which fail the buffer_swing min} -body {
    swings [timed swapped 30p 1n 0]
} -result {-300.00 -300.00}

# buffer.sp: balance of the two outputs
# 6 mV is the buffer_balance max; 6.1 mV just past it, in both orders

foreach {case y yn} {5.21 0.3061 0.3 5.22 0.3 0.3061 5.23 0.3059 0.3} {
    test benches-$case "balance_mv is |swing Y - swing Y_N| with Y at $y V and Y_N at $yn V" -body {
        set figures [follower balance_$case [list swing_y $y swing_yn $yn]]
        format %.2f [dict get $figures balance_mv]
    } -result [format %.2f [expr {abs($y - $yn) * 1000}]]
}

# buffer.sp: times of the samples
# The levels are read 0.95 ns after the start of each edge of the bench's input. An output that moves linearly
# over 0.97 ns is then 0.95 / 0.97 of the way, so its swing reads 0.3 V times
# (2 * 0.95 / 0.97 - 1), or 287.63 mV.

test benches-5.5 {an output that settles 0.9 ns after each edge reads settled} -body {
    swings [timed settle_late 0.9n 0 0]
} -result {300.00 300.00}

test benches-5.6 {an output still moving 0.95 ns after each edge reads short} -body {
    swings [timed settle_after 0.97n 0 0]
} -result {287.63 287.63}

test benches-5.7 {a 0.5 V glitch 0.4 ns into every half period leaves the swing} -body {
    swings [timed glitch 30p 0 0.5]
} -result {300.00 300.00}

# buffer.sp: device voltages
# VCC is 2.5 V and E 1.05 V, so a high level 49 mV under VCC gives a VCE of 1.401 V,
# just past the buffer_vce max, and one 51 mV under gives 1.399 V. TD is 1.321 V, just
# past the buffer_vds max.

foreach {case larger changes} {
    5.8 Q1 {top_y 0.051 top_yn 0.049 e 1.05 td 1.321}
    5.9 Q2 {top_y 0.049 top_yn 0.051 e 1.05 td 1.321}
} {
    test benches-$case "vce_max_v is the VCE of $larger when it is the larger" -body {
        set figures [follower vce_$larger $changes]
        list [near [dict get $figures vce_max_v] 1.401 1e-6] \
            [near [dict get $figures vds_max_v] 1.321 1e-6]
    } -result {1 1}
}

test benches-5.10 {peaks of 100 ns during the ramp set vce_max_v and vds_max_v} -body {
    set figures [buffer_bench peak_ramp [file join $cases buffer_peak.sp]]
    list [near [dict get $figures vce_max_v] 1.5 1e-6] \
        [near [dict get $figures vds_max_v] 1.4 1e-6] [swings $figures]
} -result {1 1 {300.00 300.00}}

# buffer.sp: supply current
# Every requal_buf_2 stand-in draws 1 mA from VCC while its input is low and 3 mA while
# it is high, and the bias stand-in 0.2 mA. Counting the driver and the load as well
# would give 6.2 mA, and an average over a part period would be off the 2 mA.

test benches-5.11 {supply_ma is the cell under test's own 2 mA, averaged over whole periods} -body {
    set supply [dict get [follower supply] supply_ma]
    list [near $supply 2.0 0.02] $supply
} -match glob -result {1 *}

# buffer.sp: missing and garbled input
# ngspice still prints both swing lines, which come before the failed measure, but
# any ngspice error voids the run.

test benches-5.12 {stand-in without node TD fails, with no device or supply figure} -body {
    set status [catch {buffer_bench no_td [file join $cases buffer_no_td.sp]} message]
    set log [read_text [file join $work no_td run.log]]
    list $status [string match {*x1.td*} $message] \
        [regexp -line {^(vce_max_v|vds_max_v|supply_ma) = } $log]
} -result {1 1 0}

test benches-5.13 {stand-in with a PWL value that is not a number fails} -body {
    buffer_bench buffer_garbled [file join $cases buffer_garbled.sp]
} -returnCodes error -match glob -result {ngspice exited with status 1 *}

test benches-5.14 {bias stand-in alone, with no requal_buf_2, fails} -body {
    bench buffer_alone $buffer $stub $settled
} -returnCodes error -match glob -result {ngspice exited with status 1 *unknown subckt*}

test benches-5.15 {missing requal_buf_2 stand-in fails} -body {
    buffer_bench buffer_nosuch [file join $cases nosuch.sp]
} -returnCodes error -match glob -result {cannot read *nosuch.sp: *}

# buffer_rate.sp: bisection
# The stand-in's outputs swing IR tanh(T / 4RC) peak to peak for a square wave of
# current, so 150 mV of 300 mV needs T = 4 RC atanh(0.5) and the highest rate is
# 1 / (2.197 RC): 60.7 GHz for 150 ohm and 50 fF, where the bench finds 59.7 GHz
# because the cell's input crosses in a finite time. With 10 fF every rate up to
# 100 GHz passes, and with 300 fF (10.1 GHz) none does.

set rate [file join $benches buffer_rate.sp]
set rate_stub [file join $cases rate_stub.sp]

foreach {case load expected tolerance} {
    7.1 50f  60.7 1.5
    7.2 10f  100  0
    7.3 300f 0    0
} {
    test benches-$case "fmax_ghz with $load on each output" -body {
        set figures [bench rate_$load $rate $rate_stub load=$load]
        set fmax [dict get $figures fmax_ghz]
        list [near $fmax $expected $tolerance] $fmax
    } -match glob -result {1 *}
}

# bias_drift.sp: drift over temperature
# The stand-in draws a set current from the unit drain at each temperature. It holds VBN
# 0.4 V below VEE, because at 0 V the mirror still leaks 0.4 uA at 125 C. The drift is
# taken over the 27 C current: 507.55, 500 and 492.5 uA give -3.01%, where over the
# -40 C current it would read -2.97% and over the 125 C current -3.06%. The two cases
# lie just outside the band from -3% to 3%.

set drift [file join $benches bias_drift.sp]
set drift_stub [file join $cases drift_stub.sp]

foreach {case cold room hot expected about} {
    6.1 507.55 500 492.5  -3.01 {a current that falls with temperature gives a negative drift}
    6.2 492.5  500 507.55 3.01  {a current that rises with temperature gives a positive drift}
} {
    test benches-$case "drift_pct: $about" -body {
        set figures [bench drift_$case $drift $drift_stub "vbn=-0.4 cold=$cold room=$room hot=$hot"]
        list [near [dict get $figures drift_pct] $expected 1e-3] \
            [near [dict get $figures cold_ua] $cold 1e-3] \
            [near [dict get $figures room_ua] $room 1e-3] \
            [near [dict get $figures hot_ua] $hot 1e-3]
    } -result {1 1 1 1}
}

# bias_drift.sp: temperature steps
# With the stand-in's VBN at 0.49 V the unit mirror carries the current, and the kit's
# MOS model must follow each option temp of the run. A separate operating point of
# unit_op.sp at each temperature gives the reference. At a fixed VBN the current rises
# by about 18% from -40 C to 125 C, so a run that stays at one temperature shows.

proc temperature_stand_in {temperature} {
    global work
    set directory [file join $work stand-ins]
    file mkdir $directory
    set path [file join $directory temp_$temperature.sp]
    set stream [open $path w]
    puts $stream ".temp $temperature"
    close $stream
    return $path
}

test benches-6.3 {each temperature of the run gives the current of a separate operating point} -body {
    set figures [bench drift_mirror $drift $drift_stub "vbn=0.49 cold=0 room=0 hot=0"]
    set result {}
    set single {}
    foreach {figure temperature} {cold_ua -40 room_ua 27 hot_ua 125} {
        set reference [bench unit_op_$temperature [file join $cases unit_op.sp] \
            [temperature_stand_in $temperature] vbn=0.49]
        set current [dict get $reference unit_op_ua]
        dict set single $temperature $current
        lappend result [near [dict get $figures $figure] $current [expr {1e-5 * $current}]]
    }
    set expected [expr {([dict get $single 125] - [dict get $single -40])
        / [dict get $single 27] * 100}]
    lappend result [near [dict get $figures drift_pct] $expected 5e-3] \
        [expr {abs($expected) > 1}]
} -result {1 1 1 1 1}

# bias_drift.sp: missing and garbled input

test benches-6.4 {an operating point that fails at 125 C leaves no hot or drift figure} -body {
    set status [catch {bench drift_hot_fails $drift [file join $cases drift_hot_fails.sp]} message]
    set log [read_text [file join $work drift_hot_fails run.log]]
    list $status [regexp -line {^(hot_ua|drift_pct) = } $log]
} -result {1 0}

test benches-6.5 {stand-in with a current that is not a number fails} -body {
    bench drift_garbled $drift [file join $cases drift_garbled.sp]
} -returnCodes error -match glob -result {ngspice exited with status 1 *}


# vbn_ripple.sp: VBN and replica current ripple
# Every case joins a requal_bias stand-in with ripple_buffer.sp, which puts nothing on
# VBN, so VBN is the stand-in's own. The expected current ripple comes from operating
# points of the unit mirror (unit_op.sp) at the extremes of the stand-in's VBN. At
# 0.49 V a sine of 1.824 mV amplitude gives 3.009%, just past a limit of 3%,
# and one of 1.812 mV gives 2.990%.

set ripple [file join $benches vbn_ripple.sp]
set ripple_buffer [file join $cases ripple_buffer.sp]

proc ripple_bench {name bias parameters} {
    global cases ripple ripple_buffer
    set path [joined $name [list [file join $cases $bias] $ripple_buffer]]
    bench $name $ripple $path $parameters
}

proc unit_current {name vbn} {
    global cases
    dict get [bench $name [file join $cases unit_op.sp] "" vbn=$vbn] unit_op_ua
}

foreach {case amplitude past} {
    8.1 0.001824 1
    8.2 0.001812 0
} {
    test benches-$case "a sine on VBN of $amplitude V about 0.49 V gives its own figures" -body {
        set figures [ripple_bench sine_$case ripple_sine.sp "vbn=0.49 amp=$amplitude"]
        set high [unit_current sine_high_$case [expr {0.49 + $amplitude}]]
        set low [unit_current sine_low_$case [expr {0.49 - $amplitude}]]
        set expected [expr {200 * ($high - $low) / ($high + $low)}]
        set percent [dict get $figures tail_ripple_pct]
        list [near [dict get $figures vbn_ripple_mv] [expr {2000 * $amplitude}] 0.005] \
            [near $percent $expected 0.003] [expr {$percent > 3}]
    } -result [list 1 1 $past]
}

# The largest rise and the deepest dip inside the window set both figures, whichever
# comes first. The excursions before the window (20 mV and 15 mV) must not count.

foreach {case order excursions} {
    8.3 {smaller first} {e1=0.001 e2=-0.002 e3=-0.003 e4=0.004 e5=-0.005}
    8.4 {larger first}  {e1=-0.005 e2=0.004 e3=-0.003 e4=-0.002 e5=0.001}
} {
    test benches-$case "peak to peak of excursions +4 mV and -5 mV, $order" -body {
        set figures [ripple_bench excursions_$case ripple_excursions.sp "vbn=0.49 $excursions"]
        set high [unit_current excursion_high_$case 0.494]
        set low [unit_current excursion_low_$case 0.485]
        set middle [unit_current excursion_middle_$case 0.49]
        set expected [expr {100 * ($high - $low) / $middle}]
        set percent [dict get $figures tail_ripple_pct]
        list [near [dict get $figures vbn_ripple_mv] 9.0 0.005] \
            [near $percent $expected [expr {0.01 * $expected}]]
    } -result {1 1}
}

# vbn_ripple.sp: missing and garbled input

test benches-8.5 {bias stand-in without the nodes of the nodesets fails} -body {
    ripple_bench ripple_no_nodes ripple_no_nodes.sp {}
} -returnCodes error -match glob -result {*xbias.pg*}

test benches-8.6 {bias stand-in with a pulse value that is not a number fails} -body {
    ripple_bench ripple_garbled ripple_garbled.sp {}
} -returnCodes error -match glob -result {ngspice exited with status 1 *}

test benches-8.7 {bias stand-in alone, with no requal_buf_2, fails} -body {
    bench ripple_alone $ripple [file join $cases ripple_sine.sp] "vbn=0.49 amp=0.001"
} -returnCodes error -match glob -result {ngspice exited with status 1 *unknown subckt*}

test benches-8.8 {missing bias stand-in fails} -body {
    ripple_bench ripple_nosuch nosuch.sp {}
} -returnCodes error -match glob -result {cannot read *nosuch.sp: *}

# latch.sp: swing, device voltages, supply and clock to Q
# The cases join the bias stand-in, the requal_buf_2 stand-in of the buffer cases
# (driver and load) and latch_stub.sp. With VCC at 2.5 V the stand-in's VCEs are
# Q or Q_N high less ED or EH, ED or EH less T, and VCC less CKL or CKL_N; each
# case puts one of them just past the latch_vce max of 1.4 V. The bench's steps
# grow to 1 ns between events, and its figures land within 1.5 mV of the
# stand-in's.

set latch [file join $benches latch.sp]
set latch_levels {top_q 0.05 top_qn 0.05 swing_q 0.3 swing_qn 0.3 ed 1.6 eh 1.6 tail 0.7
    tail_drain 0.55 ckl 1.6 ckl_n 1.3 fd1 0.6 fd2 0.6 latch_supply 3m}

proc latch_bench {name {changes {}} {cell latch_stub.sp}} {
    global cases latch settled levels latch_levels stub
    set parameters {}
    dict for {key value} [dict merge $levels $latch_levels $changes] {
        lappend parameters $key=$value
    }
    set path [joined $name [list $stub [file join $cases buffer_stub.sp] [file join $cases $cell]]]
    bench $name $latch $path "$settled [join $parameters]"
}

test benches-9.1 {swing_mv is printed for Q and then for Q_N, unequal in both orders} -body {
    set result {}
    foreach {q q_n} {0.31 0.249 0.249 0.31} {
        lassign [dict get [latch_bench latch_${q}_$q_n [list swing_q $q swing_qn $q_n]] swing_mv] first second
        lappend result [near $first [expr {$q * 1000}] 1.5] [near $second [expr {$q_n * 1000}] 1.5]
    }
    set result
} -result {1 1 1 1}

foreach {case changes about} {
    9.2 {ckl_n 1.099} {VCC less CKL_N, a clock follower}
    9.3 {ed 1.049} {Q high less ED, a data transistor}
    9.4 {eh 2.15 tail 0.749} {EH less T, a clock transistor}
} {
    test benches-$case "vce_max_v is the largest VCE, here $about" -body {
        near [dict get [latch_bench vce_$case $changes] vce_max_v] 1.4018 1.2e-3
    } -result 1
}

foreach {case changes about} {
    9.5 {fd1 1.321} {FD1, a follower sink}
    9.6 {fd2 1.321} {FD2, the other follower sink}
    9.7 {tail_drain 1.321} {TD, the tail}
} {
    test benches-$case "vds_max_v is the largest VDS, here $about" -body {
        near [dict get [latch_bench vds_$case $changes] vds_max_v] 1.3218 1.2e-3
    } -result 1
}

test benches-9.8 {supply_ma is the stand-in's 3 mA and balance_mv the swing difference} -body {
    set figures [latch_bench latch_supply {swing_q 0.3061}]
    list [near [dict get $figures supply_ma] 3.0 0.01] [near [dict get $figures balance_mv] 6.1 0.05]
} -result {1 1}

# the stand-in's state moves through 1 ps, so Q crosses its middle about
# ln(2) ps after CK has crossed its own
test benches-9.9 {clk_q_ps is from the rising edge of CK to the rising edge of Q} -body {
    set delay [dict get [latch_bench latch_clk_q] clk_q_ps]
    list [expr {$delay > 0 && $delay < 3}] [format %.1f $delay]
} -match glob -result {1 *}

test benches-9.10 {a latch stand-in without an inner node fails} -body {
    latch_bench latch_no_fd2 {} latch_no_fd2.sp
} -returnCodes error -match glob -result {*}

# latch_rate.sp: bisection
# latch_rc.sp holds a square wave of half the clock rate on 150 ohm and 100 fF,
# so 150 mV of 300 mV needs a half period of 2 RC atanh(0.5), a clock of
# 1 / (1.099 RC) = 60.7 GHz.

set latch_rate [file join $benches latch_rate.sp]

test benches-9.11 {rate_ghz against 1 / (1.099 RC)} -body {
    set path [joined latch_rc [list [file join $cases rate_stub.sp] [file join $cases latch_rc.sp]]]
    set rate [dict get [bench latch_rc $latch_rate $path load=5f] rate_ghz]
    list [near $rate 60.7 2.0] $rate
} -match glob -result {1 *}

# div2.sp: swing
# The cases join the bias stand-in, the requal_buf_2 stand-in of the buffer cases
# (driver and loads) and div2_stub.sp, which divides by 2 from the power-up state
# {start}. Each output is {top_*} under VCC when high and {swing_*} lower when low.

set div2 [file join $benches div2.sp]
set divider_nodes {cka cka_n el ckl ckl_n ed1 eh1 t1 ed2 eh2 t2 fd1 fd2 td1 td2 tdl}
set divider_levels {top_i 0.05 top_in 0.05 top_q 0.05 top_qn 0.05
    swing_i 0.3 swing_in 0.3 swing_q 0.3 swing_qn 0.3
    start 0 every_edge 0 stuck 0 glitch 0 divider_supply 5m supply_step 0
    cka 2.3 cka_n 2.3 el 1.5 ckl 1.6 ckl_n 1.6 ed1 1.6 eh1 1.6 t1 0.8
    ed2 1.6 eh2 1.6 t2 0.8 fd1 0.6 fd2 0.6 td1 0.55 td2 0.55 tdl 0.6}
foreach node $divider_nodes {
    dict set divider_levels ${node}_peak 0
}

# The stand-in's state is let go before each bench's clock starts (div2.sp
# at 1.1 us, div2_edges.sp at 1.5 us), and its inner-node peaks sit in each
# bench's 50 GHz burst or counting window.
set divider_timing {
    div2.sp {release 1.05u release_end 1.06u peak_at 1.1042u}
    div2_edges.sp {release 1.4u release_end 1.41u peak_at 1.5042u}
}

proc divider_bench {name deck {changes {}} {cell div2_stub.sp} {ending {}}} {
    global cases stub settled levels divider_levels
    global divider_timing
    set parameters {}
    set timing [dict get $divider_timing [file tail $deck]]
    dict for {key value} [dict merge $levels $divider_levels $timing $changes] {
        lappend parameters $key=$value
    }
    set path [joined $name [list $stub [file join $cases buffer_stub.sp] [file join $cases $cell]]]
    bench $name $deck $path "$settled [join $parameters]" 2.5 $ending
}

test benches-10.1 {swing_mv is printed for I, I_N, Q and Q_N in turn, at the stand-in's swings} -body {
    swings [divider_bench div2_rising $div2 {swing_i 0.29 swing_in 0.3 swing_q 0.31 swing_qn 0.32}]
} -result {290.00 300.00 310.00 320.00}

test benches-10.2 {unequal swings print in order, falling from I to Q_N} -body {
    swings [divider_bench div2_falling $div2 {swing_i 0.32 swing_in 0.31 swing_q 0.3 swing_qn 0.29}]
} -result {320.00 310.00 300.00 290.00}

test benches-10.3 {I_N at 249 mV, under the div2_swing min, prints as such} -body {
    swings [divider_bench div2_narrow $div2 {swing_in 0.249}]
} -result {300.00 249.00 300.00 300.00}

test benches-10.4 {Q at 401 mV, over the div2_swing max, prints as such} -body {
    swings [divider_bench div2_wide $div2 {swing_q 0.401}]
} -result {300.00 300.00 401.00 300.00}

# I is low at the first sample when the divider starts with I low, and high when it
# starts high. The sample is read from the bench's own measure line.
test benches-10.5 {either power-up state gives positive swings} -body {
    set result {}
    foreach start {0 1} {
        set figures [divider_bench div2_start_$start $div2 [list start $start]]
        set log [read_text [file join $work div2_start_$start run.log]]
        if {![regexp -line {^i_1\s+=\s+(\S+)} $log -> first]} {
            error "no i_1 line in the log of start $start"
        }
        lappend result $start [swings $figures] [expr {$first > 2.3 ? "high" : "low"}]
    }
    set result
} -result {0 {300.00 300.00 300.00 300.00} low 1 {300.00 300.00 300.00 300.00} high}

# div2.sp: balance of the outputs
# One pair differs by 6.1 mV and the other by 3 mV, so a bench that took the sum or
# the smaller difference would show.

foreach {case i i_n q q_n} {
    10.6 0.3061 0.3    0.303  0.3
    10.7 0.3    0.3061 0.3    0.303
    10.8 0.303  0.3    0.3061 0.3
    10.9 0.3    0.303  0.3    0.3061
} {
    test benches-$case "balance_mv is the larger pair difference, swings $i $i_n $q $q_n V" -body {
        set figures [divider_bench div2_balance_$case $div2 \
            [list swing_i $i swing_in $i_n swing_q $q swing_qn $q_n]]
        format %.2f [dict get $figures balance_mv]
    } -result 6.10
}

# div2.sp: device voltages
# With VCC at 2.5 V the stand-in's VCEs are an output high level less ED or EH,
# ED or EH less T, CKA or CKA_N less EL, and VCC less CKL or CKL_N. By default the
# largest VCE is 0.9 V and the largest drain 0.6 V. Each case puts one device's VCE
# at 1.401 V, just past the div2_vce max, and the other device on its emitter at
# least 20 mV lower. The stand-in's outputs overshoot their high level by up to
# 2.5 mV in the steps just after they switch, where ngspice stops its iterations
# within its relative tolerance, so a VCE from an output may read up to 4 mV high.

proc settled_vce {value} {
    expr {$value >= 1.401 - 1e-6 && $value <= 1.405}
}

foreach {case device changes} {
    10.10 QL1  {cka_n 2.45 el 1.049}
    10.11 QL2  {cka 2.45 el 1.049}
    10.12 QF1  {ckl 1.099}
    10.13 QF2  {ckl_n 1.099}
    10.14 QD1A {ed1 1.05 top_in 0.049 top_i 0.07}
    10.15 QD2A {ed1 1.05 top_i 0.049 top_in 0.07}
    10.16 QH1A {eh1 1.05 top_in 0.049 top_i 0.07}
    10.17 QH2A {eh1 1.05 top_i 0.049 top_in 0.07}
    10.18 QC1A {ed1 2.201}
    10.19 QC2A {eh1 2.201}
    10.20 QD1B {ed2 1.05 top_qn 0.049 top_q 0.07}
    10.21 QD2B {ed2 1.05 top_q 0.049 top_qn 0.07}
    10.22 QH1B {eh2 1.05 top_qn 0.049 top_q 0.07}
    10.23 QH2B {eh2 1.05 top_q 0.049 top_qn 0.07}
    10.24 QC1B {ed2 2.201}
    10.25 QC2B {eh2 2.201}
} {
    test benches-$case "vce_max_v is the VCE of $device when it is the largest" -body {
        set figures [divider_bench div2_vce_$device $div2 $changes]
        set vce [dict get $figures vce_max_v]
        list [settled_vce $vce] [near [dict get $figures vds_max_v] 0.6 1e-6] $vce
    } -match glob -result {1 1 *}
}

foreach {case drain} {10.26 fd1 10.27 fd2 10.28 td1 10.29 td2 10.30 tdl} {
    test benches-$case "vds_max_v is the drain $drain when it is the largest" -body {
        set figures [divider_bench div2_vds_$drain $div2 [list $drain 1.321]]
        list [near [dict get $figures vds_max_v] 1.321 1e-6] [near [dict get $figures vce_max_v] 0.9 1e-6]
    } -result {1 1}
}

# A peak of 10 ps at 0.5 us, where every inner node is at half its final value,
# takes ED2 less T2 to 0.4 V + 1.1 V and TD1 to 0.275 V + 1.125 V. In the 50 GHz
# burst the peaks take CKA_N less EL to 2.3 V - 0.85 V and TDL to 0.6 V + 0.75 V.

foreach {case about changes vce vds} {
    10.31 {during the ramp} {peak_at 0.5u ed2_peak 1.1 td1_peak 1.125} 1.5 1.4
    10.32 {during the 50 GHz burst} {peak_at 1.1042u el_peak -0.65 tdl_peak 0.75} 1.45 1.35
} {
    test benches-$case "peaks of 10 ps $about set vce_max_v and vds_max_v" -body {
        set figures [divider_bench div2_peak_$case $div2 $changes]
        list [near [dict get $figures vce_max_v] $vce 1e-4] [near [dict get $figures vds_max_v] $vds 1e-4]
    } -result {1 1}
}

# div2.sp: supply current
# The bias stand-in draws 0.2 mA, and each requal_buf_2 stand-in 1 mA or 3 mA with
# its input, so counting the driver and the loads would add about 6 mA.

test benches-10.33 {supply_ma is the divider's own 5 mA} -body {
    set supply [dict get [divider_bench div2_supply $div2] supply_ma]
    list [near $supply 5.0 0.05] $supply
} -match glob -result {1 *}

# The stand-in draws 2.5 mA while CK is low and 7.5 mA while it is high, so only an
# average over whole clock periods reads 5 mA.
test benches-10.34 {supply_ma of a current that follows the clock is averaged over whole periods} -body {
    set supply [dict get [divider_bench div2_supply_step $div2 {supply_step 1}] supply_ma]
    list [near $supply 5.0 0.05] $supply
} -match glob -result {1 *}

# div2.sp: missing and garbled input

test benches-10.35 {stand-in without node TDL fails, with no device or supply figure} -body {
    set status [catch {divider_bench div2_no_tdl $div2 {} div2_no_tdl.sp} message]
    set log [read_text [file join $work div2_no_tdl run.log]]
    list $status [string match {*x1.tdl*} $message] \
        [regexp -line {^(vce_max_v|vds_max_v|supply_ma|balance_mv) = } $log]
} -result {1 1 0}

test benches-10.36 {stand-in with a PWL value that is not a number fails} -body {
    divider_bench div2_garbled $div2 {} div2_garbled.sp
} -returnCodes error -match glob -result {ngspice exited with status 1 *}

test benches-10.37 {missing requal_div2_2 stand-in fails} -body {
    divider_bench div2_nosuch $div2 {} nosuch.sp
} -returnCodes error -match glob -result {cannot read *nosuch.sp: *}

# div2_edges.sp: output over input frequency
# The bench's clock is ideal, so the requal_buf_2 stand-in serves the loads alone.
# The div2_slow_edges row takes the ratio from 0.499 to 0.501. The glitch of the
# stand-in inverts I for 30 ps once in the window and adds one rising crossing.

set div2_edges [file join $benches div2_edges.sp]

proc edges {figures} {
    list [dict get $figures outputs] [dict get $figures inputs] [dict get $figures ratio]
}

proc slow_edges_row {ratio} {
    expr {$ratio >= 0.499 && $ratio <= 0.501}
}

foreach {case about changes counts inside} {
    11.1 {a divider}                            {}             {4 8 0.5}   1
    11.2 {a stand-in that toggles on both edges} {every_edge 1} {8 8 1}     0
    11.3 {a stuck stand-in}                     {stuck 1}      {0 8 0}     0
    11.4 {a divider with one glitch}            {glitch 1}     {5 8 0.625} 0
} {
    test benches-$case "ratio of $about" -body {
        set figures [divider_bench edges_$case $div2_edges $changes]
        set counts {}
        foreach value [edges $figures] {
            lappend counts [format %g $value]
        }
        list $counts [slow_edges_row [dict get $figures ratio]]
    } -result [list $counts $inside]
}

test benches-11.5 {missing requal_div2_2 stand-in fails} -body {
    divider_bench edges_nosuch $div2_edges {} nosuch.sp
} -returnCodes error -match glob -result {cannot read *nosuch.sp: *}

# div2_edges.sp: a second count
# The same run writes I - I_N and CK - CK_N, whose rising crossings inside the
# bench's window give the input and output periods. Their quotient must match the
# ratio to 1%, which a count off by a factor of 2 would miss by far.

proc crossings {path from to} {
    set times {}
    set previous {}
    foreach line [split [read_text $path] \n] {
        if {[llength $line] != 2} {
            continue
        }
        lassign $line time value
        if {$previous ne ""} {
            lassign $previous before level
            if {$time > $from && $time <= $to && $level <= 0 && $value > 0} {
                lappend times [expr {$before + ($time - $before) * -$level / ($value - $level)}]
            }
        }
        set previous $line
    }
    return $times
}

proc period {times} {
    if {[llength $times] < 2} {
        error "[llength $times] crossings give no period"
    }
    expr {([lindex $times end] - [lindex $times 0]) / ([llength $times] - 1)}
}

test benches-11.6 {ratio equals the input period over the output period of the same run} -body {
    set result {}
    foreach every_edge {0 1} {
        set name edges_periods_$every_edge
        set figures [divider_bench $name $div2_edges [list every_edge $every_edge] div2_stub.sp \
            {{wrdata output.txt v(i)-v(i_n)} {wrdata input.txt v(ck)-v(ck_n)}}]
        set directory [file join $work $name]
        set output [crossings [file join $directory output.txt] 1.5015e-6 1.5095e-6]
        set input [crossings [file join $directory input.txt] 1.5015e-6 1.5095e-6]
        set quotient [expr {[period $input] / [period $output]}]
        set ratio [dict get $figures ratio]
        lappend result [near $quotient $ratio [expr {0.01 * $ratio}]] [format %.2f $quotient]
    }
    set result
} -result {1 0.50 1 1.00}

cleanupTests
