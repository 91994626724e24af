# Extraction does not depend on the environment it runs in (flow/netlist.tcl sort_ext_caps).
# Magic wrote the coupling capacitors of a .ext in an order that followed the run's memory layout,
# and extresist summed them in that order: sub4_1 extracted with 40 or with 120 more environment
# variables (address randomization off, so the layout follows the environment alone) gave
# 0.09594f or 0.09595f on one node. Here:
#   ext_sort_unit       two orders of the same cap lines sort to one text, other lines in place
#   ext_sort_damaged    the same with the sort replaced by the identity must differ
#   extract_env_unsorted without the sort, Magic's .ext differs between some of five environments
#   extract_env         sub4_1 extracted by flow/extract.tcl under the five: one .ext, one netlist
# usage: tclsh tests/extract_env.tcl -> one "<name> ok|FAIL detail" line each
set repo [file dirname [file dirname [file normalize [info script]]]]
cd $repo
source flow/netlist.tcl
source flow/guard.tcl

proc report {name ok detail} { puts "$name [expr {$ok ? "ok" : "FAIL"}] $detail" }

set a "timestamp 0\nnode \"A\" 1 2 0 0\ncap \"B\" \"A\" 2.5\ncap \"A\" \"C\" 1.5\nnode \"B\" 1 2 0 0\ncap \"C\" \"B\" 0.5\ncap \"D\" \"A\" 1.5\n"
set b "timestamp 0\nnode \"A\" 1 2 0 0\ncap \"D\" \"A\" 1.5\ncap \"C\" \"B\" 0.5\nnode \"B\" 1 2 0 0\ncap \"B\" \"A\" 2.5\ncap \"A\" \"C\" 1.5\n"
set sa [ext_caps_sorted_text $a]
set sb [ext_caps_sorted_text $b]
set kept 1
foreach la [split $a \n] ls [split $sa \n] {
    if {![string match "cap *" $la] && $la ne $ls} { set kept 0 }
}
set values [lmap l [split $sa \n] {expr {[string match "cap *" $l] ? [lindex $l end] : [continue]}}]
report ext_sort_unit [expr {$sa eq $sb && $kept && [lsort [split $sa \n]] eq [lsort [split $a \n]] && $values eq {0.5 1.5 1.5 2.5}}] \
    "two orders of four cap lines (two of equal value) sort to one text, smallest value first; node lines in their places"
rename ext_caps_sorted_text ext_caps_sorted_text_real
proc ext_caps_sorted_text {text} { return $text }
report ext_sort_damaged [expr {[ext_caps_sorted_text $a] ne [ext_caps_sorted_text $b]}] \
    "with the sort replaced by the identity the two orders stay different"
rename ext_caps_sorted_text ""
rename ext_caps_sorted_text_real ext_caps_sorted_text

set cell inpulse__sub4_1
set arch [exec uname -m]
set rc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set work build/extract_env
file delete -force $work; file mkdir $work

# flow/extract.tcl without the sort (a damaged copy, made here and never committed)
proc unsorted_script {} {
    set f [open flow/extract.tcl r]; set t [read $f]; close $f
    set line "sort_ext_caps \[file join \$out \$top.ext\]\n"
    if {[string first $line $t] < 0} { error "flow/extract.tcl has no sort_ext_caps line" }
    set t [string map [list $line "" {[file dirname [info script]]} "{[file normalize flow]}"] $t]
    set out [file join $::work extract_unsorted.tcl]
    set f [open $out w]; puts -nonewline $f $t; close $f
    return $out
}

# extract the cell with n more environment variables, address randomization off; returns the
# md5 of the .ext and of the .pex.spice
proc extract_with {script n} {
    set out [file join $::work [file rootname [file tail $script]]_$n]
    file mkdir $out
    set vars {}
    for {set i 1} {$i <= $n} {incr i} { lappend vars INPULSE_PAD$i=$i }
    catch {exec env {*}$vars MAG=cells/$::cell/$::cell.mag "MAGPATH=tech cells/$::cell" OUTDIR=$out \
        timeout $::hang_guard setarch $::arch -R magic -dnull -noconsole -rcfile $::rc $script > $out/log 2>@1}
    lmap x {ext pex.spice} {
        set p [file join $out $::cell.$x]
        expr {[file exists $p] ? [lindex [exec md5sum $p] 0] : "none"}
    }
}

set sizes {0 40 80 160 320}
set unsorted [lmap n $sizes {lindex [extract_with [unsorted_script] $n] 0}]
set orders [lsort -unique $unsorted]
report extract_env_unsorted [expr {"none" ni $unsorted && [llength $orders] > 1}] \
    "without the sort, Magic's $cell.ext with $sizes more environment variables: [llength $orders] different files (more than one needed)"
set sorted [lmap n $sizes {extract_with flow/extract.tcl $n}]
set exts [lsort -unique [lmap r $sorted {lindex $r 0}]]
set pexs [lsort -unique [lmap r $sorted {lindex $r 1}]]
report extract_env [expr {"none" ni [concat $exts $pexs] && [llength $exts] == 1 && [llength $pexs] == 1}] \
    "flow/extract.tcl, $cell with $sizes more environment variables: .ext [join $exts {, }]; .pex.spice [join $pexs {, }] (one of each needed)"
