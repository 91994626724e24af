# Abutment arrays of issue 13, as a placer builds rows: taps only where the run since the last
# tap would pass 27 um (a cell's own tap columns count as taps), checked with Magic's full DRC and
# the kit's KLayout deck (feol, beol, offgrid).
#   ours: every ordered pair of our cells (the tap included) side by side: a row walks a
#         sequence in which every ordered pair is adjacent once (de Bruijn, order 2); four rows,
#         normal and flipped about a shared rail: all cells as drawn, every second cell mirrored
#         (MY) starting with the first and with the second, and as drawn again
#   kit:  every cell of ours between twenty sky130_fd_sc_hd cells (flow/pairs_kit.txt lists
#         them and why), each kit cell once on its left and once on its right, in a normal row
#         and, mirrored, in a flipped one
# A tap that must go between two cells repeats the cell before it after the tap, so no pair is
# lost; the arrays are checked to hold every pair they must.
# usage: see the end; works in build/pairs/<which>/, writes build/pairs/<which>.txt
source [file join [file dirname [file normalize [info script]]] checks.tcl]

set ::pair_run_limit 5400   ;# 27 um in Magic units

proc our_cells {} {
    return [concat [lsort [lmap d [glob -type d [file join $::repo cells *]] {file tail $d}]] inpulse__tap_1]
}
# cells replaced by other layouts (a damaged or earlier copy: the test of this check)
set ::replaced [dict create]
proc cell_mag {cell} {
    if {[dict exists $::replaced $cell]} { return [dict get $::replaced $cell] }
    if {[string match sky130_fd_sc_hd__* $cell]} { return [kit_mag $cell] }
    if {$cell eq "inpulse__tap_1"} { return [file join $::repo tech $cell.mag] }
    return [file join $::repo cells $cell $cell.mag]
}

# {left right}: the run (Magic units) from the cell's left edge to its first tap diffusion and
# from its last tap diffusion to its right edge; a cell without taps runs its whole width
proc tap_runs {cell} {
    set mag [cell_mag $cell]
    set w [mag_width $mag]
    set f [open $mag r]; set lines [split [read $f] \n]; close $f
    set cur ""; set x0 ""; set x1 ""
    foreach l $lines {
        if {[regexp {^<< (\S+) >>} $l -> cur]} continue
        if {$cur in {psubdiff nsubdiff psubdiffcont nsubdiffcont} && [regexp {^rect (\S+) \S+ (\S+)} $l -> a c]} {
            if {$x0 eq "" || $a < $x0} { set x0 $a }
            if {$x1 eq "" || $c > $x1} { set x1 $c }
        }
    }
    if {$x0 eq ""} { return [list $w $w] }
    return [list $x0 [expr {$w - $x1}]]
}

# order-2 de Bruijn sequence over 0..n-1 (every ordered pair once, cyclically)
proc de_bruijn {n} {
    set a [lrepeat [expr {2*$n + 1}] 0]
    set seq {}
    proc db_step {t p n} {
        upvar a a seq seq
        if {$t > 2} {
            if {2 % $p == 0} { foreach i [lseq_ 1 $p] { lappend seq [lindex $a $i] } }
            return
        }
        lset a $t [lindex $a [expr {$t - $p}]]
        db_step [expr {$t + 1}] $p $n
        for {set j [expr {[lindex $a [expr {$t - $p}]] + 1}]} {$j < $n} {incr j} {
            lset a $t $j
            db_step [expr {$t + 1}] $t $n
        }
    }
    db_step 1 1 $n
    return $seq
}
proc lseq_ {a b} { set l {}; for {set i $a} {$i <= $b} {incr i} { lappend l $i }; return $l }

# {left right has_taps} runs of an item as placed (a mirrored cell's runs swap)
proc item_runs {item} {
    lassign $item cell mx
    lassign [tap_runs $cell] l r
    set w [mag_width [cell_mag $cell]]
    if {$mx} { lassign [list $r $l] l r }
    return [list $l $r [expr {!($l == $w && $r == $w)}] $w]
}

# run since the last tap after placing item, from the run before it
proc run_after {run item} {
    lassign [item_runs $item] l r taps w
    return [expr {$taps ? $r : $run + $w}]
}

# a row of {cell mirror} items with taps where a placer would put them (before a cell whose
# diffusion up to its own first tap would end farther than the run limit from the last tap); a
# tap that falls between two cells is followed by the cell before it again, so that their pair
# stays adjacent
proc tapped_row {items tap} {
    set out [list [list $tap 0]]
    set run 0
    set prev ""
    foreach item $items {
        if {[lindex $item 0] eq $tap} { lappend out $item; set run 0; set prev ""; continue }
        if {$run + [lindex [item_runs $item] 0] > $::pair_run_limit} {
            lappend out [list $tap 0]
            set run 0
            if {$prev ne ""} { lappend out $prev; set run [run_after 0 $prev] }
            if {$run + [lindex [item_runs $item] 0] > $::pair_run_limit} { error "[lindex $prev 0] and [lindex $item 0] do not fit between two taps" }
        }
        lappend out $item
        set run [run_after $run $item]
        set prev $item
    }
    lappend out [list $tap 0]
    return $out
}

# the ordered pairs {left right} of adjacent items of the rows, orientation included
proc adjacent_pairs {rows} {
    set pairs [dict create]
    foreach row $rows {
        foreach a [lrange $row 0 end-1] b [lrange $row 1 end] { dict set pairs [list $a $b] 1 }
    }
    return $pairs
}

proc rows_ours {} {
    set cells [our_cells]
    set seq [de_bruijn [llength $cells]]
    lappend seq [lindex $seq 0]
    set names [lmap i $seq {lindex $cells $i}]
    set plain [lmap c $names {list $c 0}]
    set i 0; set alt0 [lmap c $names {list $c [expr {[incr i] % 2 == 0}]}]
    set i 0; set alt1 [lmap c $names {list $c [expr {[incr i] % 2 == 1}]}]
    return [list $plain $alt0 $alt1 $plain]
}

# every ordered pair of our cells as drawn, and with the right one mirrored
proc required_ours {} {
    set req {}
    foreach a [our_cells] { foreach b [our_cells] {
        lappend req [list [list $a 0] [list $b 0]] [list [list $a 0] [list $b 1]]
    } }
    return $req
}

proc kit_neighbours {} {
    set f [open [file join $::flowdir pairs_kit.txt] r]; set lines [split [read $f] \n]; close $f
    return [lmap l $lines {expr {[regexp {^(sky130_fd_sc_hd__\S+)} $l -> k] ? $k : [continue]}}]
}

proc rows_kit {} {
    set kit [kit_neighbours]
    set rows {}
    foreach c [lrange [our_cells] 0 end-1] {
        foreach mx {0 1} {
            set row {}
            foreach k $kit { lappend row [list $k 0] [list $c $mx] }
            lappend row [list [lindex $kit 0] 0]
            lappend rows $row
        }
    }
    return $rows
}

proc required_kit {} {
    set req {}
    foreach c [lrange [our_cells] 0 end-1] { foreach k [kit_neighbours] { foreach mx {0 1} {
        lappend req [list [list $k 0] [list $c $mx]] [list [list $c $mx] [list $k 0]]
    } } }
    return $req
}

proc run_pairs {which {tag ""}} {
    # one folder per array: ours and kit run side by side under make -j
    set dir [file join $::repo build pairs$tag $which]
    file mkdir $dir
    set tap inpulse__tap_1
    set rows [lmap r [rows_$which] {tapped_row $r $tap}]
    set have [adjacent_pairs $rows]
    set missing [lmap p [required_$which] {expr {[dict exists $have $p] ? [continue] : $p}}]
    # the parent finds every cell of ours beside it (kit cells through the kit's paths)
    foreach c [our_cells] { file copy -force [cell_mag $c] $dir }
    set widths [dict create]
    foreach r $rows { foreach item $r { dict set widths [lindex $item 0] [mag_width [cell_mag [lindex $item 0]]] } }
    set ::tap_run_limit 1000000000 ;# the rows carry their taps already
    write_parent [file join $dir ${which}_pairs.mag] $rows $widths $tap
    set n [tcl::mathop::+ {*}[lmap r $rows {llength $r}]]
    set wmax [tcl::mathfunc::max {*}[lmap r $rows {tcl::mathop::+ {*}[lmap i $r {dict get $widths [lindex $i 0]}]}]]
    set size "[llength $rows] rows, $n cells, [format %.1f [expr {$wmax*0.005}]] x [format %.2f [expr {[llength $rows]*2.72}]] um"
    set lines [list "pairs_${which}_complete [expr {[llength $missing] ? "FAIL [llength $missing] pairs missing, first [lindex $missing 0]" : "ok [dict size $have] adjacent pairs, every required one of [llength [required_$which]]"}]"]
    set mag [file join $dir $which.mag]
    set t0 [clock milliseconds]
    lassign [check_magic_drc $mag $dir pairs] st detail
    lappend lines "pairs_${which}_magic $st $detail; $size ([format %.1f [expr {([clock milliseconds]-$t0)/1000.0}]] s)"
    set t0 [clock milliseconds]
    lassign [check_klayout_drc $mag $dir pairs] st detail
    lappend lines "pairs_${which}_klayout $st $detail; $size ([format %.1f [expr {([clock milliseconds]-$t0)/1000.0}]] s)"
    set f [open [file join [file dirname $dir] $which.txt] w]; puts $f [join $lines \n]; close $f
    puts [join $lines \n]
}

# usage: tclsh flow/pairs.tcl ours|kit [layout.mag ...]   (layouts that replace our cells of the
# same name, checked in build/pairs_replaced/)
if {[info script] eq $argv0} {
    foreach m [lrange $argv 1 end] { dict set ::replaced [file rootname [file tail $m]] [file normalize $m] }
    run_pairs [lindex $argv 0] [expr {[llength $argv] > 1 ? "_replaced" : ""}]
}
