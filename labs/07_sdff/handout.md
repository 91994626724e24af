# Lab 7: the mux-scan flip-flop

**Goal.** Lay out a positive-edge D flip-flop with a scan multiplexer in SKY130 (sky130A, Magic
8.3) that abuts the sky130_fd_sc_hd library: at the rising edge of CLK, Q takes SI when SE = 1 and
D when SE = 0, and holds it otherwise (the function of sky130_fd_sc_hd__sdfxtp_1).

**Circuit (24 transistors; W = 0.42 um except the output inverter, nmos 0.65 / pmos 0.98 um;
L = 0.15 um).** Local inverters SE -> SEB and CLK -> CKB. Mux: two transmission gates into node M,
SI -> M (nmos gate SE, pmos gate SEB) and D -> M (nmos SEB, pmos SE). Master (transparent while
CLK = 0): transmission gate M -> X (nmos CKB, pmos CLK), inverter X -> Y, clocked inverter
Y -> X on while CLK = 1 (nmos stack Y/CLK, pmos stack Y/CKB). Slave (transparent while CLK = 1):
transmission gate Y -> Z (nmos CLK, pmos CKB), clocked inverter Q -> Z on while CLK = 0 (nmos
Q/CKB, pmos Q/CLK), output inverter Z -> Q. Every feedback path is switched off while its latch is
written (no ratioed fights). Devices: `nfet_01v8` (Magic `scnfet`) and `pfet_01v8_hvt`
(`scpfethvt`) only. Reference schematic: `cells/inpulse__sdff_1/inpulse__sdff_1.cdl`.

**Start from** `labs/07_sdff/skeleton.mag`: 20 sites (9.20 x 2.72 um), met1 rails, nwell, pin
labels SI, D, SE, CLK (inputs) and Q (output) on li1 where the reference has them, each covering a
met1 track crossing, and the implant-edge properties of the template (`docs/template.md`). Keep the
boundary, the rails and the pin names. Hints: order the stacks so that almost every gate column
carries one signal on both halves (the master as n: M-CKB-X-Y-a-CLK-GND over p: PWR-CKB-b-Y-X-CLK-M,
the slave likewise with the master inverter in front of it): one poly contact per column. Only
the two mux columns are split; a poly jog joins the SE halves across the M strap. Give a gate
0.34 um to a neighbouring li strap that runs past its contact height; li rows and five met1
tracks (y = 0.495, 0.935, 1.305, 1.73, 2.225) carry the long nets. Poly contacts stay 0.235 um
from p diffusion and 0.19 um from n diffusion.

**Grading** (`tclsh labs/07_sdff/check.tcl your.mag`, 13 points):

| item | points | passes when |
|---|---|---|
| Magic DRC, drc(full), cell between two tap cells / in an abutment array with kit cells | 1 + 1 | 0 errors |
| KLayout sky130A_mr.drc (feol, beol, offgrid), same two layouts | 1 + 1 | 0 errors |
| LVS (netgen) against the reference CDL | 2 | circuits match uniquely |
| function, extracted R+C netlist, tt (25 C, 1.8 V) and ss (100 C, 1.6 V) | 2 + 2 | 48 vectors equal the Verilog model |
| margin: setup time of D to the rising CLK edge at ss | 2 | 0.00 ns <= t_setup <= 1.00 ns |
| area against sky130_fd_sc_hd__sdfxtp_1 (21 sites) | 1 | width <= 21 sites |

The vectors change D, SI and SE only while CLK is stable and capture with SE = 0 and SE = 1 while
D and SI differ, so a layout with D and SI exchanged fails LVS and function. The setup criterion
(`labs/07_sdff/setup_hold.tcl`, modes sDr and sDf, bisected in one ngspice session): with SE = 0,
D flips t_setup before CLK rises (50 % points, 0.1 ns slews, 5 fF on Q); Q must cross VDD/2 to the
new value by edge + 1.1 x the clk-to-Q measured with D settled 1.2 ns early, and stay there. Both D
edges are measured and the larger is reported. The reference measures 0.623 ns at ss (D rising;
0.400 ns for D falling); the band leaves room for a slower but correct layout. The grade is
printed and written to `build/grades/07.<pid>/grade.json`.
