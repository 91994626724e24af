# Writes parent .mag cells that place a cell between our taps and in an abutment array
# with itself, our tap and kit cells (row 2 flipped about the shared rail).
# usage: tclsh flow/arrange.tcl CELL_MAG TAP_MAG OUTDIR
# writes OUTDIR/<cell>_taps.mag and OUTDIR/<cell>_array.mag

proc mag_width {magfile} {
    set f [open $magfile r]; set text [read $f]; close $f
    if {![regexp {FIXED_BBOX\s+(-?\d+)\s+-?\d+\s+(-?\d+)} $text -> x0 x1]} {
        error "no FIXED_BBOX in $magfile"
    }
    return [expr {$x1 - $x0}]
}

proc kit_mag {name} {
    return [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd mag $name.mag]
}

# Latch-up (LU.2/LU.3): every diffusion within 15 um of a tap. A tap is inserted before any
# cell that would make the run since the last tap longer than 28 um (5600 units), the tap
# pitch the ORFS sky130hd flow uses (tapcell distance 14 um each side).
set ::tap_run_limit 5600
proc with_taps {cells widths tap} {
    set out {}
    set run 0
    foreach item $cells {
        set cell [lindex $item 0]
        set w [dict get $widths $cell]
        if {$cell eq $tap} {
            set run 0
        } elseif {$run > 0 && $run + $w > $::tap_run_limit} {
            lappend out [list $tap 0]
            set run 0
        }
        if {$cell ne $tap} { incr run $w }
        lappend out $item
    }
    return $out
}

# row k (0-based): list of {cell mirrorx}; odd rows are flipped about their lower rail
proc row_uses {cells widths k idx_var} {
    upvar $idx_var idx
    set x 0
    set text ""
    foreach item $cells {
        lassign $item cell mx
        set w [dict get $widths $cell]
        set a [expr {$mx ? -1 : 1}]
        set c [expr {$mx ? $x + $w : $x}]
        if {$k % 2} {
            set t "$a 0 $c 0 -1 [expr {544*($k+1)}]"
        } else {
            set t "$a 0 $c 0 1 [expr {544*$k}]"
        }
        append text "use $cell u[incr idx]\ntimestamp 0\ntransform $t\nbox 0 0 $w 544\n"
        incr x $w
    }
    return $text
}

proc write_parent {path rows widths tap} {
    set text "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n"
    set idx 0
    set k 0
    foreach r $rows {
        append text [row_uses [with_taps $r $widths $tap] $widths $k idx]
        incr k
    }
    append text "<< end >>\n"
    set f [open $path w]; puts -nonewline $f $text; close $f
}

proc arrange {cellmag tapmag outdir} {
    set cell [file rootname [file tail $cellmag]]
    set tap [file rootname [file tail $tapmag]]
    set kit sky130_fd_sc_hd__inv_1
    set widths [dict create $cell [mag_width $cellmag] $tap [mag_width $tapmag] \
                    $kit [mag_width [kit_mag $kit]]]
    file mkdir $outdir
    write_parent [file join $outdir ${cell}_taps.mag] \
        [list [list [list $tap 0] [list $cell 0] [list $tap 0]]] $widths $tap
    write_parent [file join $outdir ${cell}_array.mag] [list \
        [list [list $tap 0] [list $kit 0] [list $cell 0] [list $cell 0] [list $kit 0] [list $cell 1] [list $tap 0]] \
        [list [list $tap 0] [list $cell 0] [list $cell 1] [list $kit 0] [list $cell 0] [list $kit 0] [list $tap 0]] \
        [list [list $tap 0] [list $cell 1] [list $kit 0] [list $cell 0] [list $tap 0]] ] $widths $tap
}

if {[info script] eq $argv0} { arrange {*}$argv }
