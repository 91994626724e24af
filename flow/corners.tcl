source [file join [file dirname [file normalize [info script]]] spiceinit.tcl]
# Process corners used by every simulation in the project.
# Model libraries. Timing numbers (Liberty, margins, labs' margin items) use
# libs.tech/ngspice/sky130.lib.spice, whose ss agrees with the kit's Liberty (the combined
# library's ss is 8-18 % fast, ../shared/notes). It takes 11-13 s to load, so every bench loads it
# once per session and loops inside ngspice. The pass/fail function tests (flow/func.tcl) use
# libs.tech/combined/sky130.lib.spice, which loads in ~3 s: its ss is the same process corner,
# slightly faster, and a function test only asks for the right logic levels and swings.
set ::corners {
    tt {section tt temp 25  vdd 1.80 lib tt_025C_1v80}
    ss {section ss temp 100 vdd 1.60 lib ss_100C_1v60}
    ff {section ff temp -40 vdd 1.95 lib ff_n40C_1v95}
    sf {section sf temp 25  vdd 1.80 lib sf_025C_1v80}
    fs {section fs temp 25  vdd 1.80 lib fs_025C_1v80}
}
proc corner {name key} { return [dict get $::corners $name $key] }

# kind: ngspice (timing) or combined (function tests)
proc model_lib {{kind ngspice}} {
    return [file join $::env(PDK_ROOT) sky130A libs.tech $kind sky130.lib.spice]
}

# the kit's ngspice init in a run folder (ngspice reads .spiceinit from its cwd), one thread
proc prepare_run_dir {dir {kind ngspice}} {
    file mkdir $dir
    write_spiceinit [file join $::env(PDK_ROOT) sky130A libs.tech $kind spinit] $dir
}

# ports of the first .subckt line of a netlist, in order
proc subckt_ports {netlist cell} {
    set f [open $netlist r]; set text [read $f]; close $f
    set text [string map {"\n+" " "} $text]
    if {![regexp -line "^\\.subckt\\s+$cell\\s+(.*)\$" $text -> ports]} {
        error "no .subckt $cell in $netlist"
    }
    return [regexp -all -inline {\S+} $ports]
}
