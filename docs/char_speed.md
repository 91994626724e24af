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
DE of edff_1/2): 11 cells, 33 Liberty files. Measured 2026-12-16 (second regeneration, after the
canonical element order) on this 8-vCPU machine with one ngspice thread per session
(flow/spiceinit.tcl), `time make -j8 liberty` from an empty build/: 14 min 32 s of wall time,
4550 s of user CPU; session times as char.tcl prints them (eight sessions side by side, so each is
slower than alone):

| corner | sessions | sum of session times |
|---|---|---|
| tt_025C_1v80 | 11 | 1240 s (pgen_1 27 s, ssaspl_1 28 s, c2latch_1 55 s, pgen5_1 79 s, ppcff_1 118 s, edff_1 124 s, sspl_1 130 s, sub4_1 143 s, edff_2 147 s, sdff_1 186 s, sdff_2 202 s) |
| ss_100C_1v60 | 11 | 2112 s (pgen_1 29 s, ssaspl_1 30 s, c2latch_1 73 s, pgen5_1 140 s, ppcff_1 176 s, sspl_1 177 s, edff_1 206 s, edff_2 244 s, sdff_1 275 s, sdff_2 306 s, sub4_1 457 s) |
| ff_n40C_1v95 | 11 | 1240 s |

Reproducibility. Magic writes the coupling capacitors of an extraction in an order that changes
from run to run, and a two-terminal element either way round; ngspice builds its matrix in element
order, so results moved in the 5th-6th digit from one extraction to the next, and a value on a
rounding boundary printed differently (the first full regeneration reproduced 31 of 32 files;
ppcff_1 ss differed in the last digit of two values). flow/extract.tcl now writes the netlist in a
canonical order (flow/netlist.tcl: R and C lines sorted, their nodes sorted, renumbered; every
other line in place), and the two extractions of each cell in make check must be byte-equal
(tests/run.tcl `extraction_repeatable`). Regenerated from scratch with it, the 33 files differ from
the previous ones only in the last printed digit of a few values (the element order changed once:
c2latch_1, edff_1, ssaspl_1 and sspl_1 ss/ff, sdff_1 ff and ppcff_1 ss came out byte-equal), and
every replay, stale-record and fresh-tt check passes on them. ppcff_1 ss simulated a second time
from a separate extraction: byte-equal to the first.

Before one thread per session was set, ngspice ran OpenMP on every CPU it could use, and
sessions run side by side slowed each other about 30 times (pgen_1 tt 880 s instead of 27 s).
The earlier `make -j6 liberty` figures (12,330 s for 14 sessions) were taken in that state.

## CI budget

`make check` simulates afresh the tt Liberty of the cells in `flow/char/fresh_cells` (every cell,
about 16 CPU-minutes) and one arc of every cell (`resim`), and replays every corner of every cell
from its committed record (decks must match their recorded digests; the Liberty written from the
recorded results must equal the committed file); see the Makefile and the README.
