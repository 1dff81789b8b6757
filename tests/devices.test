# Tests of tech/devices.py, the SG13_dev device generator
package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases devices]
set work [file join $root build tests devices]
set generator [file join $root tech devices.py]

file delete -force $work
file mkdir $work [file join $work tmp]

# GDS reader
# prints one line per GDS file: name, top cells, cell count, dbu, bounding box in um
set reader [file join $work gdsinfo.py]
set stream [open $reader w]
fconfigure $stream -encoding utf-8
puts $stream {import glob, os, pya
for path in sorted(glob.glob(os.path.join(directory, "*.gds"))):
    layout = pya.Layout()
    layout.read(path)
    box = layout.top_cell().dbbox() if len(layout.top_cells()) == 1 else pya.DBox()
    print("gds %s {%s} %d %g %.4f %.4f %.4f %.4f" % (os.path.basename(path),
          " ".join(cell.name for cell in layout.top_cells()),
          len(list(layout.each_cell())), layout.dbu, box.left, box.bottom, box.right, box.top))
}
close $stream

proc kit {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    return $env(PDK_ROOT)
}

# run the generator
# Returns the exit status and the merged output. Each name in environment is set to its
# value, or removed when the value is empty.
proc generate {arguments {environment {}}} {
    global generator work
    set settings [dict create TMPDIR [file join $work tmp] PDK_ROOT [kit] \
        KLAYOUT_PATH [file join [kit] ihp-sg13g2 libs.tech klayout]]
    set settings [dict merge $settings $environment]
    set command [list env]
    dict for {name value} $settings {
        if {$value eq ""} {
            lappend command -u $name
        }
    }
    dict for {name value} $settings {
        if {$value ne ""} {
            lappend command $name=$value
        }
    }
    lappend command klayout -zz -r $generator
    foreach argument $arguments {
        lappend command -rd $argument
    }
    set status [catch {exec {*}$command 2>@1} output options]
    if {$status == 0} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        error "cannot run klayout: $output"
    }
    return [list [lindex $code 2] $output]
}

# run one list into its own output directory
proc run_list {name} {
    global cases work
    set out [file join $work $name]
    file delete -force $out
    return [generate [list list=[file join $cases $name.lst] out=$out]]
}

proc gds_info {directory} {
    global reader
    set output [exec env -u KLAYOUT_PATH klayout -zz -r $reader -rd directory=$directory 2>@1]
    set result [dict create]
    foreach line [split $output \n] {
        if {[lindex $line 0] eq "gds"} {
            dict set result [lindex $line 1] [lrange $line 2 end]
        }
    }
    return $result
}

proc near {value expected} {
    expr {abs($value - $expected) < 0.005}
}

proc leftovers {} {
    global work
    set found {}
    foreach directory [glob -nocomplain -type d -directory $work *] {
        lappend found {*}[glob -nocomplain -directory $directory *.part]
    }
    return $found
}

test devices-0.1 {klayout and the kit are present} -body {
    list [expr {[auto_execok klayout] ne ""}] \
        [file isdirectory [file join [kit] ihp-sg13g2 libs.tech klayout]]
} -result {1 1}

# good list

test devices-1.1 {good list writes one GDS per device and nothing else} -body {
    lassign [run_list good] status ::good_output
    list $status [lsort [glob -nocomplain -tails -directory [file join $work good] *]]
} -result {0 {nmos_w4.gds npn_nx1.gds npn_nx10.gds ntap_w1.gds}}

test devices-1.2 {each GDS holds one top cell named after the device} -body {
    set result {}
    dict for {file info} [gds_info [file join $work good]] {
        lassign $info tops cells dbu
        lappend result $file $tops $cells $dbu
    }
    set result
} -result {nmos_w4.gds nmos_w4 1 0.001 npn_nx1.gds npn_nx1 1 0.001 npn_nx10.gds npn_nx10 1 0.001 ntap_w1.gds ntap_w1 1 0.001}

# Expected boxes from the PCell code. npn13G2 is bounded by its pSD ring, x from -3.35
# to 3.35 + 1.85 (Nx - 1) and y from -(2.88 + 0.45) to 3.33 + 0.45. nmos spans the two
# contact rows and the gate (0.07 + 0.16 + 0.11 + l + 0.11 + 0.16 + 0.07) and the poly
# endcaps of 0.18 beyond w. ntap1 is bounded by its NWell, 0.24 around Activ.
foreach {case device expected} {
    1.3 npn_nx1  {-3.35 -3.33 3.35 3.78}
    1.4 npn_nx10 {-3.35 -3.33 20.0 3.78}
    1.5 nmos_w4  {0.0 -0.18 1.18 4.18}
    1.6 ntap_w1  {-0.24 -0.24 1.24 1.24}
} {
    test devices-$case "bounding box of $device matches the PCell code" -body {
        set box [lrange [dict get [gds_info [file join $work good]] $device.gds] 3 end]
        set result {}
        foreach value $box limit $expected {
            lappend result [near $value $limit]
        }
        list $box $result
    } -match glob -result "* {1 1 1 1}"
}

test devices-1.7 {one line per device with its bounding box} -body {
    list [regexp -line {^npn_nx1\s+-3\.350\s+-3\.330\s+3\.350\s+3\.780$} $::good_output] \
        [regexp -line {^ntap_w1\s+-0\.240\s+-0\.240\s+1\.240\s+1\.240$} $::good_output]
} -result {1 1}

# limits
# Every value of limits.lst sits exactly on its limit and each *_low list goes one
# step past one of them.

test devices-2.1 {values exactly at their limits pass} -body {
    lassign [run_list limits] status output
    list $status [llength [glob -nocomplain -directory [file join $work limits] *.gds]]
} -result {0 7}

foreach {case list pattern} {
    2.2  nmos_w_low        {nmos_w_low: w=0.149u is below Wmin 0.15 um}
    2.3  nmos_l_low        {nmos_l_low: l=0.129u is below Lmin 0.13 um}
    2.4  pmos_w_low        {pmos_w_low: w=0.149u is below Wmin 0.15 um}
    2.5  nmoshv_l_low      {nmoshv_l_low: l=0.449u is below Lmin 0.45 um}
    2.6  pmoshv_finger_low {pmoshv_finger_low: w=0.598u with ng=2 gives fingers of 0.299 um, below Wmin 0.3 um}
    2.7  rppd_w_low        {rppd_w_low: w=0.499u is below Wmin 0.5 um}
    2.8  rppd_l_low        {rppd_l_low: l=0.499u is below Lmin 0.5 um}
    2.9  rppd_ps_low       {rppd_ps_low: ps=0.179u is below PSmin 0.18 um}
    2.10 ntap_w_low        {ntap_w_low: w=0.779u is below ntap1_minLW 0.78 um}
    2.11 npn_nx11          {npn_nx11: Nx=11 is above the PCell maximum 10}
    2.12 npn_nx0           {npn_nx0: Nx=0 is below the PCell minimum 1}
    2.13 ng_zero           {ng_zero: ng=0, need at least one finger}
    2.14 ng_fraction       {ng_fraction: ng=1.5 is not an integer}
} {
    test devices-$case "$list fails" -body {
        lassign [run_list $list] status output
        list [expr {$status != 0}] \
            [expr {[string first "$list.lst:1: $pattern" $output] >= 0}] \
            [llength [glob -nocomplain -directory [file join $work $list] *]]
    } -result {1 1 0}
}

# list errors

foreach {case list pattern} {
    3.1  short             {short\.lst:3: need NAME PCELL}
    3.2  pair_no_equals    {pair_no_equals\.lst:1: malformed parameter 'Nx1'}
    3.3  pair_no_value     {pair_no_value\.lst:1: malformed parameter 'Nx='}
    3.4  pair_twice        {pair_twice\.lst:1: parameter Nx given twice}
    3.5  unknown_pcell     {unknown_pcell\.lst:1: npn_bad: no PCell npn13G9 in SG13_dev}
    3.6  unknown_parameter {unknown_parameter\.lst:1: npn_bad: npn13G2 has no parameter Nz}
    3.7  duplicate         {duplicate\.lst:3: device npn_a already given at \S+duplicate\.lst:1}
    3.8  bad_number        {bad_number\.lst:1: nmos_bad: w=wide is not a number}
    3.9  bad_integer       {bad_integer\.lst:1: npn_bad: Nx=1\.5 is not an integer}
    3.10 bad_choice        {bad_choice\.lst:1: npn_bad: Ny=2 is not one of 1}
    3.11 bad_name          {bad_name\.lst:1: device name 'dev/npn' is not a plain cell name}
    3.12 comments          {list file \S+comments\.lst holds no devices}
} {
    test devices-$case "$list fails before any file is written" -body {
        lassign [run_list $list] status output
        list [expr {$status != 0}] [regexp -line "^devices: .*$pattern" $output] \
            [llength [glob -nocomplain -directory [file join $work $list] *]]
    } -result {1 1 0}
}

test devices-3.13 {missing list file fails} -body {
    lassign [generate [list list=[file join $cases nosuch.lst] out=[file join $work nosuch]]] \
        status output
    list [expr {$status != 0}] [regexp {devices: cannot read list file \S+nosuch\.lst} $output]
} -result {1 1}

test devices-3.14 {unreadable list file fails} -body {
    lassign [generate [list list=$cases out=[file join $work directory]]] status output
    list [expr {$status != 0}] [regexp {devices: cannot read list file \S+devices: } $output]
} -result {1 1}

test devices-3.15 {missing out value fails} -body {
    lassign [generate [list list=[file join $cases good.lst]]] status output
    list [expr {$status != 0}] [regexp {devices: no out value} $output]
} -result {1 1}

test devices-3.16 {missing list value fails} -body {
    lassign [generate [list out=[file join $work nolist]]] status output
    list [expr {$status != 0}] [regexp {devices: no list value} $output]
} -result {1 1}

# device errors

test devices-4.1 {empty PCell result fails and keeps the devices before it} -body {
    lassign [run_list empty_result] status output
    list [expr {$status != 0}] \
        [regexp {empty_result\.lst:3: rppd_none: rppd gave an empty layout} $output] \
        [glob -nocomplain -tails -directory [file join $work empty_result] *]
} -result {1 1 npn_a.gds}

test devices-4.2 {PCell error while drawing fails} -body {
    lassign [run_list pcell_error] status output
    list [expr {$status != 0}] \
        [regexp {pcell_error\.lst:1: rppd_bad: rppd raised an error while drawing} $output] \
        [glob -nocomplain -tails -directory [file join $work pcell_error] *]
} -result {1 1 {}}

test devices-4.3 {failed rename leaves no part file} -setup {
    set out [file join $work rename]
    file delete -force $out
    file mkdir [file join $out npn_a.gds]
} -body {
    lassign [generate [list list=[file join $cases rename.lst] out=$out]] status output
    list [expr {$status != 0}] [regexp {rename\.lst:1: npn_a: } $output] \
        [glob -nocomplain -tails -directory $out *]
} -result {1 1 npn_a.gds}

# kit errors

test devices-5.1 {PDK_ROOT unset fails} -body {
    lassign [generate [list list=[file join $cases good.lst] out=[file join $work nopdk]] \
        {PDK_ROOT {}}] status output
    list [expr {$status != 0}] [regexp {devices: PDK_ROOT is not set} $output] \
        [file exists [file join $work nopdk]]
} -result {1 1 0}

test devices-5.2 {PDK_ROOT without the kit fails} -body {
    set nokit [file join $work nokit]
    file mkdir $nokit
    lassign [generate [list list=[file join $cases good.lst] out=[file join $work nokitout]] \
        [list PDK_ROOT $nokit]] status output
    list [expr {$status != 0}] [regexp {devices: no kit at \S+nokit} $output]
} -result {1 1}

test devices-5.3 {PCell library not found fails} -body {
    set path [file join [kit] nokit libs.tech klayout]
    lassign [generate [list list=[file join $cases good.lst] out=[file join $work nolibrary]] \
        [list KLAYOUT_PATH $path]] status output
    list [expr {$status != 0}] [regexp {devices: PCell library SG13_dev not found} $output]
} -result {1 1}

test devices-5.4 {PCell library from another kit than PDK_ROOT fails} -body {
    set other [file join $work otherkit]
    file mkdir [file join $other ihp-sg13g2]
    lassign [generate [list list=[file join $cases good.lst] out=[file join $work otherout]] \
        [list PDK_ROOT $other]] status output
    list [expr {$status != 0}] [regexp {devices: PCell library SG13_dev is loaded from} $output]
} -result {1 1}

test devices-6.1 {no part file is left after any failure} -body {
    leftovers
} -result {}

cleanupTests
