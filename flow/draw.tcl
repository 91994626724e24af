# Drawing helpers for hand-placed cells (Magic Tcl). Coordinates in um.
# Sourced by cells/<name>/place.tcl, which writes cells/<name>/<name>.mag.
snap internal

proc um {v} { return "${v}um" }

# paint one rectangle of one Magic type
proc r {type x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $type
}

# a transistor channel: clear what poly over diffusion made, then paint the standard-cell device type
proc channel {type x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    erase nfet,pfet
    paint $type
}

# port label covering a whole rectangle on a layer
proc pin {name layer x1 y1 x2 y2 idx class use} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make $idx
    port $name class $class
    port $name use $use
}

# 0.48 um met1 rails and li1 rails with mcon every site, width w (um)
proc rails {w} {
    r metal1 0 -0.24 $w 0.24
    r metal1 0 2.48 $w 2.96
    r locali 0 -0.085 $w 0.085
    r locali 0 2.635 $w 2.805
    for {set x 0.23} {$x < $w} {set x [expr {$x + 0.46}]} {
        r viali [expr {$x-0.085}] -0.085 [expr {$x+0.085}] 0.085
        r viali [expr {$x-0.085}] 2.635 [expr {$x+0.085}] 2.805
    }
}

# nwell over the pmos half, 0.19 beyond both edges (hd convention)
proc wells {w} {
    r nwell -0.19 1.305 [expr {$w+0.19}] 2.91
}

proc power_pins {w {bodies 1}} {
    pin VGND metal1 0 -0.24 $w 0.24 1 bidirectional ground
    pin VPWR metal1 0 2.48 $w 2.96 2 bidirectional power
    if {$bodies} {
        pin VPB nwell 0.1 2.6 0.3 2.8 3 bidirectional power
        r pwell 0.1 -0.1 0.3 0.1
        pin VNB pwell 0.1 -0.1 0.3 0.1 4 bidirectional ground
    }
}

# cell properties for LEF and the fixed implant edges (docs/template.md).
# Mask hints are kept in internal units (5 nm) and appended to the saved .mag text,
# because Magic 8.3.629's `property` command reads them in lambda and saves them empty.
proc std_props {w} {
    set W [expr {round($w*200)}]
    property FIXED_BBOX "0 0 $W 544"
    property LEFclass CORE
    property LEFsite unithd
    property LEFsymmetry "X Y R90"
    set ::maskhints [list \
        MASKHINTS_HVTP "0 250 $W 544" \
        MASKHINTS_PSDM "0 271 $W 582" \
        MASKHINTS_NSDM "0 -38 $W 203" \
        MASKHINTS_STDCELL "0 0 $W 544"]
}

proc set_hint {key value} { dict set ::maskhints $key $value }

proc append_hints {magfile} {
    set f [open $magfile r]; set text [read $f]; close $f
    set lines ""
    dict for {k v} $::maskhints { append lines "string $k $v\n" }
    set i [string last "<< end >>" $text]
    set text "[string range $text 0 [expr {$i-1}]]$lines<< end >>\n"
    set f [open $magfile w]; puts -nonewline $f $text; close $f
}

proc start_cell {name} {
    set ::maskhints {}
    tech unlock *
    drc off
    cellname rename (UNNAMED) $name
}

# saves the cell into dir (the cell's source folder), or into env(CELL_OUT) when set (make check
# rebuilds every cell into build/ and compares it with the committed .mag: flow/rebuild.tcl)
proc finish_cell {name dir} {
    if {[info exists ::env(CELL_OUT)]} { set dir $::env(CELL_OUT) }
    select top cell
    save [file join $dir $name]
    append_hints [file join $dir $name.mag]
}
