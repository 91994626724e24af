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
DE of edff_1/2): 11 cells, 33 Liberty files. Session times on one idle core of this machine:
pgen_1 tt 27 s, ssaspl_1 tt 29-38 s, the kit's dlxtp_1 and dfxtp_1 through the same flow 399 s
and 712 s (tt, while other runs shared the machine).

A `make -j6 liberty` run (2026-12-16), sharing the 8-vCPU machine with a `make check`, finished
14 sessions in 57 min of wall time, their session times summing to 12,330 s: c2latch_1 768-880 s,
edff_1 1302-2017 s (main session plus the DE session), edff_2 1388-1479 s, pgen5_1 509-876 s,
pgen_1 137-179 s per corner. Under that load a session ran about five times slower than alone
(pgen_1: 137-179 s against 27 s), so on idle cores every cell at three corners is roughly one
to two CPU-hours, dominated by the enable and scan flops (side sessions) and ss. Each of those
14 files came out byte-equal to the committed one.

## CI budget

That is more than 2 cores give inside the user's 60 minutes next to everything else `make check`
does, so `make check` replays every session from its committed record (decks must match their
recorded digests; the Liberty written from the recorded results must equal the committed file)
and simulates afresh only the tt Liberty of the cells in `flow/char/fresh_cells` and one arc of
every cell (`resim`); see the Makefile and the README.
