# Lab 5: the five-phase non-overlap delayed pulse generator

**Goal.** Lay out, in SKY130 (sky130A, Magic 8.3), the delayed pulsed clock generator of the
reference paper (docs/references/000_*.txt, Figs. 5-7) as one row cell that abuts
sky130_fd_sc_hd: from one CLK it makes five pulses per rising edge, in the order CKT (the
temporary-storage phase) first, then CK4, CK3, CK2, CK1, each wide enough to write an SSASPL
latch at every corner and under mismatch, with a positive gap between neighbours so that each
latch of a 4-bit sub shift register closes before the latch feeding it changes.

**Circuit (78 transistors).** A chain n0 = CLK, n1, ..., n9. Stage k (k = 0 .. 4) is the lab 4
pulse generator: a three-inverter delay n(2k) -> n(2k+1) (= NOT n(2k), delayed by the pulse
width; the middle pfet is L = 1.0 um), a NAND2 of n(2k) and n(2k+1) and a two-finger output
inverter, so output k = n(2k) AND NOT n(2k+1). Between stages a gap inverter (pfet L = 0.4 um)
makes n(2k+2) = NOT n(2k+1) delayed: output k+1 starts one gap-inverter delay after output k
ends. Outputs: stage 0 CKT, 1 CK4, 2 CK3, 3 CK2, 4 CK1. As the paper notes, every pulse is cut
from two chain signals by its own gate, so the pulses keep their shape however long the chain
is. Reference: `cells/inpulse__pgen5_1/` (`place.tcl`, `inpulse__pgen5_1.cdl`).

The cell is 84 sites (38.64 um): too wide for the row's tap cells alone (every diffusion must lie
within 15 um of a well or substrate tap), so it carries two tap columns of its own (about 8 um
from each edge, so a neighbour without taps is covered too), tied to the rails like the tap cell,
and therefore has no VPB/VNB pins (nwell = VPWR, substrate =
VGND). The implant bands of the template are cut out around each tap column as in the tap cell.

**Load.** Each phase line runs along the 16-bit chain (four lab-6 sub shift registers of five
SSASPLs, one per phase), so each output drives four SSASPL CKP gates plus about 70 um of wire.
The benches state it two ways: four extracted `inpulse__ssaspl_1` cells plus 15 fF per output
(the tables in `docs/pgen_margins.md`), or one 20 fF capacitor per output (four CKP inputs of
~1.1 fF plus the wire; used by the function test, the Monte Carlo runs and this grader).

**Start from** `labs/05_pgen5/skeleton.mag`: 84 sites, rails, nwell, pin labels CLK (input, li1
pad) and CKT, CK4, CK3, CK2, CK1 (outputs, li1 columns on met1 tracks), the template's implant
bands. Keep the boundary, the rails and the pin names.

**Grading** (`tclsh labs/05_pgen5/check.tcl your.mag`, 13 points):

| item | points | passes when |
|---|---|---|
| Magic DRC, drc(full), cell between two tap cells / in an abutment array with kit cells | 1 + 1 | 0 errors |
| KLayout sky130A_mr.drc (feol, beol, offgrid), same two layouts | 1 + 1 | 0 errors |
| LVS (netgen) against the reference CDL | 2 | circuits match uniquely |
| function, extracted R+C netlist, tt and ss | 2 + 2 | every output 0 at the end of every step (8 vectors), as the Verilog model |
| margin: smallest gap between neighbouring phases at ss (100 C, 1.6 V), 20 fF per output | 2 | 0.10 ns <= gap <= 2.0 ns |
| area against a kit build: 5 x (dlygate4sd3_1 + and2b_2) + 4 x inv_1 = 87 sites | 1 | width <= 87 sites |

The gap is the next phase's rising 50 % crossing minus the previous phase's falling one, on the
second of two CLK edges. The margin item scores 0 with its reason when a phase is missing,
pulses twice, stays below 90 % of VDD, or is narrower than 1.5 x the SSASPL minimum pulse width
at ss (0.561 ns), and when the smallest gap is outside the band: overlapping phases read as a
negative gap (`min_gap_ss = -... ns, pass band 0.10..2.0`). The reference measures about 0.45 ns.

Note: the function test samples at each step's end, where every output is 0; the pulses (one per
edge and output, width, order, gaps) are checked by the margin item and by `pulse_check`
(`labs/04_pgen/pulse.tcl`, called with this cell's settings).

**Planted fault** (`tclsh labs/05_pgen5/planted.tcl`): the reference with CK4's chain input
jumpered to CLK (the first gap removed) must lose the margin item.

**Margins** (`tclsh labs/05_pgen5/phases.tcl`, one ngspice session per corner, tt ss ff sf fs,
200 Monte Carlo samples each): `docs/pgen_margins.md`.
