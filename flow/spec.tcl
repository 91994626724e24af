# Reading cells/<cell>/spec.tcl (a Tcl file that fills the dict `spec`).
proc load_spec {cell} {
    set path [file join cells $cell spec.tcl]
    set spec [dict create]
    source $path
    dict set spec dir [file dirname $path]
    return $spec
}
proc spec_dir {spec} { return [dict get $spec dir] }
proc spec_get {spec key default} {
    if {[dict exists $spec $key]} { return [dict get $spec $key] }
    return $default
}
# per-corner value, e.g. `dict set spec period {tt 2 ss 4}`; ff/sf/fs fall back to tt
proc spec_corner {spec key corner {default ""}} {
    set defaults {period {tt 2 ss 4 ff 2 sf 2 fs 2}}
    set d [spec_get $spec $key [expr {[dict exists $defaults $key] ? [dict get $defaults $key] : {}}]]
    if {[dict exists $d $corner]} { return [dict get $d $corner] }
    if {[dict exists $d tt]} { return [dict get $d tt] }
    return $default
}
