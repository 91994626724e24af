# SSASPL pulsed latch (inpulse__ssaspl_1): pulse-width margins

Measured with `labs/03_ssaspl/margins.tcl` on the Magic-extracted netlist with parasitic R and C
(`flow/extract.tcl`), model library `libs.tech/ngspice/sky130.lib.spice` (corners as in
`flow/corners.tcl`), 5 fF on Q and QB, CKP with 50 ps ramps. Pulse width is measured at 50 % of VDD.
A write is good when, 3.5 ns after the pulse, Q and QB lie within 10 % of their rails.
One ngspice session per corner; the ss and sf sessions load the `*_mm` sections and run the
nominal bisection with `mc_mm_switch=0`.

Cell: 7 sites (3.22 um), nfet_01v8 W=0.65 (foot, D, DB, both inverter nfets), pfet_01v8_hvt W=0.42,
all L=0.15.

## Minimum pulse width (nominal, 11-step bisection)

| corner | write 1 (ns) | write 0 (ns) |
|---|---|---|
| tt 25C 1.80V | 0.169 | 0.162 |
| ss 100C 1.60V | 0.374 | 0.364 |
| ff -40C 1.95V | 0.102 | 0.097 |
| sf 25C 1.80V | 0.125 | 0.120 |
| fs 25C 1.80V | 0.281 | 0.269 |

The slow corners are those with a slow nfet (ss, fs): the data nfet and the foot in series must
pull Q or QB below the inverter threshold against the pfet, and the other side must then rise
through the hvt pfet. Writing 1 (through the met1 strap between the two X diffusions) is about
3 % slower than writing 0.

## Monte Carlo mismatch flip test (500 samples, seeds 1..500)

Each sample: preset 0 with a long pulse, D/DB toggled while CKP is low (hold check), then a pulse
writing 1 and a pulse writing 0. A sample fails if any of the three checks fails.

| corner | pulse (ns) | fails | write 1 fails | write 0 fails | hold fails |
|---|---|---|---|---|---|
| ss | 0.400 | 165 | 110 | 55 | 0 |
| ss | 0.449 (1.2 x nominal min) | 10 | 8 | 2 | 0 |
| ss | 0.500 | 0 | 0 | 0 | 0 |
| sf | 0.400 | 0 | 0 | 0 | 0 |
| sf | 0.151 (1.2 x nominal min) | 11 | 9 | 2 | 0 |

Mismatch spreads the slow-corner minimum well above its nominal 0.37 ns: a 0.4 ns pulse fails in a
third of the ss samples, 1.2 x the nominal minimum still fails 2 %, and 0.5 ns passed all 500.
The lab therefore drives the latch with 0.5 ns at ss (`cells/inpulse__ssaspl_1/spec.tcl`).

Reproduce: `tclsh labs/03_ssaspl/margins.tcl` (about 15 min; `-corners`, `-mc`, `-samples`, `-pw`,
`-seed`, `-netlist`, `-out` override the defaults), after extracting the cell into
`build/inpulse__ssaspl_1/`.
