# Limit cases of the pin-grid rule (flow/pingrid.tcl) and the tap's LEF class (checks.tcl
# check_lef_size): c2latch_1's committed LEF passes (its D pin reaches exactly down to 1.105, the
# lowest edge that holds an mcon on the track y = 1.19), the same LEF with D's rectangle 5 nm higher
# and the LEF committed before fail; a copy of the tap's LEF with CLASS CORE fails.
# prints one "<case> ok|FAIL <detail>" line per case
set repo [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $repo
source flow/checks.tcl
set dir build/lef_rules
file mkdir $dir

proc copy_with {from to map} {
    set f [open $from r]; set t [read $f]; close $f
    set n [string map $map $t]
    if {$n eq $t} { error "no change made to $from" }
    set f [open $to w]; puts -nonewline $f $n; close $f
    return $to
}

set lef lib/lef/inpulse__c2latch_1.lef
lassign [check_pingrid $lef] st d
puts "pingrid_inside [expr {$st eq "ok" ? "ok" : "FAIL"}] committed c2latch_1 LEF must pass: $d"
lassign [check_pingrid [copy_with $lef $dir/past.lef {"RECT 2.870 1.105 3.200 1.370" "RECT 2.870 1.110 3.200 1.370"}]] st d
puts "pingrid_past [expr {$st eq "FAIL" ? "ok" : "FAIL"}] D 5 nm higher must fail: $d"
lassign [check_pingrid tests/cases/layout_before/inpulse__c2latch_1.lef] st d
puts "pingrid_before [expr {$st eq "FAIL" ? "ok" : "FAIL"}] the LEF committed before must fail: $d"
lassign [check_lef_size [copy_with lib/lef/inpulse__tap_1.lef $dir/tap_core.lef {"CLASS CORE WELLTAP ;" "CLASS CORE ;"}] "CORE WELLTAP"] st d
puts "tapclass_core [expr {$st eq "FAIL" ? "ok" : "FAIL"}] a tap LEF of CLASS CORE must fail: $d"
