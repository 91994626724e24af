# Planted fault for lab 5: the reference with one gap removed must fail the grader's margin item
# (min_gap_ss). The damaged copy (build/faults/inpulse__pgen5_1/planted_overlap/) gets a met1
# jumper at y 1.075 .. 1.305 um from the CLK pad of stage 0 (mcon at x 2.805 .. 2.975 um) to the
# met1 that carries n2 (the first gap inverter's output, CK4's input) from x 7.165 um: n2 then
# follows CLK at once, so CK4 fires together with CKT and the two phases overlap (negative gap).
# usage: tclsh labs/05_pgen5/planted.tcl   prints "planted overlap caught|MISSED ..."
source [file join [file dirname [file normalize [info script]]] .. .. flow planted.tcl]
source [file join [file dirname [file normalize [info script]]] phases.tcl]
set config {
    lab 05p cell inpulse__pgen5_1
    margin_name min_gap_ss margin_proc pgen5_gap_ss margin_unit ns margin_band {0.10 2.0}
    kit_ref {5x(sky130_fd_sc_hd__dlygate4sd3_1+and2b_2)+4xinv_1 87}
}
set ops {}
foreach {layer x0 y0 x1 y1} {
    viali 2.805 1.105 2.975 1.275
    metal1 2.745 1.075 7.30 1.305
} { lappend ops [list paint $layer {*}[lmap v [list $x0 $y0 $x1 $y1] {expr {round($v*200)}}]] }
set bad [damaged_copy [file join $::repo cells inpulse__pgen5_1 inpulse__pgen5_1.mag] planted_overlap $ops]
planted_run overlap $config $bad {min_gap_ss}
