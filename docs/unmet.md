# Figures and goals not yet met

One row each: what is unmet, the figure, the issue.

- Hot-corner leakage comparable with the kit's Liberty: our cells' ss_100C_1v60 leakage is 0.93 to 2.55 times their tt_025C_1v80 leakage (the device models' own: an off nfet_01v8 draws 9.3 times more at ss 100 C, a pfet_01v8_hvt 0.29 times), while the kit's ss_100C_1v60 Liberty states 1597 to 1856 times its tt leakage (dfxtp_1 14652 pW against 8.44 pW); the same method on the kit's own dfxtp_1 gives 21.0 pW at ss, 700 times below the kit's Liberty, so a mixed design's hot-corner leakage adds figures about 1000 times apart (docs/leakage.md). Issue 12.
- Characterization time: `make lib` (every cell at three corners with the 5 x 7 constraint sweep, the robust bisection and the side sessions of SI, SE and DE) took 121,710 s of session time (tt 36,207 s, ss 48,703 s, ff 36,800 s; 4 h 18 min of wall time on 8 cores, 2026-12-17), against 4,550 s before issue 12 (docs/char_speed.md); the scan and enable flops take 1.5-2.7 h a session. Target: the whole characterization inside the 60-minute CI limit on 2 cores (7,200 CPU-s) with room to spare; today CI replays every session from its record and simulates afresh only the tt Liberty of pgen_1 and ssaspl_1 (flow/char/fresh_cells) and one arc of every cell. Issue 3.
- sspl_1's setup for a rising selected input (D or SI): 1.80-1.94 ns at ss and 2.15-2.22 ns at fs against 0.37-0.44 ns at tt (docs/scanpl_margins.md), set by the nfet pass mux's weak high against the MB inverter's threshold; target: a rising setup within about twice the falling one (0.21-0.86 ns), which needs a circuit change (a transmission-gate mux or a lower-threshold MB inverter). Lab 9, issue 20.
- The 16-bit chain of lab 6 blocks (docs/chain16.md) shifts its pattern at tt and ss, but takes about 1 h (tt) and 1.7 h (ss) of simulation, so it is not in make check; target: the proof in CI on every landing. Issue 21.
- Setup against the kit: every flop and latch of ours needs a longer setup than its kit cell at tt (sdff_1 0.294 ns against sdfxtp_1's 0.217 ns, the worse edge of each; docs/kit_compare.md); target: at most the kit's. Issue 18.
- Clock pin load against the kit: CLK 6.0-6.35 fF against the kit flops' 1.8-2.1 fF, D 4.9-10 fF against about 2 fF; target: the kit's or less, so that a block's clock tree does not pay for our cells. Issue 18.
- Constraint tables between their index points: the tables are built and checked against the sweep's index points and interval midpoints only. An independent spot check off both (`tclsh tests/cases/indep/hold_spot.tcl sspl_1 build/char/inpulse__sspl_1/ext/inpulse__sspl_1.pex.spice`, ss_100C_1v60, clock and data slew 0.12 ns, 1 fF) finds sspl_1's hold for a rising D 33 ps below the requirement of the Liberty's own 10 % criterion (table -1.413 ns as OpenSTA interpolates it, requirement -1.38 ns; the bit stays right down to -1.54 ns, so no wrong bit is stored); ppcff_1's is safe (table -0.047 ns, requirement -0.19 ns). Target: no point of any table below the criterion's requirement (a denser clock-slew index or checks between the midpoints). Issue 16.
