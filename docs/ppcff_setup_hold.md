# inpulse__ppcff_1: setup and hold across corners

Cell: the PPCFF proper (two static latches, each a transmission gate + inverter + clocked-inverter
feedback; 16 transistors, 8 of them clocked) plus a local CLK -> CLKB inverter, 18 devices,
all W 0.42 L 0.15, 13 sites.

Bench: `tclsh labs/02_ppcff/setup_hold.tcl inpulse__ppcff_1 tt ss ff sf fs` (after `flow/extract.tcl`,
e.g. via `tclsh flow/check_cell.tcl inpulse__ppcff_1`), one ngspice session per corner on the
Magic-extracted netlist with parasitic R and C (`<cell>.pex.spice`), model library
`libs.tech/ngspice/sky130.lib.spice`, CLK and D slew 0.1 ns (0-100 %), Q load 5 fF.
Four copies of the cell share CLK and are bisected together (14 steps, ~0.1 ps resolution).
Criterion: Q is past VDD/2 in the right direction at edge + 1.10 x the reference clk-to-Q
(D settled 1.2 ns away from the edge) and still right at the end of the CLK-high phase,
i.e. clk-to-Q push-out <= 10 %. Setup = smallest passing D-to-CLK time; hold = smallest passing
CLK-to-D time (negative: D may change before the edge). Times in ps, 50 % to 50 %.
The reference clk-to-Q is measured only from 0.5 ns before the tested edge (at ff the cell's
start-up state gave an earlier Q crossing, which an unbounded `meas` picked up).

| corner | clk-to-Q rise | clk-to-Q fall | setup D rise | setup D fall | hold D rise | hold D fall |
|---|---|---|---|---|---|---|
| tt 25C 1.80V | 219 | 230 | 108 | 104 | 12 | -5 |
| ss 100C 1.60V | 427 | 478 | 200 | 204 | 5 | 1 |
| ff -40C 1.95V | 149 | 144 | 76 | 74 | 6 | -10 |
| sf 25C 1.80V | 292 | 204 | 94 | 188 | 43 | -12 |
| fs 25C 1.80V | 200 | 251 | 109 | 62 | -64 | 1 |

"D rise"/"D fall" is D's own transition (setup: the new value captured; hold: the value after the
edge, the old one must be kept). Spread: setup 62-204 ps, worst for D falling at ss (204) and sf
(188); hold -64..+43 ps, worst for D rising at sf. The skewed corners pull the two D directions
apart (sf: setup 94 vs 188 ps; fs: hold -64 vs +1 ps) while tt, ss and ff stay balanced within
a few ps. Not analysed device by device; a likely contributor to the positive hold is that the
master pass nmos is closed by CLKB, one inverter delay after CLK (unverified).

Compared with the earlier ratioed 16-device version of this cell (always-on pmos keepers), the
true PPCFF is faster at ss (setup 204 vs 252 ps worst, clk-to-Q 478 vs 595 ps worst) and has no
keeper fight. The Verilog model (`cells/inpulse__ppcff_1/inpulse__ppcff_1.v`) takes its tt
clk-to-Q, setup and hold from the first row. Lab 2 grades the ss setup (larger of the two D
edges, here 0.204 ns) against the band 0.00..0.40 ns (`labs/02_ppcff/check.tcl`).
