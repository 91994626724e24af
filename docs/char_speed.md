# Characterization speed (flow/char)

## One session against one ngspice process per point, on our own cell

Measured 2026-12-16 with `CHAR_PEX=build/char/inpulse__ssaspl_1/ext/inpulse__ssaspl_1.pex.spice
taskset -c 3 tclsh flow/char/bench.tcl inpulse__ssaspl_1 tt_025C_1v80 3` (one core, ngspice 45,
models `libs.tech/ngspice/sky130.lib.spice`, R+C extraction of the SSASPL):

| | |
|---|---|
| one session (char.tcl: 5 x 5 delay/power tables, setup/hold and pulse-width bisections, leakage) | 38.0 s for 178 transient runs |
| one ngspice process per point (3 single-point decks, each loading the models) | 15.75 s per point |
| the same 178 points one process each (178 x 15.75 s) | 2803 s |
| ratio | **73.7** |

`bench.tcl` counts the transients of the session (one "No. of Data Rows" line per run in its
char.log) and times single-point decks written by the same `write_deck`. Almost all of a
single-point process is loading the model library, which the session does once; the scaling
assumes a bisection step costs what a table point costs in its own process, which holds because
the load dominates both. The earlier measurement on the kit's dlxtp_1 (before our cells existed)
gave 81 on 399 runs.

## Characterizing everything

Sessions per corner: one per cell, plus one per tied input pin (SI and SE of sdff_1/2 and sspl_1,
DE of edff_1/2): 11 cells, 33 Liberty files. Measured 2026-12-16 on this 8-vCPU machine with one
ngspice thread per session (flow/spiceinit.tcl), `make -j4 libchecks` (tt) then `make -j6 liberty`
(ss, ff), session times as char.tcl prints them:

| corner | sessions | sum of session times |
|---|---|---|
| tt_025C_1v80 | 11 | 956 s (pgen_1, ssaspl_1 20 s; c2latch_1 59 s; ppcff_1 81 s; sspl_1 91 s; sub4_1 95 s; pgen5_1 75 s; edff_1/2 118/132 s; sdff_1/2 128/137 s) |
| ss_100C_1v60 | 10 of 11 | 1847 s (sub4_1 still running after 305 s when this was written) |
| ff_n40C_1v95 | 11 | 1395 s |

About 4500 CPU-s for the whole library, 13-20 min of wall time on 4-6 cores. 31 of the 32
finished files were byte-equal to the committed ones; inpulse__ppcff_1 ss differed in the last
printed digit of two values (0.4422 against 0.4423 ns, -0.0015 against -0.0014) with identical
deck digests: Magic writes the extraction's elements in a run-dependent order, which moves results
in the 5th-6th digit, and a value that sits on a rounding boundary then prints differently. The tt
files of all 11 cells came out byte-equal in every run so far (and are compared in make check);
a canonical element order in the extracted netlist would close this, and is left open.

Before one thread per session was set, ngspice ran OpenMP on every CPU it could use, and
sessions run side by side slowed each other about 30 times (pgen_1 tt 880 s instead of 27 s).
The earlier `make -j6 liberty` figures (12,330 s for 14 sessions) were taken in that state.

## CI budget

`make check` simulates afresh the tt Liberty of the cells in `flow/char/fresh_cells` (every cell,
about 16 CPU-minutes) and one arc of every cell (`resim`), and replays every corner of every cell
from its committed record (decks must match their recorded digests; the Liberty written from the
recorded results must equal the committed file); see the Makefile and the README.
