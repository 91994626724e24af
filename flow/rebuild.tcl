# Rebuild a cell from its source: runs its placement script (cells/<cell>/place.tcl, or
# tech/place_tap.tcl for the tap) in Magic with the output sent to a build folder, and compares
# the written .mag with the committed one, line by line, the timestamp line excepted.
# usage: tclsh flow/rebuild.tcl <cell> [script]   (script: a placement script to run instead,
#        e.g. a damaged copy; it must source flow/draw.tcl by an absolute path)
# prints "rebuild ok|FAIL <detail>", exit 1 on FAIL
set repo [file dirname [file dirname [file normalize [info script]]]]
cd $repo

proc source_of {cell} {
    if {$cell eq "inpulse__tap_1"} { return [list tech/place_tap.tcl tech/$cell.mag] }
    return [list cells/$cell/place.tcl cells/$cell/$cell.mag]
}

proc mag_lines {path} {
    set f [open $path r]; set lines [split [read $f] \n]; close $f
    return [lsearch -all -inline -not -regexp $lines {^timestamp }]
}

# first differing line of two line lists: {index a b}, or "" when equal
proc first_difference {a b} {
    set n [expr {max([llength $a], [llength $b])}]
    for {set i 0} {$i < $n} {incr i} {
        if {[lindex $a $i] ne [lindex $b $i]} { return [list $i [lindex $a $i] [lindex $b $i]] }
    }
    return ""
}

lassign $argv cell script
lassign [source_of $cell] place committed
if {$script eq ""} { set script $place }
set out [file join build rebuild $cell]
file delete -force $out
file mkdir $out
set env(CELL_OUT) [file normalize $out]
set rc [catch {exec magic -dnull -noconsole -rcfile $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $script > $out/magic.log 2>@1}]
set built [file join $out $cell.mag]
if {![file exists $built]} { puts "rebuild FAIL $script wrote no $cell.mag (see $out/magic.log)"; exit 1 }
set d [first_difference [mag_lines $built] [mag_lines $committed]]
if {$d ne ""} {
    lassign $d i a b
    puts "rebuild FAIL $committed differs from what $script writes: line [expr {$i+1}] (timestamp aside) is '$b', rebuilt '$a'"
    exit 1
}
puts "rebuild ok $committed equals what $script writes (timestamp aside)"
