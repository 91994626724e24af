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
DE of edff_1/2), run one after the other inside the cell's char.tcl: 11 cells, 33 Liberty files.

Measured 2026-12-17 with the constraint method of issue 12 (a 5 x 7 sweep of clock and data slews
per constrained pin, kind and data edge, every point bisected to 8 ps and then probed four times
above its result, restarting above a failing probe at most six times; min_pulse_width of both
written values): `make -k -j8 build/liberty/<cell>__<corner>.lib ...` on this 8-vCPU machine, eight
sessions side by side (nine for a while), one ngspice thread each. Session times as char.tcl prints
them (`grep -h '^char ' build/liberty/*.lib.log`); each is slower than it would be alone:

| cell | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| inpulse__pgen_1 | 52 s | 82 s | 64 s |
| inpulse__ssaspl_1 | 354 s | 446 s | 321 s |
| inpulse__pgen5_1 | 478 s | 725 s | 400 s |
| inpulse__c2latch_1 | 687 s | 892 s | 714 s |
| inpulse__ppcff_1 | 1616 s | 2151 s | 1655 s |
| inpulse__sub4_1 | 3519 s | 4377 s | 3286 s |
| inpulse__sspl_1 | 3489 s | 4828 s | 3223 s |
| inpulse__edff_1 | 5439 s | 7767 s | 5541 s |
| inpulse__edff_2 | 6758 s | 9147 s | 6814 s |
| inpulse__sdff_1 | 6791 s | 8686 s | 7273 s |
| inpulse__sdff_2 | 7024 s | 9602 s | 7509 s |
| sum | 36,207 s | 48,703 s | 36,800 s |

121,710 s in all (33.8 CPU-hours), against 4,550 s with the 2 x 2 tables before issue 12: 27 times
as much. The sub4_1 row is a second run (2026-12-17, three sessions beside the kit-cell
characterization and make check, on the same machine): the first run's records did not replay in a
clean clone, whose extraction of sub4_1 differs from the one that run used in the 6th digit of some
results (the Liberty came out byte-equal at ff, with one value moved in its last digit at tt and
at ss); the records committed now replay in a clean clone. The 22 files of edff_1/2, sdff_1/2, ssaspl_1, sspl_1, sub4_1 and ppcff_1 ff took 4 h 18 min
of wall time on 8 cores; the scan flops' sessions (main run, then the SE and SI side runs) are the
critical path. An edff_1 tt session ran 2,439 transients in its main deck and 4,083 in the DE side
deck. This is in docs/unmet.md: the whole characterization does not fit CI's budget.

Reproducibility: the 11 files regenerated in an earlier session (c2latch_1, pgen_1 ss/ff, pgen5_1,
ppcff_1 tt/ss) were simulated again from a fresh extraction in this run: all 11 Liberty files and
their records came out byte-equal to the committed ones, as did pgen_1 and ssaspl_1 tt in make check.

Earlier (2026-12-16, 2 x 2 constraint tables): 14 min 32 s of wall time and 4,550 s of user CPU for
the 33 files (tt 1,240 s, ss 2,112 s, ff 1,240 s of session time).

Reproducibility of the extraction. Magic writes the coupling capacitors of an extraction in an order that changes
from run to run, and a two-terminal element either way round; ngspice builds its matrix in element
order, so results moved in the 5th-6th digit from one extraction to the next, and a value on a
rounding boundary printed differently (the first full regeneration reproduced 31 of 32 files;
ppcff_1 ss differed in the last digit of two values). flow/extract.tcl now writes the netlist in a
canonical order (flow/netlist.tcl: R and C lines sorted, their nodes sorted, renumbered; every
other line in place), and the two extractions of each cell in make check must be byte-equal
(tests/run.tcl `extraction_repeatable`).

That order fixed the netlist's text, not the sums behind it. Magic writes the coupling capacitors
of the .ext file in an order that follows the run's memory layout (with address randomization off,
five environments of 0 to 320 extra variables gave four different .ext files of sub4_1), and
extresist adds them in that order; on sub4_1 one node came out 0.09594f in some environments and
0.09595f in others, which moved one Liberty value at tt and one at ss and made its records replay
in one environment and not in another (a clean clone under .ci/run against a developer's shell;
the CI of stop 24 failed on it). flow/extract.tcl now sorts the cap lines of the .ext before
extresist and ext2spice read it (flow/netlist.tcl `sort_ext_caps`; tests/extract_env.tcl),
smallest value first, equal values by their text. With that order all eleven cells extract to the
netlists their committed records were made with (in three environments each), and all 33 Liberty
files replay byte-equal; sorting by text instead moved one capacitor of edff_1 and of edff_2 in
its last digit.

Before one thread per session was set, ngspice ran OpenMP on every CPU it could use, and
sessions run side by side slowed each other about 30 times (pgen_1 tt 880 s instead of 27 s).

## CI budget

`make check` simulates afresh the tt Liberty of the cells in `flow/char/fresh_cells` (pgen_1 and
ssaspl_1: about 7 CPU-minutes; with the method above every cell would be about 10 CPU-hours) and
one arc of every cell (`resim`), runs the tightest midpoints of every constrained pin, edge and
corner afresh (flow/char/midpoint.tcl -fresh), and replays every corner of every cell from its
committed record (decks must match their recorded digests; the Liberty written from the recorded
results must equal the committed file); see the Makefile and the README.
