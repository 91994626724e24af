# Planted fault for lab 9: the scan pulsed latch with its D and SI labels swapped must fail the
# grader's LVS and function items (the function vectors capture D and SI at different values).
source [file join [file dirname [file normalize [info script]]] .. .. flow planted.tcl]
proc no_margin {args} { error "not measured for the planted fault" }
set config {
    lab 09p cell inpulse__sspl_1
    margin_name min_pulse_width_ss margin_proc no_margin margin_unit ns margin_band {0.05 0.50}
    kit_ref {sky130_fd_sc_hd__sdfxtp_1 21}
}
set spec [load_spec inpulse__sspl_1]
lassign [dict get $spec swap_pair] a b
# the swapped copy lives in its own folder (the damage harness's swap runs use build/faults/.../swap)
set src [file join $::repo cells inpulse__sspl_1 inpulse__sspl_1.mag]
set dir [file join $::repo build faults inpulse__sspl_1 planted_swap]
file delete -force $dir; file mkdir $dir
set f [open $src r]; set text [read $f]; close $f
set out {}
foreach l [split $text \n] {
    if {[regexp {^flabel } $l]} {
        if {[regexp " $a\$" $l]} { set l [regsub " $a\$" $l " $b"] } elseif {[regexp " $b\$" $l]} { set l [regsub " $b\$" $l " $a"] }
    }
    lappend out $l
}
set bad [file join $dir inpulse__sspl_1.mag]
set f [open $bad w]; puts -nonewline $f [join $out \n]; close $f
planted_run d_si_swapped $config $bad {lvs function_tt function_ss}
