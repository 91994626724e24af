# Planted fault for lab 7: the drive-1 mux-scan flop with its D and SI labels swapped must fail the
# grader's LVS and function items (the vectors capture with SE = 0 and 1 while D and SI differ).
source [file join [file dirname [file normalize [info script]]] .. .. flow planted.tcl]
proc no_margin {args} { error "not measured for the planted fault" }
set config {
    lab 07p cell inpulse__sdff_1
    margin_name setup_ss margin_proc no_margin margin_unit ns margin_band {0.0 1.00}
    kit_ref {sky130_fd_sc_hd__sdfxtp_1 21}
}
set spec [load_spec inpulse__sdff_1]
lassign [dict get $spec swap_pair] a b
# the swapped copy lives in its own folder (the damage harness's swap runs use build/faults/.../swap)
set src [file join $::repo cells inpulse__sdff_1 inpulse__sdff_1.mag]
set dir [file join $::repo build faults inpulse__sdff_1 planted_swap]
file delete -force $dir; file mkdir $dir
set f [open $src r]; set text [read $f]; close $f
set out {}
foreach l [split $text \n] {
    if {[regexp {^flabel } $l]} {
        if {[regexp " $a\$" $l]} { set l [regsub " $a\$" $l " $b"] } elseif {[regexp " $b\$" $l]} { set l [regsub " $b\$" $l " $a"] }
    }
    lappend out $l
}
set bad [file join $dir inpulse__sdff_1.mag]
set f [open $bad w]; puts -nonewline $f [join $out \n]; close $f
planted_run d_si_swapped $config $bad {lvs function_tt function_ss}
