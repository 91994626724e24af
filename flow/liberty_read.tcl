# Small reader for our own Liberty files (the format flow/char writes).
proc lib_text {path} { set f [open $path r]; set t [read $f]; close $f; return $t }

# text of the group that starts at index i (from its opening brace to the matching close)
proc group_at {text i} {
    set open [string first "\{" $text $i]
    set depth 0
    for {set k $open} {$k < [string length $text]} {incr k} {
        set ch [string index $text $k]
        if {$ch eq "\{"} { incr depth } elseif {$ch eq "\}"} { incr depth -1; if {$depth == 0} break }
    }
    return [string range $text $open $k]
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
