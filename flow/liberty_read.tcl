# Small reader for our own Liberty files (the format flow/char writes).
proc lib_text {path} { set f [open $path r]; set t [read $f]; close $f; return $t }

# {open close}: the indices of the braces of the group that starts at or after index i
proc group_span {text i} {
    set open [string first "\{" $text $i]
    set depth 0
    for {set k $open} {$k < [string length $text]} {incr k} {
        set ch [string index $text $k]
        if {$ch eq "\{"} { incr depth } elseif {$ch eq "\}"} { incr depth -1; if {$depth == 0} break }
    }
    return [list $open $k]
}

# text of the group that starts at index i (from its opening brace to the matching close)
proc group_at {text i} {
    return [string range $text {*}[group_span $text $i]]
}

proc pin_group {text pin} {
    set i [string first "pin (\"$pin\")" $text]
    if {$i < 0} { return "" }
    return [group_at $text $i]
}

# timing group in a pin with the given related pin and timing type
proc timing_group {pintext related type} {
    set i 0
    while {[set i [string first "timing ()" $pintext $i]] >= 0} {
        set g [group_at $pintext $i]
        if {[regexp "related_pin : \"$related\"" $g] && [regexp "timing_type : \"$type\"" $g]} { return $g }
        incr i
    }
    return ""
}

# value at (row, col) of a table (cell_rise, rise_constraint, ...) inside a group
# text inside the braces of the named table of a group ("" when it has none)
proc table_body {group table} {
    if {![regexp "$table \\(\[^)\]*\\) \\{(.*?)\\}" $group -> body]} { return "" }
    return $body
}

proc table_value {group table row {col 0}} {
    if {[set body [table_body $group $table]] eq ""} { return "" }
    if {[regexp {values\((.*)\)} $body -> vals]} {
        set rows [regexp -all -inline {"[^"]+"} $vals]
        set r [split [string trim [lindex $rows $row] \"] ,]
        return [string trim [lindex $r $col]]
    }
    return ""
}

proc lib_scalar {text key} {
    if {[regexp "\\s$key : (\[-0-9.eE+\]+);" $text -> v]} { return $v }
    return ""
}

# a Liberty table as {index_1 index_2 rows} (index_2 {} for a one-dimensional table)
proc lib_table {group table} {
    set body [table_body $group $table]
    if {$body eq ""} { return "" }
    regexp {index_1\("([^"]*)"\)} $body -> i1
    set i2 ""
    regexp {index_2\("([^"]*)"\)} $body -> i2
    regexp {values\((.*)\)} $body -> vals
    set rows [lmap r [regexp -all -inline {"[^"]+"} $vals] {lmap x [split [string trim $r \"] ,] {string trim $x}}]
    return [list [lmap x [split $i1 ,] {string trim $x}] [lmap x [split $i2 ,] {string trim $x}] $rows]
}

# position of x on an index: {k w} with x = (1-w)*idx[k] + w*idx[k+1] (extrapolated at the ends)
proc index_pos {idx x} {
    set n [llength $idx]
    if {$n == 1} { return {0 0.0} }
    set k 0
    while {$k < $n-2 && $x > [lindex $idx $k+1]} { incr k }
    set x0 [lindex $idx $k]; set x1 [lindex $idx $k+1]
    return [list $k [expr {($x - $x0)/($x1 - $x0)}]]
}

# the table's value at (x1, x2) as STA interpolates it
proc table_at {tb x1 {x2 ""}} {
    lassign $tb i1 i2 rows
    lassign [index_pos $i1 $x1] a wa
    if {![llength $i2]} {
        set row [lindex $rows 0]
        if {[llength $i1] == 1} { return [lindex $row 0] }
        return [expr {(1-$wa)*[lindex $row $a] + $wa*[lindex $row $a+1]}]
    }
    lassign [index_pos $i2 $x2] b wb
    set a1 [expr {min($a+1, [llength $i1]-1)}]
    set b1 [expr {min($b+1, [llength $i2]-1)}]
    set v00 [lindex $rows $a $b]; set v01 [lindex $rows $a $b1]
    set v10 [lindex $rows $a1 $b]; set v11 [lindex $rows $a1 $b1]
    return [expr {(1-$wa)*((1-$wb)*$v00 + $wb*$v01) + $wa*((1-$wb)*$v10 + $wb*$v11)}]
}
