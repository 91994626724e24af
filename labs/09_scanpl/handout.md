# Lab 9: the scan pulsed latch

**Goal.** Add a scan multiplexer to the SSASPL pulsed latch of lab 3 and lay the cell out in
SKY130 so that it abuts sky130_fd_sc_hd: while the pulse CKP is high, Q takes `SE ? SI : D` and
QB its complement; both hold while CKP is low. Then measure how narrow the pulse may be and how
early D, SI and SE must settle before the pulse ends.

**Circuit of the reference (15 transistors, `cells/inpulse__sspl_1/inpulse__sspl_1.cdl`).**
- SEB inverter (2).
- Pass-transistor mux onto node M (2 nfets): SEB passes D, SE passes SI. An nfet passes a high
  level only up to about VDD - Vt, so a pfet keeper from VPWR to M, gated by MB (1), lifts M to
  the rail once MB has fallen.
- MB inverter, MB = !M (2). M and MB are the complementary data pair the SSASPL core needs.
- SSASPL core (8): QB is pulled low through the stack CKP - M, Q through the stack CKP - MB (the
  clock nfet next to the output, each side with its own foot); two cross-coupled inverters hold
  Q and QB. While CKP is high exactly one stack conducts and overpowers the hvt pfet of the
  inverter it fights.

Why this circuit: the mux costs 5 devices and keeps the core's pull-downs two high, as in lab 3
(muxing inside the pull-downs needs three-high stacks and D/SI complements: 17+ devices); a
transmission-gate mux gives full levels without the keeper but its nfet and pfet halves cross
SE/SEB and D/SI over each other, which did not fit the cell height without a wider layout.
The price of the keeper: M rises slowly near VDD - Vt, so the setup time of a rising selected
input is the longest one: about 0.4 ns at tt, 1.8-1.9 ns at ss and 2.2 ns at fs, with the pulse
the library's generator gives (see the margins report, which shows why: M waits near VDD - Vt
until MB falls far enough to turn the keeper on). Beating this is an open design question.

Sizes: every nfet W = 0.65 um, every pfet (pfet_01v8_hvt) W = 0.42 um, L = 0.15 um.
The ratio that matters is the same as in lab 3: a two-high stack of 0.65 um nfets against one
0.42 um hvt pfet, which wins at every corner (tt, ss 100 C 1.6 V, ff -40 C 1.95 V, sf, fs).

**Start from** `labs/09_scanpl/skeleton.mag` (13 sites, rails, nwell, pin labels D, SI, SE, CKP,
Q, QB on li1, each over a met1 track crossing).

**Grading** (`tclsh labs/09_scanpl/check.tcl your.mag`, 13 points): Magic DRC full and KLayout
DRC between taps and in an abutment array (4 x 1); LVS against the reference CDL (2); function
at tt and ss on the R+C extraction, 44 vectors covering every edge of D, SI and SE with and
without a pulse, including the stated swing: every output within 10 % of its rail at the end of
each step (2 + 2); margin (2): minimum pulse width at ss (100 C, 1.6 V), the widest of writing 1
and writing 0 through the D path and through the SI path, by bisection, **pass band
0.05 ns .. 0.50 ns** (the reference value and all corners are in `docs/scanpl_margins.md`); area
against sky130_fd_sc_hd__sdfxtp_1 (21 sites) (1).

**Margins report** (`tclsh labs/09_scanpl/margins.tcl`, one ngspice session per corner): minimum
pulse width (both write directions, D and SI paths) and setup/hold of D, SI and SE to the falling
CKP edge at tt, ss, ff, sf and fs.

**Planted fault** (`tclsh labs/09_scanpl/planted.tcl`): the reference with its D and SI labels
swapped must lose the LVS and both function items.
