# The DRC gates at their limits: width and spacing on li1, met1, poly and diffusion, one grid step
# (5 nm) under the rule (each alone in a cell: Magic full DRC and the kit's KLayout deck must name
# that rule) and exactly at the rule (all in one cell: both decks must report 0 errors). The
# shapes are long enough to meet every area rule; the diffusions sit beside a substrate tap.
# prints one "drc_<layer>_<rule>_<magic|klayout> ok|FAIL <detail>" line per case
set repo [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $repo
source flow/checks.tcl
set dir [file normalize build/drc_limits]
file delete -force $dir
file mkdir $dir

# layer (Magic type), width rule, spacing rule (internal units of 5 nm), the rule names
# {Magic's, KLayout's} for width and for spacing
set ::cases {
    li1  locali     34 34 {li.1 li.1}       {li.3 li.3}
    met1 metal1     28 28 {met1.1 m1.1}     {met1.2 m1.2}
    poly poly       30 42 {poly.1a poly.1a} {poly.2 poly.2}
    diff ndiffusion 30 54 {diff/tap.1 difftap.1_a} {diff/tap.3 difftap.3}
}
set ::len 140   ;# 0.70 um long: above every minimum area at the narrowest width

# rects {x0 y0 x1 y1} of one case at x: a line of width w, or two lines w wide s apart
proc case_rects {x w s kind} {
    set y0 100
    set y1 [expr {$y0 + $::len}]
    if {$kind eq "width"} { return [list [list $x $y0 [expr {$x + $w}] $y1]] }
    return [list [list $x $y0 [expr {$x + $w}] $y1] [list [expr {$x + $w + $s}] $y0 [expr {$x + 2*$w + $s}] $y1]]
}

# a .mag of the given {layer rects} items, with a substrate tap 3 um to the right of the last shape
proc write_mag {path items} {
    set by [dict create]
    set xmax 0
    foreach {layer rects} $items {
        foreach r $rects { dict lappend by $layer $r; set xmax [expr {max($xmax, [lindex $r 2])}] }
    }
    set tx [expr {$xmax + 600}]
    dict lappend by psubdiff [list $tx 100 [expr {$tx + 34}] 240]
    dict lappend by psubdiffcont [list $tx 153 [expr {$tx + 34}] 187]
    dict lappend by locali [list $tx 130 [expr {$tx + 34}] 210]
    set t "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n"
    dict for {layer rects} $by {
        append t "<< $layer >>\n"
        foreach r $rects { append t "rect [join $r]\n" }
    }
    append t "<< end >>\n"
    set f [open $path w]; puts -nonewline $f $t; close $f
}

proc magic_rules {rpt} {
    if {![file exists $rpt]} { return "" }
    set f [open $rpt r]; set t [read $f]; close $f
    return [regexp -all -inline {\(([^()]+)\)\n} $t]
}

proc run_decks {name} {
    set mag [file join $::dir $name.mag]
    set rpt [file join $::dir $name.drc]
    magic_run magic_drc.tcl $mag $rpt
    set mn [last_count $rpt drc_errors]
    set mrules [lmap {- r} [magic_rules $rpt] {set r}]
    magic_run gds.tcl $mag [file join $::dir $name.gds]
    set kn -1; set krules {}
    if {![catch {klayout_drc [file join $::dir $name.gds] $name [file join $::dir $name.kl]} kn]} {
        set f [open [file join $::dir $name.kl] r]
        foreach l [split [read $f] \n] { if {[regexp {^\d+ (\S+)$} $l -> r]} { lappend krules $r } }
        close $f
    } else { set kn -1 }
    return [list $mn $mrules $kn $krules]
}

# the at-rule cases, all in one cell
set items {}
set x 200
foreach {tag layer w s wr sr} $::cases {
    foreach kind {width spacing} {
        lappend items $layer [case_rects $x $w $s $kind]
        set x [expr {$x + 2*$w + $s + 400}]
    }
}
write_mag [file join $dir at_rule.mag] $items
lassign [run_decks at_rule] mn mrules kn krules
puts "drc_at_rule_magic [expr {$mn == 0 ? "ok" : "FAIL"}] every width and spacing exactly at its rule: Magic $mn errors [join $mrules {, }]"
puts "drc_at_rule_klayout [expr {$kn == 0 ? "ok" : "FAIL"}] every width and spacing exactly at its rule: KLayout $kn errors [join $krules {, }]"

# the under-rule cases, one cell each
foreach {tag layer w s wr sr} $::cases {
    foreach kind {width spacing} rules [list $wr $sr] {
        set ww [expr {$kind eq "width" ? $w - 1 : $w}]
        set ss [expr {$kind eq "spacing" ? $s - 1 : $s}]
        set name ${tag}_$kind
        write_mag [file join $dir $name.mag] [list $layer [case_rects 200 $ww $ss $kind]]
        lassign [run_decks $name] mn mrules kn krules
        lassign $rules mrule krule
        set what "$tag $kind 5 nm under the rule"
        # the rule and no other (the case breaks nothing else)
        puts "drc_${name}_magic [expr {$mn > 0 && [lsort -unique $mrules] eq [list $mrule] ? "ok" : "FAIL"}] $what: Magic $mn errors ([join $mrules {, }]), must name $mrule alone"
        puts "drc_${name}_klayout [expr {$kn > 0 && [lsort -unique $krules] eq [list $krule] ? "ok" : "FAIL"}] $what: KLayout $kn errors ([join $krules {, }]), must name $krule alone"
    }
}
