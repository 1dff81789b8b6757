# Stand-in for a KLayout PCell: a child cell with Metal1, Metal2 and poly.
# Arguments: OUTGDS

set arguments [lrange $argv [expr {[lsearch -exact $argv [info script]] + 1}] end]
lassign $arguments gds

load lefdev
units microns
box 0um 0um 3um 0.5um
paint metal2
box 0um 2um 3um 2.5um
paint metal1
box 0um 1um 3um 1.5um
paint poly
select top cell
gds write $gds
exit 0
