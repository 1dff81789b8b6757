# tech/template.tcl: its own checks stop a layout script with a clear message.
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests template]
file delete -force $work
file mkdir $work
set magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

# run a few template calls in Magic; returns {status output}
proc run_template {body} {
    global root work magicrc
    set script [file join $work case.tcl]
    set channel [open $script w]
    puts $channel "source [list [file join $root tech template.tcl]]"
    puts $channel "namespace import requal::*"
    puts $channel $body
    puts $channel "quit -noprompt"
    close $channel
    set status [catch {exec magic -dnull -noconsole -rcfile $magicrc $script < /dev/null 2>@1} output]
    return [list $status $output]
}

test template-1.1 {a width of whole sites is accepted} -body {
    run_template {puts "width [begin case_cell 20]"}
} -match glob -result {0 *width 9.6*}

test template-1.2 {a width that is not a whole number of sites fails} -body {
    run_template {begin case_cell 20.5}
} -match glob -result {1 *case_cell: width must be a whole number of sites, got '20.5'*}

test template-1.3 {a width of no sites fails} -body {
    run_template {begin case_cell 0}
} -match glob -result {1 *width must be a whole number of sites*}

test template-2.1 {an empty rectangle fails and names the cell} -body {
    run_template {begin case_cell 4
        rect metal1 1 1 1 2}
} -match glob -result {1 *empty metal1 rectangle 1 1 1 2 in case_cell*}

test template-2.2 {a rectangle one grid step wide is drawn} -body {
    run_template {begin case_cell 4
        rect metal1 1 1 1.005 2
        puts done}
} -match glob -result {0 *done*}

test template-2.3 {a signal pin on the 0.48 um grid is drawn} -body {
    run_template {begin case_cell 10
        signal_pin A 2.4 12.0 1.0 0.24 input
        puts done}
} -match glob -result {0 *done*}

test template-2.4 {a signal pin 5 nm off the grid fails and names the pin} -body {
    run_template {begin case_cell 10
        signal_pin A 2.405 12.0 1.0 0.24 input}
} -match glob -result {1 *case_cell: pin A at x = 2.405 is not on the 0.48 um grid*}

test template-3.1 {a device that was never generated fails with the command to run} -body {
    run_template {devices {nokit_device}}
} -match glob -result {1 *device nokit_device has no GDS*make devices*}

# Run template calls one by one in a cell of 20 sites, with requal::fail
# raising an error; returns "drawn" or the message of each call.
proc draw_each {calls {setup ""}} {
    set body "proc requal::fail {message} {error \$message}\n$setup\n"
    append body "begin case_cell 20\n"
    append body "foreach call [list $calls] {\n"
    append body {    if {[catch $call message]} {puts "result: $message"} else {puts "result: drawn"}}
    append body "\n}"
    lassign [run_template $body] status output
    set results {}
    foreach line [split $output \n] {
        if {[regexp {^result: (.*)$} $line -> result]} {
            lappend results $result
        }
    }
    if {$status != 0 || [llength $results] != [llength $calls]} {
        return [list error $output]
    }
    return $results
}

# "in" for a refused cut, "near" for refused Metal2, "out" for a drawn
# shape
proc band_sides {calls {setup ""}} {
    lmap result [draw_each $calls $setup] {
        if {$result eq "drawn"} {
            set result out
        } elseif {[string match "* is in the * rail band *" $result]} {
            set result in
        } elseif {[string match "* is closer than * to the * rail band *" $result]} {
            set result near
        }
        set result
    }
}

# A via1 or via2 square is 0.38 um, so a centre at c covers c - 0.19 to
# c + 0.19. Each edge is tried one grid step inside, exactly on it and
# one grid step outside. Just outside a supply band the cut's own Metal2
# is still too near the band.
test template-4.1 {a cut in a rail band fails and names the cell, the cut and the band} -body {
    run_template {begin case_cell 20
        via1 2.0 1.39}
} -match glob -result {1 *requal: case_cell: Via1 cut at 1.81 1.2 2.19 1.58 is in the VEE rail band (y up to 1.2 um)*}

test template-4.2 {VEE band, inner edge at 1.2 um} -body {
    band_sides {{via1 2.0 1.385} {via1 2.0 1.39} {via1 2.0 1.395}}
} -result {in in near}

test template-4.3 {VEE band, at and past the cell's bottom edge} -body {
    band_sides {{via1 2.0 0.19} {via1 2.0 0.1} {via1 2.0 -0.5}}
} -result {in in in}

test template-4.4 {VCC band, inner edge at 24.0 um} -body {
    band_sides {{via1 2.0 23.815} {via1 2.0 23.81} {via1 2.0 23.805}}
} -result {in in near}

test template-4.5 {VCC band, at and past the cell's top edge} -body {
    band_sides {{via1 2.0 25.01} {via1 2.0 25.5}}
} -result {in in}

test template-4.6 {Via2 is refused in both supply bands, at their inner edges} -body {
    band_sides {{via2 2.0 1.385} {via2 2.0 1.39} {via2 2.0 1.395}
        {via2 2.0 23.815} {via2 2.0 23.81} {via2 2.0 23.805}}
} -result {in in near in in near}

test template-4.7 {Via3 is refused in both supply bands, at their inner edges} -body {
    band_sides {{rect via3 1.8 1.195 2.18 1.575} {rect via3 1.8 1.2 2.18 1.58}
        {rect via3 1.8 1.205 2.18 1.585} {rect via3 1.8 23.625 2.18 24.005}
        {rect via3 1.8 23.62 2.18 24.0} {rect via3 1.8 23.615 2.18 23.995}}
} -result {in in out in in out}

test template-4.8 {VBN band, lower edge at 2.7 um} -body {
    band_sides {{rect via3 1.8 2.325 2.18 2.705} {rect via3 1.8 2.32 2.18 2.7}
        {rect via3 1.8 2.315 2.18 2.695}}
} -result {in in out}

test template-4.9 {VBN band, upper edge at 3.3 um} -body {
    band_sides {{rect via3 1.8 3.295 2.18 3.675} {rect via3 1.8 3.3 2.18 3.68}
        {rect via3 1.8 3.305 2.18 3.685}}
} -result {in in out}

test template-4.10 {the VBN band takes Via1 and Via2} -body {
    band_sides {{via1 2.0 3.0} {via2 2.0 3.0}}
} -result {out out}

test template-4.11 {a cut drawn under a Magic alias is refused by its cut name} -body {
    draw_each {{rect m2c 1.8 0.5 2.18 0.88} {rect m3c 1.8 0.5 2.18 0.88} {rect v3 1.8 2.8 2.18 3.18}}
} -result [list \
    {case_cell: Via1 cut at 1.8 0.5 2.18 0.88 is in the VEE rail band (y up to 1.2 um)} \
    {case_cell: Via2 cut at 1.8 0.5 2.18 0.88 is in the VEE rail band (y up to 1.2 um)} \
    {case_cell: Via3 cut at 1.8 2.8 2.18 3.18 is in the VBN rail band (y 2.7 to 3.3 um)}]

test template-4.12 {a signal pin whose via lies in the VCC band fails} -body {
    band_sides {{signal_pin A 2.4 23.9 1.0 0.24 input}}
} -result {in}

test template-4.13 {Metal1, Metal3 and contacts may fill a band} -body {
    band_sides {{rect metal1 0 0 9.6 1.2} {rect metal3 0 24.0 9.6 25.2} {ties}}
} -result {out out out}

# The block's Metal2 follow pins cover the VCC and VEE bands, and Metal2
# keeps 0.24 um from them, so the grown bands end at 1.44 um and begin at
# 23.76 um. Metal2 exactly on that edge meets the space and passes.
test template-4.14 {Metal2 near the VEE band fails and names the cell, the layer and the band} -body {
    run_template {begin case_cell 20
        rect metal2 1.8 1.3 2.18 3.0}
} -match glob -result {1 *requal: case_cell: Metal2 at 1.8 1.3 2.18 3 is closer than 0.24 um to the VEE rail band (y up to 1.2 um)*}

test template-4.15 {grown VEE band, edge at 1.44 um} -body {
    band_sides {{rect metal2 1.8 1.435 2.18 3.0} {rect metal2 1.8 1.44 2.18 3.0}
        {rect metal2 1.8 1.445 2.18 3.0} {rect metal2 0 0 9.6 1.2}
        {rect metal2 1.8 -1.0 2.18 -0.5}}
} -result {near out out near near}

test template-4.16 {grown VCC band, edge at 23.76 um} -body {
    band_sides {{rect metal2 1.8 20.0 2.18 23.765} {rect metal2 1.8 20.0 2.18 23.76}
        {rect metal2 1.8 20.0 2.18 23.755} {rect metal2 0 24.0 9.6 25.2}
        {rect metal2 1.8 25.5 2.18 26.0}}
} -result {near out out near near}

test template-4.17 {Metal2 under each of Magic's names is refused} -body {
    draw_each {{rect m2 1.8 1.3 2.18 3.0} {rect met2 1.8 1.3 2.18 3.0}
        {rect rm2 1.8 1.3 2.18 3.0} {rect m2c 1.8 1.3 2.18 1.68}
        {rect v2 1.8 23.5 2.18 23.88}}
} -result [list \
    {case_cell: Metal2 at 1.8 1.3 2.18 3 is closer than 0.24 um to the VEE rail band (y up to 1.2 um)} \
    {case_cell: Metal2 at 1.8 1.3 2.18 3 is closer than 0.24 um to the VEE rail band (y up to 1.2 um)} \
    {case_cell: Metal2 at 1.8 1.3 2.18 3 is closer than 0.24 um to the VEE rail band (y up to 1.2 um)} \
    {case_cell: Metal2 of Via1 at 1.8 1.3 2.18 1.68 is closer than 0.24 um to the VEE rail band (y up to 1.2 um)} \
    {case_cell: Metal2 of Via2 at 1.8 23.5 2.18 23.88 is closer than 0.24 um to the VCC rail band (y from 24 um)}]

test template-4.18 {Metal2 may cross and fill the VBN band} -body {
    band_sides {{rect metal2 0 2.7 9.6 3.3} {rect metal2 1.8 1.5 2.18 4.0}}
} -result {out out}

# A signal pin's Metal2 bar runs 1 um above and below its centre.
test template-4.19 {a signal pin too near a supply band fails} -body {
    band_sides {{signal_pin A 2.4 22.765 1.0 0.24 input} {signal_pin B 4.32 22.76 3.0 0.24 input}
        {signal_pin C 6.24 2.435 5.0 0.24 input} {signal_pin D 8.16 2.44 7.0 0.24 input}}
} -result {near out near out}

# Paint straight into a fresh cell, past the template's own helpers, and
# scan the cell as requal::finish does.
set painted {
    proc painted {layer x1 y1 x2 y2} {
        begin case_cell 20
        box [requal::um $x1] [requal::um $y1] [requal::um $x2] [requal::um $y2]
        paint $layer
        requal::check_bands
    }
}

test template-5.1 {the scan finds a cut painted in a band and names it} -body {
    draw_each {{painted via1 1.8 0.5 2.18 0.88}} $painted
} -result {{case_cell: Via1 cut within 1.8 0.5 2.18 0.88 is in the VEE rail band (y up to 1.2 um)}}

test template-5.2 {the scan at the supply bands' inner edges} -body {
    band_sides {{painted via1 1.8 1.195 2.18 1.575} {painted via1 1.8 1.2 2.18 1.58}
        {painted via1 1.8 1.205 2.18 1.585} {painted via2 1.8 23.625 2.18 24.005}
        {painted via2 1.8 23.62 2.18 24.0} {painted via2 1.8 23.615 2.18 23.995}} $painted
} -result {in in near in in near}

test template-5.3 {the scan at both edges of the VBN band} -body {
    band_sides {{painted via3 1.8 2.325 2.18 2.705} {painted via3 1.8 2.32 2.18 2.7}
        {painted via3 1.8 2.315 2.18 2.695} {painted via3 1.8 3.295 2.18 3.675}
        {painted via3 1.8 3.3 2.18 3.68} {painted via3 1.8 3.305 2.18 3.685}
        {painted via2 1.8 2.8 2.18 3.18}} $painted
} -result {in in out in in out out}

test template-5.4 {the scan finds a cut inside a placed subcell} -body {
    run_template {load case_device
        units microns
        box 0um 0um 0.38um 0.38um
        paint via1
        begin case_cell 20
        box 2um 24.2um 2um 24.2um
        getcell case_device child 0 0
        requal::check_bands}
} -match glob -result {1 *case_cell: Via1 cut within 2 24.2 2.38 24.58 is in the VCC rail band (y from 24 um)*}

test template-5.5 {a cell with cuts and Metal2 only outside the bands passes the scan} -body {
    run_template {begin case_cell 20
        rails
        ties
        via1 2.0 1.63
        via2 3.0 3.0
        via1 4.0 23.57
        rect metal2 5.0 1.44 5.28 23.76
        requal::check_bands
        puts "scan passed"}
} -match glob -result {0 *scan passed*}

test template-5.6 {finish refuses a band cut and writes no GDS} -setup {
    set gds [file join $root build gds case_cell.gds]
    file delete -force $gds
} -body {
    lassign [run_template {begin case_cell 20
        box 2um 0.5um 2.38um 0.88um
        paint via1
        finish}] status output
    list $status [regexp {case_cell: Via1 cut within .* VEE rail band} $output] [file exists $gds]
} -result {1 1 0}

test template-5.7 {the scan finds Metal2 painted near a band and names the part within reach} -body {
    draw_each {{painted metal2 1.8 1.3 2.18 3.0}} $painted
} -result {{case_cell: Metal2 within 1.8 1.3 2.18 1.44 is closer than 0.24 um to the VEE rail band (y up to 1.2 um)}}

test template-5.8 {the scan at the edges of the grown supply bands} -body {
    band_sides {{painted metal2 1.8 1.435 2.18 3.0} {painted metal2 1.8 1.44 2.18 3.0}
        {painted metal2 1.8 1.445 2.18 3.0} {painted metal2 1.8 20.0 2.18 23.765}
        {painted metal2 1.8 20.0 2.18 23.76} {painted metal2 1.8 20.0 2.18 23.755}
        {painted m2c 1.8 23.2 2.18 23.58} {painted metal2 0 2.7 9.6 3.3}} $painted
} -result {near out out near out out out out}

test template-5.9 {the scan finds Metal2 inside a placed subcell} -body {
    run_template {load case_device
        units microns
        box 0um 0um 0.28um 2um
        paint metal2
        begin case_cell 20
        box 2um 22um 2um 22um
        getcell case_device child 0 0
        requal::check_bands}
} -match glob -result {1 *case_cell: Metal2 within 2 23.76 2.28 24 is closer than 0.24 um to the VCC rail band (y from 24 um)*}

test template-5.10 {finish refuses Metal2 near a band and writes no GDS} -setup {
    set gds [file join $root build gds case_cell.gds]
    file delete -force $gds
} -body {
    lassign [run_template {begin case_cell 20
        box 2um 23.5um 2.28um 23.9um
        paint metal2
        finish}] status output
    list $status [regexp {case_cell: Metal2 within .* VCC rail band} $output] [file exists $gds]
} -result {1 1 0}

cleanupTests
