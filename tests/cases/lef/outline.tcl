# Rails and a prBoundary of any size, drawn without requal::begin, whose
# check would reject a width that is not a whole number of sites.
# Arguments: CELL WIDTH HEIGHT OUTGDS

source [file join [file dirname [file normalize [info script]]] .. .. .. tech template.tcl]
set arguments [lrange $argv [expr {[lsearch -exact $argv [info script]] + 1}] end]
lassign $arguments cell width height gds

set requal::cell $cell
set requal::width 9.6
load $cell
units microns
requal::rails
box 0um 0um [requal::um $width] [requal::um $height]
property FIXED_BBOX [box values]

# written here, not by requal::finish, to keep the test cell under build/tests
select top cell
gds write $gds
exit 0
