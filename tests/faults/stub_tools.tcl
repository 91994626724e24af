# A broken tool is never a pass: make check's damage stage, run in a copy of the tracked sources
# with one tool replaced by a stub that exits 1 and prints nothing (first on PATH), must report
# the damage it needs that tool to catch as MISSED, and the planted lab fault likewise.
#   klayout -> spacing.klayout, netgen -> contact.lvs, ngspice -> swap.func (inpulse__ssaspl_1),
#   ngspice -> lab 04's planted narrow pulse
# prints "stub_<tool>_<case> ok|FAIL <detail>" lines
set repo [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $repo
set cell inpulse__ssaspl_1
set base [file normalize build/stubtest]

# a copy of the tracked files (as they are in the working tree) in dir/repo
proc source_copy {dir} {
    file delete -force $dir
    file mkdir $dir/repo
    exec sh -c "git ls-files -z | tar --null -T - -cf - | tar -xf - -C [list $dir/repo]"
    return $dir/repo
}

proc stub_bin {dir tool} {
    file mkdir $dir/bin
    set f [open $dir/bin/$tool w]; puts $f "#!/bin/sh\nexit 1"; close $f
    file attributes $dir/bin/$tool -permissions 0755
    return $dir/bin
}

# runs a make target (or a tclsh script) in the copy with the stub first on PATH; the first line
# of the file it writes
proc run_stubbed {copy bin what target} {
    set env_path "$bin:$::env(PATH)"
    if {$what eq "make"} {
        catch {exec env PATH=$env_path MAKEFLAGS= make -C $copy $target 2>@1} out
        set f [file join $copy $target]
    } else {
        catch {exec env PATH=$env_path tclsh [file join $copy $target] > [file join $copy stub.out] 2>@1} out
        set f [file join $copy stub.out]
    }
    if {![file exists $f]} { return "" }
    set h [open $f r]; set lines [split [string trim [read $h]] \n]; close $h
    return [expr {$what eq "make" ? [lindex $lines 0] : [lindex [lsearch -all -inline $lines "planted *"] end]}]
}

foreach {tool kind} {klayout spacing.klayout netgen contact.lvs ngspice swap.func} {
    set dir $base/$tool
    set copy [source_copy $dir]
    set bin [stub_bin $dir $tool]
    set line [run_stubbed $copy $bin make build/faults/$cell/$kind.txt]
    set ok [expr {$line ne "" && ![regexp { caught } $line]}]
    puts "stub_${tool}_$kind [expr {$ok ? "ok" : "FAIL"}] $tool a stub that exits 1: [expr {$line eq "" ? "no result line" : $line}]"
}
set dir $base/ngspice_planted
set copy [source_copy $dir]
set line [run_stubbed $copy [stub_bin $dir ngspice] tclsh labs/04_pgen/planted.tcl]
set ok [expr {[regexp {^planted \S+ MISSED} $line]}]
puts "stub_ngspice_planted [expr {$ok ? "ok" : "FAIL"}] ngspice a stub that exits 1, lab 04's planted narrow pulse: [expr {$line eq "" ? "no result line" : $line}]"
