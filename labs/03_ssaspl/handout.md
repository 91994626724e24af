# Lab 3: the 7-transistor SSASPL pulsed latch

**Goal.** Lay out the static differential SSASPL of the reference
paper (docs/references/000_*.txt, Fig. 8) in SKY130 so that it abuts sky130_fd_sc_hd, and measure
how narrow its clock pulse may be.

**Circuit (exactly 7 transistors).** One nfet foot driven by the pulse clock CKP from node X to
VGND; two nfet data pull-downs from X, gated by D (pulls QB low) and DB (pulls Q low); two
cross-coupled inverters holding Q and QB. While CKP is high, Q takes D and QB takes DB; D and DB
must be complementary during the pulse. It is a ratioed cell: the series foot + data nfet must
overpower the hvt pfet of the inverter it fights at every corner. Reference sizes: every nfet
W = 0.65 um, both pfets W = 0.42 um, L = 0.15 um (`cells/inpulse__ssaspl_1/inpulse__ssaspl_1.cdl`).

**Start from** `labs/03_ssaspl/skeleton.mag` (7 sites, rails, nwell, pin labels CKP, D, DB, Q, QB).

**Grading** (`tclsh labs/03_ssaspl/check.tcl your.mag`, 13 points): Magic DRC full and KLayout DRC
between taps and in an abutment array (4 x 1); LVS (2); function at tt and ss on the R+C
extraction, including the stated swing: every output within 10 % of its rail at the end of each
step, at least 1 ns after the pulse (2 + 2); margin (2): minimum pulse width at ss (100 C, 1.6 V),
the wider of write-1 and write-0, by bisection, **pass band 0.05 ns .. 0.45 ns** (the reference
measures 0.374 ns; `docs/ssaspl_margins.md` has all corners and the Monte Carlo counts); area
against sky130_fd_sc_hd__dlxtp_1 (12 sites) (1).

**Planted fault** (`tclsh labs/03_ssaspl/planted.tcl`): the reference with the met1 strap of the
shared foot node cut must lose the LVS and both function items.
