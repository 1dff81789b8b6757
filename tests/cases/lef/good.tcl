# Test cell of 20 sites for tech/lef.tcl, with a read-only device subcell.
# Arguments: VARIANT DEVICEGDS OUTGDS, VARIANT one of good, novbn, nometal

source [file join [file dirname [file normalize [info script]]] .. .. .. tech template.tcl]
set arguments [lrange $argv [expr {[lsearch -exact $argv [info script]] + 1}] end]
lassign $arguments variant device gds

gds readonly true
gds rescale false
gds read $device

requal::begin $variant 20
if {$variant eq "novbn"} {
    requal::pin VCC metal1 0 24.0 9.6 25.2 inout power
    requal::pin VEE metal1 0 0 9.6 1.2 inout ground
    requal::rect metal3 0 2.7 9.6 3.3
} else {
    requal::rails
}
requal::ties

# VCC drop to a Metal2 stub
requal::rect metal1 8.0 20.0 8.6 24.0
requal::rect metal2 7.9 20.0 8.7 21.0
requal::via1 8.3 20.5

# VEE drop from the rail into the cell
requal::rect metal1 3.0 0.5 3.2 3.0

# internal wire
requal::rect metal1 2.0 10.0 6.0 10.5

# device Metal2 at 1.0..4.0 x 14.0..14.5 abuts pin A
requal::place lefdev device1 1.0 14.0
requal::pin A metal2 4.0 12.0 4.5 16.0 input signal

# a port on GatPoly, with no metal
if {$variant eq "nometal"} {
    requal::pin B poly 6.0 20.0 7.0 20.5 input signal
}

# written here, not by requal::finish, to keep the test cell under build/tests
select top cell
gds write $gds
exit 0
