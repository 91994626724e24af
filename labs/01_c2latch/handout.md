# Lab 1: the clocked-inverter (C2MOS) latch

**Goal.** Lay out a positive-level latch in SKY130 (sky130A, Magic 8.3) that abuts the
sky130_fd_sc_hd library: Q follows D while GATE is high and holds while GATE is low.

**Circuit (12 transistors, all W = 0.42 um, L = 0.15 um).** GATE -> GN inverter; an input clocked
inverter D -> X (on while GATE = 1: nmos stack GATE/D, pmos stack GN/D); a feedback clocked
inverter Q -> X (on while GATE = 0: nmos GN/Q, pmos GATE/Q); an output inverter X -> Q.
Devices: `nfet_01v8` (Magic `scnfet`) and `pfet_01v8_hvt` (`scpfethvt`) only. The reference
schematic is `cells/inpulse__c2latch_1/inpulse__c2latch_1.cdl`.

**Start from** `labs/01_c2latch/skeleton.mag`: 9 sites (4.14 x 2.72 um), met1 rails, nwell, pin
labels D, GATE (inputs) and Q (output) on li1, and the implant-edge properties of the template
(`docs/template.md`). Keep the boundary, the rails and the pin names. Hint: the two clocked
inverters need split gates (n and p of one column on different clocks); poly and li1 cross
freely, and met1 may be used between the rails.

**Grading** (`tclsh labs/01_c2latch/check.tcl your.mag`, 13 points):

| item | points | passes when |
|---|---|---|
| Magic DRC, drc(full), cell between two tap cells / in an abutment array with kit cells | 1 + 1 | 0 errors |
| KLayout sky130A_mr.drc (feol, beol, offgrid), same two layouts | 1 + 1 | 0 errors |
| LVS (netgen) against the reference CDL | 2 | circuits match uniquely |
| function, extracted R+C netlist, tt (25 C, 1.8 V) and ss (100 C, 1.6 V) | 2 + 2 | 38 vectors equal the Verilog model |
| margin: setup time of D to the falling GATE edge at ss | 2 | 0.00 ns <= t_setup <= 0.60 ns |
| area against sky130_fd_sc_hd__dlxtp_1 (12 sites) | 1 | width <= 12 sites |

The setup criterion: D flips t_setup before GATE falls; after 2 ns Q must hold the new value
within 10 % of the rail. Both D edges are measured and the larger is reported. The reference
measures 0.45 ns at ss; the band leaves room for a slower but correct layout.
The grade is printed and written to `build/grades/01.<pid>/grade.json`.
