# Pin-grid rule of the template (docs/template.md): every signal pin's li1 holds an mcon
# (0.17 x 0.17) centred on a horizontal met1 track, y = 0.17 + 0.34 k, so that the router reaches
# it with a via on a preferred-direction met1 track. Read from the LEF (the union of a pin's li1
# rectangles, as the router sees it); the x of the mcon is free, on the 5 nm grid.
# usage: tclsh flow/pingrid.tcl file.lef ...   prints "pingrid ok|FAIL ...", exit 1 on FAIL
set ::mcon 0.17
set ::grid 0.005

# pins of a LEF: dict pin -> list of li1 rectangles {x0 y0 x1 y1}, signal and clock pins only
proc signal_pins {lef} {
    set f [open $lef r]; set t [read $f]; close $f
    set pins [dict create]
    foreach {- pin body} [regexp -all -inline {PIN (\S+)\n(.*?)END \1\n} $t] {
        if {![regexp {USE (SIGNAL|CLOCK)} $body]} continue
        set rects {}
        foreach {- layer rs} [regexp -all -inline {LAYER (\S+) ;\n((?:\s+RECT [^\n]*\n)*)} $body] {
            if {$layer ne "li1"} continue
            foreach {- a b c d} [regexp -all -inline {RECT (\S+) (\S+) (\S+) (\S+) ;} $rs] { lappend rects [list $a $b $c $d] }
        }
        dict set pins $pin $rects
    }
    return $pins
}

# is the box {x0 y0 x1 y1} covered by the union of rects? (tested on the grid of all rect edges)
proc covered {box rects} {
    lassign $box x0 y0 x1 y1
    set xs [list $x0 $x1]; set ys [list $y0 $y1]
    foreach r $rects {
        lassign $r a b c d
        foreach x [list $a $c] { if {$x > $x0 && $x < $x1} { lappend xs $x } }
        foreach y [list $b $d] { if {$y > $y0 && $y < $y1} { lappend ys $y } }
    }
    set xs [lsort -real -unique $xs]; set ys [lsort -real -unique $ys]
    foreach xa [lrange $xs 0 end-1] xb [lrange $xs 1 end] {
        foreach ya [lrange $ys 0 end-1] yb [lrange $ys 1 end] {
            set cx [expr {($xa+$xb)/2.0}]; set cy [expr {($ya+$yb)/2.0}]
            set in 0
            foreach r $rects {
                lassign $r a b c d
                if {$cx > $a && $cx < $c && $cy > $b && $cy < $d} { set in 1; break }
            }
            if {!$in} { return 0 }
        }
    }
    return 1
}

# an mcon centre {x y} on a horizontal met1 track inside the pin, or ""; searched over the pin's
# bounding box, since a position may span several of its rectangles; x on the 5 nm grid and the
# box rounded to it (no floating-point slivers)
proc track_position {rects} {
    set h [expr {$::mcon/2.0}]
    set a [tcl::mathfunc::min {*}[lmap r $rects {lindex $r 0}]]
    set b [tcl::mathfunc::min {*}[lmap r $rects {lindex $r 1}]]
    set c [tcl::mathfunc::max {*}[lmap r $rects {lindex $r 2}]]
    set d [tcl::mathfunc::max {*}[lmap r $rects {lindex $r 3}]]
    for {set k 0} {$k < 9} {incr k} {
        set y [expr {0.17 + 0.34*$k}]
        if {$y - $h < $b - 1e-9 || $y + $h > $d + 1e-9} continue
        for {set i 0} {$a + $i*$::grid + 2*$h <= $c + 1e-9} {incr i} {
            set x0 [format %.4f [expr {$a + $i*$::grid}]]
            set box [list $x0 [format %.4f [expr {$y-$h}]] [format %.4f [expr {$x0+2*$h}]] [format %.4f [expr {$y+$h}]]]
            if {[covered $box $rects]} { return [list [format %.4f [expr {$x0+$h}]] [format %.4f $y]] }
        }
    }
    return ""
}

if {[info script] eq $argv0} {
    set bad 0
    set n 0
    foreach lef $argv {
        dict for {pin rects} [signal_pins $lef] {
            incr n
            if {[track_position $rects] eq ""} {
                puts "pingrid FAIL [file tail $lef] $pin: no mcon position on a horizontal met1 track (y = 0.17 + 0.34k) inside its li1"
                set bad 1
            }
        }
    }
    if {!$bad} { puts "pingrid ok $n signal pins in [llength $argv] LEF files, each with an mcon position on a horizontal met1 track" }
    exit $bad
}
