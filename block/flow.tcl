# Places and routes requal_clkgen on the REQUAL rows, run from the project's
# root. Each row starts with a fixed requal_bias, and once the row is filled
# every VBN pin in it is put on the row's own special net. The bias rails join
# by abutment, so neither router ever sees VBN.

set design requal_clkgen
set output build/block
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

set site_width 0.48
set row_height 25.2
set row_count 3
set row_sites 440
set margin_x 50.4
set margin_y 25.2

file mkdir $output
set_thread_count [exec nproc]

# libraries and netlist
read_lef $platform/lef/sg13g2_tech.lef
read_lef tech/requal_site.lef
foreach lef [lsort [glob lef/*.lef]] {
    read_lef $lef
}
read_verilog block/$design.v
link_design $design

set block [ord::get_db_block]

# supplies
add_global_connection -net VCC -pin_pattern {^VCC$} -power
add_global_connection -net VEE -pin_pattern {^VEE$} -ground
global_connect
set_voltage_domain -power VCC -ground VEE

# floorplan
# The core starts a whole number of rows above the die origin, and x at
# 50.4 um is both a multiple of 25.2 um and of the site width.
set core_width [expr {$row_sites * $site_width}]
set core_height [expr {$row_count * $row_height}]
initialize_floorplan -site requal_site \
    -die_area [list 0 0 [expr {$core_width + 2 * $margin_x}] [expr {$core_height + 2 * $margin_y}]] \
    -core_area [list $margin_x $margin_y [expr {$margin_x + $core_width}] [expr {$margin_y + $core_height}]]
make_tracks Metal1 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal3 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal4 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42

set rows [lsort -command {apply {{a b} {
    expr {[lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1]}
}}} [$block getRows]]
if {[llength $rows] != $row_count} {
    error "flow: the floorplan has [llength $rows] rows, not $row_count"
}

# the index of the row that holds an instance
proc row_of {instance} {
    set y [lindex [$instance getLocation] 1]
    set index 0
    foreach row $::rows {
        if {[lindex [$row getOrigin] 1] == $y} {
            return $index
        }
        incr index
    }
    error "flow: [$instance getName] is in no row"
}

# bias cells at the start of each row
set biases [lsort -command {apply {{a b} {
    string compare [$a getName] [$b getName]
}}} [lmap instance [$block getInsts] {
    if {[[$instance getMaster] getName] ne "requal_bias"} continue
    set instance
}]]
foreach row $rows bias $biases {
    if {$row eq "" || $bias eq ""} {
        break
    }
    lassign [$row getOrigin] x y
    $bias setOrient [$row getOrient]
    $bias setLocation $x $y
    $bias setPlacementStatus FIRM
}

# pins
place_pins -hor_layers Metal3 -ver_layers Metal2 -min_distance 2.4

# placement
global_placement -density 0.7
detailed_placement
filler_placement {requal_fill_8 requal_fill_1}
check_placement -verbose
global_connect

# bias nets, one a row
# Each row's VBN rail is joined by abutment through every cell, fill cells
# included, so each net is made special and neither router touches it.
set has_bias [lrepeat $row_count 0]
foreach instance [$block getInsts] {
    if {[[$instance getMaster] getName] eq "requal_bias"} {
        lset has_bias [row_of $instance] 1
    }
}
for {set index 0} {$index < $row_count} {incr index} {
    if {![lindex $has_bias $index]} {
        set y [expr {[lindex [[lindex $rows $index] getOrigin] 1] / double([$block getDbUnitsPerMicron])}]
        error "flow: row $index (y $y um) holds no requal_bias"
    }
    set net [$block findNet VBN_ROW$index]
    if {$net eq "NULL"} {
        set net [odb::dbNet_create $block VBN_ROW$index]
    }
    $net setSpecial
    $net setSigType ANALOG
}
foreach instance [$block getInsts] {
    set pin [$instance findITerm VBN]
    if {$pin eq "NULL"} {
        continue
    }
    set net [$block findNet VBN_ROW[row_of $instance]]
    if {[$pin getNet] ne $net} {
        $pin disconnect
        $pin connect $net
    }
    $pin setSpecial
}

# power grid
# The Metal1 follow pins are given the 2.4 um of a shared rail, because
# pdngen would otherwise take the narrowest supply pin shape of a cell.
# A Metal2 follow pin of the same width lies over each, stitched by Via1
# along its length, because a shared VCC rail takes the load currents of
# two rows and Metal1 alone carries too little (see block/rails.tcl).
# VCC and VEE straps run in pairs on Metal4, so both ends of a row are within
# a few um of a strap of either net. An offset is to a stripe's centre line,
# so the Metal5 stripes lie on the rails at the rails' width.
define_pdn_grid -name core -voltage_domains CORE -pins Metal5
add_pdn_stripe -grid core -layer Metal1 -width 2.4 -followpins
add_pdn_stripe -grid core -layer Metal2 -width 2.4 -followpins
add_pdn_stripe -grid core -layer Metal4 -width 1.5 -spacing 1.2 -pitch 13.92 -offset 1.53
add_pdn_stripe -grid core -layer Metal5 -width 2.4 -spacing 22.8 -pitch 50.4 -offset 0 \
    -starts_with GROUND
add_pdn_connect -grid core -layers {Metal1 Metal2}
add_pdn_connect -grid core -layers {Metal2 Metal4}
add_pdn_connect -grid core -layers {Metal4 Metal5}
pdngen

# routing
set_routing_layers -signal Metal2-Metal5
global_route -verbose
detailed_route -output_drc $output/$design.drc.rpt -verbose 1
set report [open $output/$design.drc.rpt]
set violations [regexp -all -line {^\s*violation type} [read $report]]
close $report
if {$violations > 0} {
    error "flow: detailed routing left $violations violations, see $output/$design.drc.rpt"
}

# outputs
write_db $output/$design.odb
write_def $output/$design.def
write_verilog $output/$design.v
