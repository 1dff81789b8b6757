# Tests of tech/lef.tcl, the LEF writer for row cells

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases lef]
set build [file join $root build tests lef]
set writer [file join $root tech lef.tcl]
set rcfile ""
if {[info exists env(PDK_ROOT)]} {
    set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
}

# Run a Magic script and return its exit status and output. A Magic that
# cannot be started, or is killed, gives status -1.
proc magic_run {script args} {
    global rcfile
    set command [list timeout 120 magic -dnull -noconsole -rcfile $rcfile $script {*}$args]
    if {![catch {exec {*}$command << "" 2>@1} output options]} {
        return [list 0 $output]
    }
    lassign [dict get $options -errorcode] kind - code
    if {$kind eq "CHILDSTATUS" && $code != 124} {
        return [list $code $output]
    }
    return [list -1 $output]
}

# Run lef.tcl and return its exit status and its own messages.
proc lef_run {args} {
    global writer
    lassign [magic_run $writer {*}$args] status output
    set messages [lsearch -all -inline -regexp [split $output \n] {^lef\.tcl: }]
    return [list $status [join $messages \n]]
}

# Exit status 1 with the expected message, and neither OUTLEF nor its
# part file left behind
proc lef_fails {cell gds output pattern args} {
    lassign [lef_run $cell $gds $output {*}$args] status message
    set left [expr {[file exists $output] || [file exists $output.part]}]
    return [list $status [regexp -- $pattern $message] $left $message]
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# shapes of a LEF as sorted items "PIN|OBS LAYER X1 Y1 X2 Y2"
proc lef_shapes {text} {
    set shapes {}
    set owner ""
    foreach line [split $text \n] {
        if {[regexp {^  PIN (\S+)$} $line -> owner]} {
            continue
        } elseif {$line eq "  OBS"} {
            set owner OBS
        } elseif {[regexp {^  END} $line]} {
            set owner ""
        } elseif {$owner eq ""} {
            continue
        } elseif {[regexp {^\s+LAYER (\S+) ;} $line -> layer]} {
            continue
        } elseif {[regexp {^\s+RECT (\S+) (\S+) (\S+) (\S+) ;} $line -> x1 y1 x2 y2]} {
            lappend shapes [format "%s %s %.3f %.3f %.3f %.3f" $owner $layer $x1 $y1 $x2 $y2]
        }
    }
    return [lsort $shapes]
}

# items "PIN DIRECTION USE", in the order of the LEF
proc lef_pins {text} {
    set pins {}
    set name ""
    foreach line [split $text \n] {
        if {[regexp {^  PIN (\S+)$} $line -> name]} {
            set direction -
            set use -
        } elseif {$name eq ""} {
            continue
        } elseif {$line eq "  END $name"} {
            lappend pins "$name $direction $use"
            set name ""
        } else {
            regexp {^    DIRECTION (\S+) ;} $line -> direction
            regexp {^    USE (\S+) ;} $line -> use
        }
    }
    return $pins
}

# list results compared item by item, whatever the layout of the literal
proc list_match {expected actual} {
    expr {[list {*}$expected] eq [list {*}$actual]}
}
customMatch list list_match

# lef.tcl's procedures in an interpreter of their own, with fail raising
# an error instead of ending the process
proc checker {} {
    global writer
    set child [interp create]
    $child eval [list source $writer]
    $child eval {proc lef::fail {message} {error $message}}
    return $child
}

# draw every test layout
file delete -force $build
file mkdir $build
set device [file join $build device.gds]
magic_run [file join $cases device.tcl] $device
foreach variant {good novbn nometal} {
    magic_run [file join $cases good.tcl] $variant $device [file join $build $variant.gds]
}
foreach {cell width height} {exact 9.6 25.2 wide 9.605 25.2 tall 9.6 25.205} {
    magic_run [file join $cases outline.tcl] $cell $width $height [file join $build $cell.gds]
}
set channel [open [file join $build garbled.gds] w]
puts $channel "not a GDS stream"
close $channel

# the good cell's LEF, read by several tests
lassign [lef_run good [file join $build good.gds] [file join $build good.lef] A=input] \
    good_status good_message

test lef-0.1 {PDK_ROOT holds the kit's magicrc} -body {
    file isfile $rcfile
} -result 1

test lef-0.2 {every test layout is drawn} -body {
    lmap name {device good novbn nometal exact wide tall} {
        if {[file isfile [file join $build $name.gds]]} continue
        set name
    }
} -result {}

test lef-1.1 {good cell: row header of 20 sites} -setup {
    set output [file join $build good.lef]
} -body {
    set text [read_text $output]
    list $good_status $good_message \
        [regexp {\n  CLASS CORE ;\n} $text] \
        [regexp {\n  FOREIGN good ;\n} $text] \
        [regexp {\n  ORIGIN 0\.000 0\.000 ;\n} $text] \
        [regexp {\n  SIZE 9\.600 BY 25\.200 ;\n} $text] \
        [regexp {\n  SYMMETRY X Y ;\n} $text] \
        [regexp {\n  SITE requal_site ;\n} $text] \
        [regexp {NOWIREEXTENSIONATPIN} $text] \
        [file exists $output.part]
} -result {0 {} 1 1 1 1 1 1 0 0}

test lef-1.2 {good cell: pins in port order with direction and use} -body {
    lef_pins [read_text [file join $build good.lef]]
} -match list -result {
    {VCC INOUT POWER}
    {VEE INOUT GROUND}
    {VBN INPUT ANALOG}
    {A INPUT SIGNAL}
}

# Rectangles read from tests/cases/lef/good.tcl and device.tcl. Pin A
# holds the device's Metal2, placed at 1.0 14.0, split into Magic's
# horizontal strips. VCC and VEE are their rails alone.
test lef-1.3 {good cell: pin rectangles} -body {
    lsearch -all -inline -not [lef_shapes [read_text [file join $build good.lef]]] OBS*
} -match list -result {
    {A Metal2 1.000 14.000 4.500 14.500}
    {A Metal2 4.000 12.000 4.500 14.000}
    {A Metal2 4.000 14.500 4.500 16.000}
    {VBN Metal3 0.000 2.700 9.600 3.300}
    {VCC Metal1 0.000 24.000 9.600 25.200}
    {VEE Metal1 0.000 0.000 9.600 1.200}
}

# The internal wire, the device's Metal1 and the supply wiring off the
# rails: the VEE drop above its rail, the VCC drop and the Metal2 stub
# behind its via. No GatPoly and nothing on Metal3 or Metal4, so routing
# over the cell stays open.
test lef-1.4 {good cell: obstructions} -body {
    lsearch -all -inline [lef_shapes [read_text [file join $build good.lef]]] OBS*
} -match list -result {
    {OBS Metal1 1.000 16.000 4.000 16.500}
    {OBS Metal1 2.000 10.000 6.000 10.500}
    {OBS Metal1 3.000 1.200 3.200 3.000}
    {OBS Metal1 8.000 20.000 8.600 24.000}
    {OBS Metal2 7.900 20.000 8.700 21.000}
}

test lef-1.5 {good cell: no path in the LEF} -body {
    set lines [split [read_text [file join $build good.lef]] \n]
    list [lsearch -all -inline -not -exact [lsearch -all -inline $lines */*] {  DIVIDERCHAR "/" ;}] \
        [string first $root [join $lines \n]]
} -result {{} -1}

test lef-1.6 {a second run gives the same bytes} -setup {
    set again [file join $build good-again.lef]
} -body {
    lassign [lef_run good [file join $build good.gds] $again A=input] status
    set first [open [file join $build good.lef] rb]
    set second [open $again rb]
    set same [expr {[read $first] eq [read $second]}]
    close $first
    close $second
    list $status $same
} -result {0 1}

test lef-2.1 {exactly 20 sites by 25.2 um passes} -setup {
    set output [file join $build exact.lef]
} -body {
    lassign [lef_run exact [file join $build exact.gds] $output] status message
    list $status $message [regexp {\n  SIZE 9\.600 BY 25\.200 ;\n} [read_text $output]]
} -result {0 {} 1}

test lef-2.2 {20 sites and 5 nm fails} -body {
    lef_fails wide [file join $build wide.gds] [file join $build wide.lef] \
        {width 9\.605 um is not a whole number of 0\.48 um sites}
} -match glob -result {1 1 0 *}

test lef-2.3 {a height of 25.205 um fails} -body {
    lef_fails tall [file join $build tall.gds] [file join $build tall.lef] \
        {height 25\.205 um is not the row height 25\.2 um}
} -match glob -result {1 1 0 *}

test lef-2.4 {width limit of 1 nm on both sides} -setup {
    set child [checker]
} -body {
    lmap width {9.5989 9.5991 9.6009 9.6011} {
        catch {$child eval [list lef::check_size cell 0 0 $width 25.2]}
    }
} -cleanup {
    interp delete $child
} -result {1 0 0 1}

test lef-2.5 {height must equal 25.2 um on the 1 nm grid} -setup {
    set child [checker]
} -body {
    lmap height {25.1994 25.1996 25.2004 25.2006} {
        catch {$child eval [list lef::check_size cell 0 0 9.6 $height]}
    }
} -cleanup {
    interp delete $child
} -result {1 0 0 1}

test lef-2.6 {a prBoundary off the origin fails} -setup {
    set child [checker]
} -body {
    list [catch {$child eval {lef::check_size cell 0.48 0 10.08 25.2}} message] $message
} -cleanup {
    interp delete $child
} -result {1 {cell: prBoundary starts at 0.48 0, not at 0 0}}

test lef-2.7 {a LEF SIZE 1 nm off the boundary fails, in both directions} -setup {
    set child [checker]
    set text [read_text [file join $build good.lef]]
} -body {
    lmap size {9.599 9.600 9.601} {
        set changed [string map [list "SIZE 9.600 BY" "SIZE $size BY"] $text]
        catch {$child eval [list lef::check_text good $changed {VCC VEE VBN A} 9.6 25.2]}
    }
} -cleanup {
    interp delete $child
} -result {1 0 1}

test lef-3.1 {no VBN port fails} -body {
    lef_fails novbn [file join $build novbn.gds] [file join $build novbn.lef] \
        {novbn has no VBN port} A=input
} -match glob -result {1 1 0 *}

test lef-3.2 {a port with no metal fails} -body {
    lef_fails nometal [file join $build nometal.gds] [file join $build nometal.lef] \
        {port B has no metal} A=input B=input
} -match glob -result {1 1 0 *}

test lef-3.3 {a signal pin with no direction fails} -body {
    lef_fails good [file join $build good.gds] [file join $build nodirection.lef] \
        {pin A has no direction}
} -match glob -result {1 1 0 *}

test lef-3.4 {a direction for a pin that is not there fails} -body {
    lef_fails good [file join $build good.gds] [file join $build unknown.lef] \
        {good has no port Q} A=input Q=output
} -match glob -result {1 1 0 *}

test lef-3.5 {a direction that is not a LEF direction fails} -body {
    lef_fails good [file join $build good.gds] [file join $build badclass.lef] \
        {pin A: direction 'feedthrough' is not one of} A=feedthrough
} -match glob -result {1 1 0 *}

test lef-3.6 {VBN takes a given direction and stays analog} -setup {
    set output [file join $build vbnout.lef]
} -body {
    lassign [lef_run good [file join $build good.gds] $output A=input VBN=output] status message
    list $status [lsearch -inline [lef_pins [read_text $output]] VBN*]
} -result {0 {VBN OUTPUT ANALOG}}

test lef-3.7 {a direction for a supply rail fails} -body {
    lef_fails good [file join $build good.gds] [file join $build vccin.lef] \
        {VCC is a supply rail, whose direction is fixed} A=input VCC=input
} -match glob -result {1 1 0 *}

test lef-3.8 {SPACER makes a fill cell CLASS CORE SPACER} -setup {
    set output [file join $build spacer.lef]
} -body {
    lassign [lef_run good [file join $build good.gds] $output SPACER A=input] status message
    list $status [regexp {\n  CLASS CORE SPACER ;\n} [read_text $output]]
} -result {0 1}

test lef-3.9 {SPACER after a pin direction is not a direction and fails} -body {
    lef_fails good [file join $build good.gds] [file join $build spacerlate.lef] \
        {'SPACER' is not PIN=DIRECTION} A=input SPACER
} -match glob -result {1 1 0 *}

test lef-4.1 {missing arguments fail} -body {
    lassign [lef_run good [file join $build good.gds]] status message
    list $status $message
} -result {1 {lef.tcl: usage: magic ... tech/lef.tcl CELL GDS OUTLEF ?SPACER? ?PIN=DIRECTION ...?}}

test lef-4.2 {a missing GDS fails} -body {
    lef_fails good [file join $build missing.gds] [file join $build missing.lef] \
        {GDS '.*missing\.gds' does not exist}
} -match glob -result {1 1 0 *}

test lef-4.3 {a garbled GDS fails} -body {
    lef_fails good [file join $build garbled.gds] [file join $build garbled.lef] \
        {garbled\.gds' is not a GDS stream}
} -match glob -result {1 1 0 *}

test lef-4.4 {a cell that is not in the GDS fails} -body {
    lef_fails other [file join $build good.gds] [file join $build other.lef] \
        {cell other is not in '.*good\.gds'}
} -match glob -result {1 1 0 *}

# OUTLEF below a plain file makes a Tcl error inside Magic, after which
# Magic itself would exit 0.
test lef-4.5 {a Tcl error in the script gives exit status 1} -setup {
    set blocker [file join $build blocker]
    close [open $blocker w]
} -body {
    lef_fails good [file join $build good.gds] [file join $blocker good.lef] \
        {error in .*lef\.tcl: error deleting} A=input
} -match glob -result {1 1 0 *}

test lef-4.6 {a failed run removes the LEF of an earlier run} -setup {
    set output [file join $build stale.lef]
    file copy -force [file join $build good.lef] $output
} -body {
    lef_fails good [file join $build good.gds] $output {pin A has no direction}
} -match glob -result {1 1 0 *}

# A LEF of a cell of 20 sites as Magic writes it, with the VEE port's
# shapes and the OBS section filled in by each test
set sample {VERSION 5.7 ;
MACRO sample
  CLASS CORE ;
  SIZE 9.600 BY 25.200 ;
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 24.000 9.600 25.200 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
@VEE@
    END
  END VEE
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.000 12.000 4.500 16.000 ;
    END
  END A
@OBS@END sample
END LIBRARY
}

proc sample {vee {obstructions ""}} {
    global sample
    string map [list @VEE@ $vee @OBS@ $obstructions] $sample
}

# rails_only on a sample; the shapes, or the error message
proc rails_only {text} {
    set child [checker]
    set status [catch {$child eval [list lef::rails_only sample $text 9.6]} result]
    interp delete $child
    if {$status} {
        return [list error $result]
    }
    return [lef_shapes $result]
}

test lef-5.1 {a supply pin keeps its rail, the rest goes to a new OBS} -body {
    rails_only [sample "        RECT 0.000 0.000 9.600 1.200 ;
        RECT 3.000 0.500 3.200 3.000 ;
      LAYER Metal2 ;
        RECT 1.000 0.300 2.000 4.000 ;"]
} -match list -result {
    {A Metal2 4.000 12.000 4.500 16.000}
    {OBS Metal1 3.000 1.200 3.200 3.000}
    {OBS Metal2 1.000 0.300 2.000 4.000}
    {VCC Metal1 0.000 24.000 9.600 25.200}
    {VEE Metal1 0.000 0.000 9.600 1.200}
}

test lef-5.2 {the OBS section follows the last pin and keeps the cell's own shapes first} -setup {
    set child [checker]
} -body {
    set text [$child eval [list lef::rails_only sample [sample \
        "        RECT 0.000 0.000 9.600 1.200 ;\n        RECT 6.000 1.200 6.300 5.000 ;" \
        "  OBS\n      LAYER Metal1 ;\n        RECT 2.000 10.000 6.000 10.500 ;\n  END\n"] 9.6]]
    regexp {\n  END A\n  OBS\n      LAYER Metal1 ;\n        RECT 2\.000 10\.000 6\.000 10\.500 ;\n        RECT 6\.000 1\.200 6\.300 5\.000 ;\n  END\nEND sample\nEND LIBRARY\n$} $text
} -cleanup {
    interp delete $child
} -result 1

test lef-5.3 {a rail in two pieces comes out as one, and metal past a side goes to OBS} -body {
    lsearch -all -inline [rails_only [sample "        RECT -0.500 0.000 4.800 1.200 ;
        RECT 4.800 0.000 9.600 1.200 ;"]] {[OV]*}
} -match list -result {
    {OBS Metal1 -0.500 0.000 0.000 1.200}
    {VCC Metal1 0.000 24.000 9.600 25.200}
    {VEE Metal1 0.000 0.000 9.600 1.200}
}

test lef-5.4 {a rail 5 nm short of the band fails, in width, height or with a gap} -body {
    lmap shapes {
        {        RECT 0.000 0.000 9.595 1.200 ;}
        {        RECT 0.005 0.000 9.600 1.200 ;}
        {        RECT 0.000 0.000 9.600 1.195 ;}
        {        RECT 0.000 0.000 4.800 1.200 ;
        RECT 4.805 0.000 9.600 1.200 ;}
    } {
        lassign [rails_only [sample $shapes]] status message
        expr {$status eq "error" && [string match "sample: VEE has no Metal1 rail over the whole band*" $message]}
    }
} -result {1 1 1 1}

test lef-5.5 {a rail on Metal2 alone is no rail} -body {
    rails_only [sample "      LAYER Metal2 ;\n        RECT 0.000 0.000 9.600 1.200 ;"]
} -match glob -result {error {sample: VEE has no Metal1 rail over the whole band (x 0 to 9.6 um, y 0 to 1.2 um)}}

test lef-5.6 {a missing supply pin fails} -body {
    rails_only [regsub {  PIN VCC\n.*  END VCC\n} [sample "        RECT 0.000 0.000 9.600 1.200 ;"] {}]
} -result {error {sample: LEF has no PIN VCC}}

test lef-5.7 {garbled shapes under a supply pin or OBS fail} -body {
    lmap {shapes obstructions} {
        {        RECT 0.000 0.000 9.600 ;} {}
        {        RECT 0.000 0.000 nine 1.200 ;} {}
        {        POLYGON 0.000 0.000 9.600 0.000 9.600 1.200 ;} {}
        {        RECT 9.600 0.000 0.000 1.200 ;} {}
        {        RECT 0.000 0.000 9.600 1.200 ;} "  OBS\n        RECT 1.000 1.000 2.000 2.000 ;\n  END\n"
    } {
        lindex [rails_only [sample $shapes $obstructions]] 1
    }
} -result [list \
    {sample: unreadable line 'RECT 0.000 0.000 9.600 ;' in PIN VEE} \
    {sample: unreadable line 'RECT 0.000 0.000 nine 1.200 ;' in PIN VEE} \
    {sample: unreadable line 'POLYGON 0.000 0.000 9.600 0.000 9.600 1.200 ;' in PIN VEE} \
    {sample: empty rectangle 'RECT 9.600 0.000 0.000 1.200 ;' in PIN VEE} \
    {sample: unreadable line 'RECT 1.000 1.000 2.000 2.000 ;' in OBS}]

test lef-5.8 {a LEF cut short or empty fails} -body {
    set text [sample "        RECT 0.000 0.000 9.600 1.200 ;"]
    list [rails_only [string range $text 0 [string first "  END VEE" $text]-1]] \
        [rails_only [string range $text 0 [string first "END sample" $text]-1]] \
        [rails_only ""]
} -result {{error {sample: LEF has no END sample}} {error {sample: LEF has no END sample}} {error {sample: LEF has no END sample}}}

test lef-5.9 {a supply pin given twice fails} -body {
    set text [sample "        RECT 0.000 0.000 9.600 1.200 ;"]
    regexp {  PIN VEE\n.*  END VEE\n} $text vee
    rails_only [string map [list "  PIN A\n" "$vee  PIN A\n"] $text]
} -result {error {sample: LEF has PIN VEE twice}}

test lef-5.10 {every committed LEF shows each supply as its rail alone} -body {
    set wrong {}
    foreach path [lsort [glob -directory [file join $root lef] *.lef]] {
        set text [read_text $path]
        regexp {\n  SIZE (\S+) BY} $text -> width
        set rails [lsearch -all -inline -regexp [lef_shapes $text] {^VCC |^VEE }]
        set expected [list \
            [format "VCC Metal1 0.000 24.000 %.3f 25.200" $width] \
            [format "VEE Metal1 0.000 0.000 %.3f 1.200" $width]]
        if {$rails ne $expected} {
            lappend wrong [file tail $path]
        }
    }
    set wrong
} -result {}


test lef-5.11 {a signal pin loses its gate area and keeps its diffusion area, a rail keeps both} -setup {
    set child [checker]
} -body {
    $child eval {lef::signal_gate_area "  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 10.845699 ;
    ANTENNADIFFAREA 1.110000 ;
  END A
  PIN VBN
    DIRECTION INPUT ;
    USE ANALOG ;
    ANTENNAGATEAREA 52.000000 ;
  END VBN
"}
} -cleanup {
    interp delete $child
} -result {  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.110000 ;
  END A
  PIN VBN
    DIRECTION INPUT ;
    USE ANALOG ;
    ANTENNAGATEAREA 52.000000 ;
  END VBN
}

cleanupTests
