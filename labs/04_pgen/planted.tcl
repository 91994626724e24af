# Planted fault for lab 4: the reference with its delay chain shortened must fail the grader's
# margin item (pulse_width_ss). The damaged copy (build/faults/inpulse__pgen_1/planted_narrow/)
# gets a met1 jumper with two li1-met1 contacts (mcon) from the CLK pin pad (x 2.805 .. 2.975 um)
# to the d2 column (output of the second, long-pfet inverter, x 5.055 .. 5.225 um), at y 1.105 ..
# 1.275 um. d2 then follows CLK at once: the first two stages of the three-inverter chain are
# bypassed, the NAND sees CLK delayed by one inverter, and the pulse shrinks far below the SSASPL
# minimum. (LVS fails as well; the margin item must score 0 with a message naming the margin.)
# usage: tclsh labs/04_pgen/planted.tcl   prints "planted narrow_pulse caught|MISSED ..."
source [file join [file dirname [file normalize [info script]]] .. .. flow planted.tcl]
source [file join [file dirname [file normalize [info script]]] pulse.tcl]
set config {
    lab 04p cell inpulse__pgen_1
    margin_name pulse_width_ss margin_proc pgen_width_ss margin_unit ns margin_band {0.561 2.5}
    kit_ref {sky130_fd_sc_hd__dlygate4sd3_1+sky130_fd_sc_hd__and2b_2 15}
}
set ops {}
foreach {layer x0 y0 x1 y1} {
    viali 2.805 1.105 2.975 1.275
    viali 5.055 1.105 5.225 1.275
    metal1 2.745 1.075 5.285 1.305
} { lappend ops [list paint $layer {*}[lmap v [list $x0 $y0 $x1 $y1] {expr {round($v*200)}}]] }
set bad [damaged_copy [file join $::repo cells inpulse__pgen_1 inpulse__pgen_1.mag] planted_narrow $ops]
planted_run narrow_pulse $config $bad {pulse_width_ss}
