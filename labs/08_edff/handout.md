# Lab 8: the enable flip-flop

**Goal.** Lay out a positive-edge D flip-flop with data enable in SKY130 (sky130A, Magic 8.3) that
abuts the sky130_fd_sc_hd library: at the rising edge of CLK, Q takes D when DE = 1 and keeps its
value when DE = 0. Beat the kit's own `sky130_fd_sc_hd__edfxtp_1` (24 sites) on area.

**Circuit (24 transistors).** The reference schematic is
`cells/inpulse__edff_1/inpulse__edff_1.cdl`:

- local inverters DE -> DEB and CLK -> CLKB;
- a 2:1 mux of two transmission gates into node M: D while DE = 1, Q (fed back) while DE = 0;
- master: transmission gate M -> X open while CLK = 0, inverter X -> Y, clocked inverter Y -> X
  on while CLK = 1 (nmos stack CLK / Y, pmos stack CLKB / Y);
- slave: transmission gate Y -> Z open while CLK = 1, output inverter Z -> Q (n 0.65 um,
  p 1.0 um), clocked inverter Q -> Z on while CLK = 0 (nmos stack CLKB / Q, pmos stack CLK / Q).

Every storage loop is a clocked inverter that is off while its node is written: there is no
ratioed fight. All other devices are W = 0.42 um; L = 0.15 um throughout. Devices: `nfet_01v8`
(Magic `scnfet`) and `pfet_01v8_hvt` (`scpfethvt`) only.

**Start from** `labs/08_edff/skeleton.mag`: 19 sites (8.74 x 2.72 um), met1 rails, nwell, pin labels
D, DE, CLK (inputs) and Q (output) on li1, and the implant-edge properties of the template
(`docs/template.md`). Keep the boundary, the rails and the pin names; each pin label sits on a
met1 track crossing (x = 0.17 + 0.34k, y = 0.17 + 0.34k um) that your met1 must leave free.

**Hints.** One diffusion row of shared contacts is the whole game: most transistor pairs sit in
columns whose nmos and pmos halves carry the same gate signal. The transmission gates do not: their
nmos and pmos gates are complements. Pair two of them around a shared contact (the two mux gates
around M, the master gate and the feedback clock gate around X, the slave gate and the feedback
clock gate around Z): one signal then crosses from the upper half of one column to the lower half
of the other as a poly bar under the contact's li1, and the other signal reaches its two halves
through poly contacts. Keep a poly contact 0.19 um from ndiff and 0.235 um from pdiff, 0.415 um
from the left and right edges, and poly 0.105 um from them. Run the long nets (Q back to the mux,
M to the master, CLK, CLKB) on met1 tracks between the rails. Mind latch-up: the grader places
three copies of your cell between two taps, so a cell wider than 19 sites leaves diffusion more
than 15 um from a tap.

**Grading** (`tclsh labs/08_edff/check.tcl your.mag`, 13 points):

| item | points | passes when |
|---|---|---|
| Magic DRC, drc(full), cell between two tap cells / in an abutment array with kit cells | 1 + 1 | 0 errors |
| KLayout sky130A_mr.drc (feol, beol, offgrid), same two layouts | 1 + 1 | 0 errors |
| LVS (netgen) against the reference CDL | 2 | circuits match uniquely |
| function, extracted R+C netlist, tt (25 C, 1.8 V) and ss (100 C, 1.6 V) | 2 + 2 | 75 vectors equal the Verilog model |
| margin: setup time of D to the rising CLK edge at ss | 2 | 0.00 ns <= t_setup <= 0.80 ns |
| area against sky130_fd_sc_hd__edfxtp_1 (24 sites) | 1 | width <= 24 sites |

The vectors change D and DE only while CLK is stable; they give every D and DE edge in every state
of the other two inputs and every capture (DE = 1) and hold (DE = 0) at the rising edge.

The setup criterion (`labs/08_edff/setup_hold.tcl`, one ngspice session at ss): with DE = 1, D
rises (and, in a second copy, falls) t_setup before CLK rises; Q must be past VDD/2 at the edge plus
1.10 times the clk-to-Q measured with D settled 1.2 ns early (clk-to-Q push-out <= 10 %) and still
at the end. Bisection, 14 steps; the larger of the two edges is reported. The reference measures
0.56 ns at ss (D rising; D falling 0.33 ns); the band leaves room for a slower but correct layout.
The grade is printed and written to `build/grades/08.<pid>/grade.json`.

The full setup/hold spread of D and DE across the five corners, for the reference and its drive-2
version, is in `docs/edff_setup_hold.md` (`tclsh labs/08_edff/setup_hold.tcl CELL`).
