# inpulse__sdff_1 / inpulse__sdff_2: setup and hold across corners, and drive

Bench: `tclsh labs/07_sdff/setup_hold.tcl <cell> tt ss ff sf fs` (after `flow/extract.tcl`), one
ngspice session per corner on the Magic-extracted netlist with parasitics (`<cell>.pex.spice`),
model library `libs.tech/ngspice/sky130.lib.spice`, CLK and data slews 0.1 ns (0-100 %), Q load
5 fF. One copy of the cell per mode, all copies bisected together (12 steps, 0.5 ps resolution).
Setup: the pin switches t before the rising CLK edge so that Q must change; hold: the pin switches
t after the edge (negative: before it) and Q must keep the value selected at the edge. D is tested
with SE = 0, SI with SE = 1, SE with D != SI. Criterion: Q past VDD/2 in the right direction at
edge + 1.10 x the reference clk-to-Q (all pins settled 1.2 ns away from the edge) and still right
at the end, i.e. clk-to-Q push-out <= 10 %. "r/f" is the pin's own transition; for SE, r makes Q
rise and f makes Q fall. Times in ps, 50 % to 50 %. Clk-to-Q columns: D settled, 5 fF.

### inpulse__sdff_1 (drive 1: output nmos 0.65 / pmos 0.98 um; 20 sites, 24 devices)

| corner | clk-to-Q rise | clk-to-Q fall | setup D r/f | setup SI r/f | setup SE r/f | hold D r/f | hold SI r/f | hold SE r/f |
|---|---|---|---|---|---|---|---|---|
| tt 25C 1.80V | 170 | 237 | 275 / 200 | 280 / 195 | 319 / 279 | -68 / -47 | -74 / -44 | -115 / -160 |
| ss 100C 1.60V | 300 | 522 | 623 / 400 | 633 / 389 | 688 / 557 | -176 / -75 | -188 / -68 | -249 / -318 |
| ff -40C 1.95V | 118 | 139 | 164 / 132 | 168 / 129 | 196 / 186 | -37 / -37 | -41 / -35 | -74 / -110 |
| sf 25C 1.80V | 187 | 190 | 264 / 300 | 275 / 295 | 309 / 415 | -15 / -46 | -19 / -43 | -62 / -156 |
| fs 25C 1.80V | 178 | 253 | 274 / 156 | 276 / 152 | 321 / 214 | -149 / -48 | -152 / -45 | -198 / -198 |

### inpulse__sdff_2 (drive 2: two output fingers, nmos 2 x 0.65 / pmos 2 x 0.98 um; 21 sites, 26 devices)

| corner | clk-to-Q rise | clk-to-Q fall | setup D r/f | setup SI r/f | setup SE r/f | hold D r/f | hold SI r/f | hold SE r/f |
|---|---|---|---|---|---|---|---|---|
| tt 25C 1.80V | 161 | 259 | 289 / 193 | 294 / 189 | 332 / 273 | -61 / -44 | -68 / -41 | -108 / -154 |
| ss 100C 1.60V | 298 | 608 | 642 / 374 | 653 / 363 | 707 / 532 | -132 / -72 | -144 / -64 | -205 / -276 |
| ff -40C 1.95V | 108 | 140 | 175 / 135 | 178 / 132 | 207 / 191 | -32 / -34 | -36 / -32 | -71 / -106 |
| sf 25C 1.80V | 160 | 194 | 301 / 315 | 312 / 309 | 346 / 430 | 5 / -43 | 2 / -39 | -34 / -131 |
| fs 25C 1.80V | 181 | 275 | 276 / 154 | 279 / 150 | 324 / 212 | -144 / -46 | -147 / -43 | -193 / -193 |

**Spread** (the larger of the two edges per pin, as the Verilog model uses):

| | setup D | setup SI | setup SE | hold D | hold SI | hold SE |
|---|---|---|---|---|---|---|
| drive 1 | 164 (ff) .. 623 (ss) | 168 (ff) .. 633 (ss) | 196 (ff) .. 688 (ss) | -75 (ss) .. -15 (sf) | -68 (ss) .. -19 (sf) | -249 (ss) .. -62 (sf) |
| drive 2 | 175 (ff) .. 642 (ss) | 178 (ff) .. 653 (ss) | 207 (ff) .. 707 (ss) | -72 (ss) .. +5 (sf) | -64 (ss) .. +2 (sf) | -205 (ss) .. -34 (sf) |

Setup is worst at ss. The rising data edge dominates at tt, ss, ff and fs, the falling one at sf
(slow nmos); SE needs 30-115 ps more than D (one edge of the mux select goes through the SE
inverter), most at sf where SE falling must let D = 0 through the slow nmos side. Hold is negative
everywhere except drive 2 at sf (D and SI rising, +5 and +2 ps). A likely contributor to the
rising-edge asymmetry, not verified device by device: the master transmission gate's pmos (the
path that passes a strong 1) is closed by CLK itself, its nmos one inverter delay later by CKB,
so a late rising value loses its good path first (larger setup), and an early one after the edge
is blocked first (more negative hold). Drive 2 has slightly larger setup than drive 1 because its
slave node Z carries twice the output-gate load.

**Clock widths** (same sessions, narrowest CLK phase that still captures with <= 10 % push-out):
high 115 ps (tt) / 202 ps (ss) at drive 1, 137 / 242 ps at drive 2; low 277 / 576 ps at drive 1,
292 / 597 ps at drive 2 (the low phase must let the master take a value that changed while CLK
was high).

## Drive: clk-to-Q against load at tt

`tclsh labs/07_sdff/load_sweep.tcl <cell> tt` (one ngspice session per cell; D settled 1.5 ns
before the edge, 0.1 ns slews). Delays in ps; slopes in ps/fF between neighbouring loads.

| load (fF) | drive 1 rise | drive 1 fall | drive 2 rise | drive 2 fall |
|---|---|---|---|---|
| 2 | 143 | 217 | 145 | 242 |
| 20 | 298 | 310 | 228 | 317 |
| 50 | 544 | 420 | 349 | 392 |
| 100 | 954 | 583 | 545 | 489 |
| 160 | 1445 | 746 | 780 | 593 |

| slope (ps/fF) | drive 1 rise | drive 1 fall | drive 2 rise | drive 2 fall |
|---|---|---|---|---|
| 2-20 fF | 8.58 | 5.17 | 4.61 | 4.14 |
| 20-50 fF | 8.23 | 3.69 | 4.03 | 2.50 |
| 50-100 fF | 8.19 | 3.24 | 3.93 | 1.96 |
| 100-160 fF | 8.18 | 2.73 | 3.92 | 1.72 |

Drive 2 halves the rising slope at every load (0.48-0.54 x) and lowers the falling slope to
0.80 x (2-20 fF) and 0.63-0.68 x (above 20 fF); at ss the 2-20 fF slopes are 13.3 / 9.6 ps/fF
(drive 1, rise / fall) against 7.6 / 7.7 ps/fF (drive 2). Below about 20 fF the falling edge is
limited by how fast the slave node Z rises (through the minimum-width master inverter pmos and
the slave transmission gate), not by the output nmos; drive 2 doubles the gate load on Z, so its
falling clk-to-Q at light load is 20-25 ps slower than drive 1 (crossover near 20 fF).
