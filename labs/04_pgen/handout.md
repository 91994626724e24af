# Lab 4: the pulse generator

**Goal.** Lay out, in SKY130 (sky130A, Magic 8.3), a cell that abuts sky130_fd_sc_hd and turns
every rising edge of CLK into one short positive pulse on CKP, wide enough to write the lab 3
SSASPL latches at every corner and under mismatch, and strong enough to drive four of them.

**Circuit (14 transistors).** CKP = CLK AND NOT(CLK delayed): a three-inverter delay chain
CLK -> d1 -> d2 -> d3, a NAND2 of CLK and d3, and an output inverter of two fingers. The pulse
width is the chain's delay for a rising CLK, whose slow step is d2 rising through the middle
inverter's pfet; that pfet is long (L = 1.0 um) so the width follows the pfet across corners, as
the SSASPL's minimum pulse does (its write ends with the other side rising through an hvt pfet;
slow-nfet/slow-pfet corners ss and fs are its worst). A falling CLK edge gives no pulse (the NAND
sees CLK = 0). Sizes (W/L um): first inverter n 0.65/0.15, p 0.42/0.15; second n 0.42/0.15,
p 0.42/1.0; third n 0.42/0.15, p 0.42/0.15; NAND n 0.65 (two in series), p 0.42 (two in
parallel); output inverter n 2 x 0.65, p 2 x 0.90. Devices `nfet_01v8` (Magic `scnfet`) and
`pfet_01v8_hvt` (`scpfethvt`) only. Reference schematic:
`cells/inpulse__pgen_1/inpulse__pgen_1.cdl`; layout `cells/inpulse__pgen_1/place.tcl`.

**Load.** CKP drives the CKP gates of four SSASPL latches plus about 30 um of wire. The benches
state it two ways: four extracted `inpulse__ssaspl_1` cells plus 5 fF (the margin tables in
`docs/pgen_margins.md`), or one 10 fF capacitor (four CKP inputs of ~1.1 fF each, measured on the
extracted latch while it writes, plus the wire; used by the function test and this grader).

**Start from** `labs/04_pgen/skeleton.mag`: 14 sites (6.44 x 2.72 um), rails, nwell, pin labels
CLK (input, li1 pad with a poly contact expected under it) and CKP (output, li1 column), and the
template's implant edges (`docs/template.md`). Keep the boundary, the rails and the pin names.
Hints: the chain and the NAND need one crossing of wires: poly and li1 cross freely, and met1 may
be used between the rails (the reference takes d3 back to the NAND on met1). A long-L gate is an
L-shaped poly: 0.15 wide over the nfet, 1.0 wide over the pfet.

**Grading** (`tclsh labs/04_pgen/check.tcl your.mag`, 13 points):

| item | points | passes when |
|---|---|---|
| Magic DRC, drc(full), cell between two tap cells / in an abutment array with kit cells | 1 + 1 | 0 errors |
| KLayout sky130A_mr.drc (feol, beol, offgrid), same two layouts | 1 + 1 | 0 errors |
| LVS (netgen) against the reference CDL | 2 | circuits match uniquely |
| function, extracted R+C netlist, tt and ss | 2 + 2 | CKP is 0 at the end of every step (16 vectors) as in the Verilog model |
| margin: CKP pulse width at ss (100 C, 1.6 V), 10 fF load | 2 | 0.561 ns <= width <= 2.5 ns |
| area against a kit delay cell + AND (dlygate4sd3_1 8 + and2b_2 7 = 15 sites) | 1 | width <= 15 sites |

The width is measured at 50 % of VDD on the second of two CLK edges (0.1 ns ramps). The lower
edge of the band is 1.5 x the SSASPL minimum pulse width at ss (0.374 ns, `docs/ssaspl_margins.md`):
a pulse narrower than that scores 0 with the message `pulse_width_ss = ... ns, pass band
0.561..2.5`, and a cell that gives no pulse at all scores 0 with `pulse_width_ss not measurable`.
The item also requires exactly one pulse per edge reaching 90 % of VDD. The reference measures
about 1.13 ns at ss.

Note: the function test samples at each step's end, where CKP is 0 for a correct cell and also
for one that never pulses; the pulse itself is checked by the margin item and by
`pulse_check` in `labs/04_pgen/pulse.tcl` (every corner, width band, one pulse per rising edge,
quiet between pulses).

**Planted fault** (`tclsh labs/04_pgen/planted.tcl`): the reference with a met1 jumper from
CLK to d2 (the first two delay stages bypassed) must lose the margin item.

**Margins** (`tclsh labs/04_pgen/pulse.tcl`, one ngspice session per corner, tt ss ff sf fs,
200 Monte Carlo samples each): `docs/pgen_margins.md`.
