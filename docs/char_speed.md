# Characterization speed (flow/char)

Measured with `taskset -c 0 tclsh flow/char/bench.tcl <cell> tt_025C_1v80 3` (one core,
ngspice 45, models `libs.tech/ngspice/sky130.lib.spice`), on the kit cell
sky130_fd_sc_hd__dlxtp_1 extracted by flow/extract.tcl (self-test spec in
flow/char/selftest/), since the project's own cells were not laid out yet.

| cell / corner | one session (char.tcl) |
|---|---|
| dlxtp_1 (latch) tt_025C_1v80 | 70-82 s |
| dlxtp_1 (latch) ss_100C_1v60 | 100 s |
| dfxtp_1 (flop)  tt_025C_1v80 | 126 s (two min_pulse_width tables, more nodes) |

About 15 s of each session is loading the model library (once). The session runs
399 transients for the latch: 25 delay/power points (5 slews x 5 loads), 36 setup/hold
bisections (3x3 clock x data slew, rise/fall, 9-11 steps plus one reference run each),
3 pulse-width bisections and one leakage run.

## Against one ngspice process per point

`bench.tcl` counts the transients of the session (N = 399, one "No. of Data Rows" line per
run in build/char/<cell>/<corner>/char.log), then runs 3 single-point decks (table points
(2,2), (0,4), (4,0)) each in a fresh ngspice process: 14.2 s each on average, almost all of
it model loading. Scaled: 399 x 14.2 s = 5649 s against 69.8 s for the session, a ratio of
**about 81**. The scaling assumes a bisection step costs as much as a table point in its own
process, which holds because the load time (about 14 s) dominates both.

## CI budget

Three corners x 10 cells at 70-130 s each is about 30-65 min of one core; on the CI's 2 cores
run two cells at a time (`make -j2`): roughly 15-33 min. ngspice is faster pinned to one core
per session than left multi-threaded (user time doubled without pinning for no gain).

## Update (2x2 constraint tables, 8 ps bisection)

Measured on the project's cells (2026-12-16): inpulse__sdff_1 at tt took 207 s on one idle core
with 3x3 constraint tables and 4 ps bisection; the ss sessions and cells whose weak outputs need
the table windows doubled (c2latch_1, ppcff_1) take several times longer, and with eight or more
sessions sharing this 8-core machine the same sessions took 15-50 min of wall time. The
constraint and pulse-width tables are now 2 x 2 (slews 0.01 and 0.5 ns) and the bisection stops
at 8 ps. Even so, every cell at three corners is hours of one core, so `make check` regenerates
the tt Liberty of every cell (byte equality with lib/) and `make lib` the ss and ff files.
