# inpulse__c2latch_1: clocked-inverter (C2MOS) latch, transparent while GATE is high. 9 sites.
# Columns, left to right (n and p share them):
#   Q | X->Q inverter | rail | Q feedback | s1 | X | s2 | D | rail | GATE->GN inverter | GN
# s1 and s2 are split gates: s1 = GN (n) / GATE (p), s2 = GATE (n) / GN (p);
# the GATE halves are one poly Z under the X strap, the GN halves meet on met1.
source [file join [file dirname [info script]] .. .. flow draw.tcl]
set w 4.14
start_cell inpulse__c2latch_1
rails $w
wells $w

# diffusion strips (W = 0.42 for every device)
r ndiff 0.16 0.235 3.98 0.655
r pdiff 0.16 2.04 3.98 2.46
# contact columns: Q, rail, X, rail, GN
foreach x0 {0.20 0.78 1.985 3.19 3.77} {
    set x1 [expr {$x0 + 0.17}]
    r ndiffc $x0 0.36 $x1 0.53
    r pdiffc $x0 2.165 $x1 2.335
}
# full gates: c5 (X), Qg (Q), D, c0 (GATE)
foreach x0 {0.55 1.03 2.96 3.44} {
    r poly $x0 0.105 [expr {$x0 + 0.15}] 2.59
}
# split gates. s1 bottom = GN; Z = s1 top, a bar that steps down past the X strap, s2 bottom = GATE;
# s2 top = GN. The step keeps Z 0.21 from both GN pads.
r poly 1.65 0.105 1.80 0.80
r poly 1.65 1.275 1.80 2.59
r poly 1.65 1.275 2.25 1.425
r poly 2.10 0.95 2.25 1.425
r poly 2.10 0.95 2.54 1.10
r poly 2.39 0.105 2.54 1.10
r poly 2.39 1.585 2.54 2.59
# channels
foreach x0 {0.55 1.03 1.65 2.39 2.96 3.44} {
    set x1 [expr {$x0 + 0.15}]
    channel scnfet $x0 0.235 $x1 0.655
    channel scpfethvt $x0 2.04 $x1 2.46
}
# poly contacts: pad {x0 y0 x1 y1} and the 0.17 contact centred at {xc yc}
proc pcont {px0 py0 px1 py1 xc yc} {
    r poly $px0 $py0 $px1 $py1
    r polycont [expr {$xc-0.085}] [expr {$yc-0.085}] [expr {$xc+0.085}] [expr {$yc+0.085}]
}
set L 0.93; set M 1.285; set H 1.72
pcont 0.49 1.12 0.76 1.45 0.625 $M  ;# c5 (X)
pcont 0.97 1.555 1.24 1.885 1.105 $H ;# Qg (Q)
pcont 1.56 0.795 1.89 1.065 1.725 $L ;# s1 bottom (GN)
pcont 2.33 0.765 2.60 1.095 2.465 $L ;# s2 bottom (GATE, on Z)
pcont 2.39 1.585 2.72 1.855 2.555 $H ;# s2 top (GN)
pcont 2.90 1.12 3.17 1.45 3.035 $M  ;# D
pcont 3.38 0.765 3.65 1.095 3.515 $L ;# c0 (GATE)

# li1: source contacts to the rails
r locali 0.78 -0.085 0.95 0.61
r locali 3.19 -0.085 3.36 0.36
r locali 3.11 0.36 3.44 0.53           ;# enclosing its contact in x keeps it 0.235 below the GATE bar
r locali 0.70 2.165 1.03 2.805
r locali 3.11 2.165 3.44 2.805
# Q column and Q to the feedback gate
r locali 0.20 0.28 0.37 2.415
r locali 0.20 1.635 1.27 1.805
# X column and X to the output inverter gate
r locali 1.985 0.28 2.155 2.415
r locali 0.54 1.12 0.71 1.45
r locali 0.54 1.265 2.155 1.435
# GN column and GN to s2 top
r locali 3.77 0.28 3.94 2.415
r locali 2.39 1.635 3.94 1.805
# GATE: c0 pad to s2 bottom (the bar low, 0.17 below the D pad)
r locali 3.43 0.765 3.60 1.095
r locali 2.38 0.765 2.55 1.095
r locali 2.38 0.765 3.60 0.935
# s1 bottom pad, D pad (down to 1.105: an mcon on the met1 track y = 1.19 fits in it)
r locali 1.64 0.765 1.81 1.095
r locali 2.87 1.105 3.20 1.37
# met1: GN from s2 top to s1 bottom
r viali 2.47 1.635 2.64 1.805
r viali 1.64 0.845 1.81 1.015
r metal1 2.44 0.785 2.67 1.865
r metal1 1.61 0.785 2.67 1.075

# pins
pin D locali 2.87 1.105 3.20 1.37 5 input signal
pin GATE locali 3.43 0.765 3.60 1.095 6 input signal
pin Q locali 0.20 0.28 0.37 2.415 7 output signal
power_pins $w
std_props $w
finish_cell inpulse__c2latch_1 [file dirname [info script]]
quit -noprompt
