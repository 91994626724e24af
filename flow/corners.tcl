# Process corners used by every simulation in the project.
# Model library: libs.tech/ngspice/sky130.lib.spice, whose ss agrees with the kit's Liberty
# (../shared/notes: the combined library's ss is 8-18 % fast). Loading it takes ~13 s, so each
# bench loads it once per session and loops inside ngspice.
set ::corners {
    tt {section tt temp 25  vdd 1.80 lib tt_025C_1v80}
    ss {section ss temp 100 vdd 1.60 lib ss_100C_1v60}
    ff {section ff temp -40 vdd 1.95 lib ff_n40C_1v95}
    sf {section sf temp 25  vdd 1.80 lib sf_025C_1v80}
    fs {section fs temp 25  vdd 1.80 lib fs_025C_1v80}
}
proc corner {name key} { return [dict get $::corners $name $key] }

proc model_lib {} {
    return [file join $::env(PDK_ROOT) sky130A libs.tech ngspice sky130.lib.spice]
}

# copy the kit's ngspice init into a run folder (ngspice reads .spiceinit from its cwd)
proc prepare_run_dir {dir} {
    file mkdir $dir
    file copy -force [file join $::env(PDK_ROOT) sky130A libs.tech ngspice spinit] [file join $dir .spiceinit]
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
