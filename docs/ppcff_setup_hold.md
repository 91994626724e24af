# inpulse__ppcff_1: setup and hold across corners

Bench: `tclsh labs/02_ppcff/setup_hold.tcl inpulse__ppcff_1 tt ss ff sf fs` (after `flow/extract.tcl`),
one ngspice session per corner on the Magic-extracted netlist with parasitics (`<cell>.pex.spice`),
model library `libs.tech/ngspice/sky130.lib.spice`, CLK and D slew 0.1 ns (0-100 %), Q load 5 fF.
Four copies of the cell share CLK and are bisected together (14 steps, ~0.1 ps resolution).
Criterion: Q is past VDD/2 in the right direction at edge + 1.10 x the reference clk-to-Q
(D settled 1.2 ns away from the edge) and still right at the end of the CLK-high phase,
i.e. clk-to-Q push-out <= 10 %. Setup = smallest passing D-to-CLK time; hold = smallest passing
CLK-to-D time (negative: D may change before the edge). Times in ps, 50 % to 50 %.

| corner | clk-to-Q rise | clk-to-Q fall | setup D rise | setup D fall | hold D rise | hold D fall |
|---|---|---|---|---|---|---|
| tt 25C 1.80V | 290 | 219 | 96 | 132 | 8 | -15 |
| ss 100C 1.60V | 595 | 461 | 182 | 252 | 5 | -7 |
| ff -40C 1.95V | 186 | 136 | 62 | 94 | 2 | -22 |
| sf 25C 1.80V | 329 | 191 | 80 | 203 | 34 | -19 |
| fs 25C 1.80V | 441 | 238 | 93 | 112 | -63 | -19 |

"D rise"/"D fall" is D's own transition (setup: the new value captured; hold: the value after the
edge, the old one must be kept). Spread: setup 62-252 ps, worst for D falling at ss and sf; hold -63..+34 ps, worst for D
rising at sf. (Not yet analysed device by device; a likely contributor to the positive hold is that
the master pass nmos is closed by CLKB, one inverter delay after CLK.)
Clk-to-Q rise is the slow direction at every corner (minimum-width hvt pmos in the output inverter).
