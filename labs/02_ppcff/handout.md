# Lab 2: the PPCFF master-slave flip-flop

**Goal.** Lay out a positive-edge D flip-flop in SKY130 (sky130A, Magic 8.3) that abuts the
sky130_fd_sc_hd library: Q takes the value D had just before CLK rises, and holds it otherwise.

**Circuit (PPCFF, 16 transistors of which 8 are clocked, + 2 for a local clock inverter;
all W = 0.42 um, L = 0.15 um).** CLK -> CLKB inverter. Master (transparent while CLK = 0): a
transmission gate D -> X (nmos gate CLKB, pmos gate CLK), an inverter X -> Y, and a clocked
inverter Y -> X on while CLK = 1 (nmos stack CLK/Y, pmos stack CLKB/Y). Slave (transparent while
CLK = 1): a transmission gate Y -> Z (nmos CLK, pmos CLKB), an inverter Z -> Q, and a clocked
inverter Q -> Z on while CLK = 0 (nmos CLKB/Q, pmos CLK/Q). No ratioed keepers: every feedback
path is switched off while its latch is written. Devices: `nfet_01v8` (Magic `scnfet`) and
`pfet_01v8_hvt` (`scpfethvt`) only. The reference schematic is
`cells/inpulse__ppcff_1/inpulse__ppcff_1.cdl`.

**Start from** `labs/02_ppcff/skeleton.mag`: 13 sites (5.98 x 2.72 um), met1 rails, nwell, pin
labels D, CLK (inputs) and Q (output) on li1, and the implant-edge properties of the template
(`docs/template.md`). Keep the boundary, the rails and the pin names. Hints: put the two latches
in one diffusion strip (D | TG | X | TG | stack | Y | rail | X | Y | ...) and the clock inverter in
its own; the four clocked columns are split gates (n and p halves on opposite clocks), and a
poly jog can join one half of a column to the opposite half of its neighbour, leaving the
other two halves to contact. Poly contacts must stay 0.235 um from p diffusion (licon.9).

**Grading** (`tclsh labs/02_ppcff/check.tcl your.mag`, 13 points):

| item | points | passes when |
|---|---|---|
| Magic DRC, drc(full), cell between two tap cells / in an abutment array with kit cells | 1 + 1 | 0 errors |
| KLayout sky130A_mr.drc (feol, beol, offgrid), same two layouts | 1 + 1 | 0 errors |
| LVS (netgen) against the reference CDL | 2 | circuits match uniquely |
| function, extracted R+C netlist, tt (25 C, 1.8 V) and ss (100 C, 1.6 V) | 2 + 2 | 36 vectors equal the Verilog model |
| margin: setup time of D to the rising CLK edge at ss | 2 | 0.00 ns <= t_setup <= 0.40 ns |
| area against sky130_fd_sc_hd__dfxtp_1 (16 sites) | 1 | width <= 16 sites |

The setup criterion (`labs/02_ppcff/setup_hold.tcl`, bisected in one ngspice session): D flips
t_setup before CLK rises (50 % points, 0.1 ns slews, 5 fF on Q); Q must cross VDD/2 to the new
value by edge + 1.1 x the clk-to-Q measured with D settled 1.2 ns early, and stay there. Both D
edges are measured and the larger is reported. The reference measures 0.204 ns at ss; the band
leaves room for a slower but correct layout. The grade is printed and written to
`build/grades/02.<pid>/grade.json`.
