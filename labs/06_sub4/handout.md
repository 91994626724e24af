# Lab 6: the 4-bit sub shift register with its temporary-storage latch

**Goal.** Lay out one block of the reference paper's shift register (docs/references/000_*.txt,
Figs. 5-7) as a single SKY130 row cell that abuts sky130_fd_sc_hd: four SSASPL pulsed latches
Q1..Q4 and the temporary latch T, driven by five non-overlapping phase pulses, and measure how
closely the phases may follow each other.

**Circuit (35 transistors).** Five copies of the lab 3 latch (`cells/inpulse__ssaspl_1`, 7
transistors each) in a chain: Q1 takes IN/INB on CK1, Q2 takes Q1/QB1 on CK2, Q3 takes Q2/QB2 on
CK3, Q4 takes Q3/QB3 on CK4 and T takes Q4/QB4 on CKT. Every latch gets both the true and the
complement output of the latch before it (D and DB); QB1..QB4 stay inside the cell, T and TB are
pins because they feed the next block's IN and INB. Per shift cycle the phases pulse in the order
CKT, CK4, CK3, CK2, CK1: each latch is written after the latch it feeds has taken its old value,
so no latch ever sees its input change during its own pulse. The reference schematic is
`cells/inpulse__sub4_1/inpulse__sub4_1.cdl`.

**Well taps.** The block is 37 sites (17.02 um) wide. Two such blocks side by side would put
diffusion more than 15 um from any tap cell (latch-up rules LU.2/LU.3, which Magic's full DRC
checks on the abutment array), so the block carries its own substrate and nwell taps in a 2-site
column at x = 9.66 .. 10.58 um. The skeleton's implant properties (`MASKHINTS_PSDM/NSDM`) already
give that column the tap cell's implants (docs/template.md); keep the taps there or move both
together. The bodies are therefore VGND and VPWR: the cell has no VNB/VPB pins.

**Start from** `labs/06_sub4/skeleton.mag`: 37 sites (17.02 x 2.72 um), met1 rails, nwell, the
pin labels CK1, CK2, CK3, CK4, CKT, IN, INB (inputs) and Q1, Q2, Q3, Q4, T, TB (outputs) on li1.
Keep the boundary, the rails and the pin names. The reference (`cells/inpulse__sub4_1/place.tcl`)
places five lab 3 latches with Magic's `getcell`, flattens them and adds the wiring; you may do
the same with your lab 3 latch or draw the block flat. The grader takes one flat cell (no `use`).
Hints: the Q -> D links fit on li1 along the top of the cell; the QB -> DB links are long and
overlap their neighbours, so the reference runs them on met2 at two heights. Keep met1 free around
a track crossing (x = 0.17 + 0.34 i, y = 0.17 + 0.34 j um) on every pin so that a router can reach it.

**Grading** (`tclsh labs/06_sub4/check.tcl your.mag`, 13 points):

| item | points | passes when |
|---|---|---|
| Magic DRC, drc(full), cell between two tap cells / in an abutment array with kit cells | 1 + 1 | 0 errors |
| KLayout sky130A_mr.drc (feol, beol, offgrid), same two layouts | 1 + 1 | 0 errors |
| LVS (netgen) against the reference CDL | 2 | circuits match uniquely |
| function, extracted R+C netlist, tt (25 C, 1.8 V) and ss (100 C, 1.6 V) | 2 + 2 | 90 steps (18 shift cycles, one phase pulse per step) equal the Verilog model, every output within 10 % of its rail at each step's end |
| margin: minimum phase gap at ss | 2 | -0.55 ns <= gap_min <= 0.10 ns |
| area, per bit: against 4 x sky130_fd_sc_hd__dfxtp_1 (64 sites) | 1 | width <= 64 sites |

The function vectors (`cells/inpulse__sub4_1/spec.tcl`) pulse one phase per step (0.4 ns at tt,
0.5 ns at ss, as in lab 3); the data bit of a cycle is put on IN/INB either in the CK1 step or
already in the CKT step, so Q1 must also hold against a changed IN for four steps.

**Margin: minimum phase gap** (`labs/06_sub4/margins.tcl`, one ngspice session, model library
`libs.tech/ngspice/sky130.lib.spice`, ss 100 C 1.6 V, 0.5 ns pulses, 50 ps ramps, 5 fF on every
output). Five shifts with 1.0 ns between the pulses load Q1 Q2 Q3 Q4 T = 1 0 1 0 1; then two
shifts with the gap under test (IN = 0, then IN = 1) must flip every latch (0 1 0 1 0, then
1 0 1 0 1; each output within 10 % of its rail 2 ns after the last pulse). The gap runs from the
50 % fall of one pulse to the 50 % rise of the next; negative values are overlaps. Bisection
(7 steps) between -0.6 ns (taken as failing) and 1.0 ns (must pass). When two phases overlap, the
latch written second already changes the input of the latch written first while that one's
pulse is still on: the block tolerates an overlap shorter than the write delay of a latch. The
reference measures -0.163 ns (it tolerates an overlap of 0.16 ns); the band asks for a block that
shifts with the generator of lab 5, whose gaps are at least 0.05 ns (upper limit 0.10 ns), and
flags a result at the search's lower end (-0.55 ns) as suspicious (a latch that cannot change).

**Area.** The block holds four data bits: the grader compares its width with four
sky130_fd_sc_hd__dfxtp_1 (4 x 16 = 64 sites). The reference is 37 sites, 58 % of that.
`tests/cases/chain/run.tcl` and `docs/chain16.md` compare a 16-bit chain of these blocks with
its generator against 16 dfxtp_1 in area, speed and energy.
