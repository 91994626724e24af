# Row template (inpulse, SKY130A, abuts sky130_fd_sc_hd)

All numbers in um; Magic internal units are 5 nm (`magscale 1 2`), so 1 um = 200 units.

| item | value | Magic units |
|---|---|---|
| row height | 2.72 | 544 |
| site | unithd, 0.46 wide | 92 |
| cell width | integer number of sites | 92*n |
| VGND rail | met1, y -0.24..0.24 (0.48 wide, centred on y=0), full width | -48..48 |
| VPWR rail | met1, y 2.48..2.96, centred on y=2.72 | 496..592 |
| li1 rails | y -0.085..0.085 and 2.635..2.805, full width, mcon every 0.46 at x=0.23+0.46k | |
| signal pins | li1, each holding an mcon (0.17 x 0.17) centred on a horizontal met1 track, y = 0.17+0.34k (the x free, on the 5 nm grid), as the router reaches pins on met1's preferred direction (checked from the LEF by `flow/pingrid.tcl`, make check `pingrid`; c2latch_1's D pad reaches down to 1.105 for the track at 1.19) | |

## Well and implant edges (fixed, so that any cell abuts any hd cell, also across a flipped row)

| layer | GDS | x extent | y extent | how it is made |
|---|---|---|---|---|
| nwell | 64/20 | -0.19 .. W+0.19 | 1.305 .. 2.91 | drawn in the .mag |
| hvtp | 78/44 | 0 .. W | 1.25 .. 2.72 | `MASKHINTS_HVTP 0 250 W 544` |
| psdm | 94/20 | 0 .. W | 1.355 .. 2.91 | `MASKHINTS_PSDM 0 271 W 582` |
| nsdm | 93/44 | 0 .. W | -0.19 .. 1.015 | `MASKHINTS_NSDM 0 -38 W 203` |
| areaid.standardc | 81/4 | 0 .. W | 0 .. 2.72 | `MASKHINTS_STDCELL 0 0 W 544` (also derived from sc devices) |
| npc | 95/20 | only where Magic derives it around poly contacts; a poly contact stays >= 0.37 um from the left and right edges so that its npc is >= 0.27 um from a neighbour's npc | | |

These are the same edges the hd cells use (read from the kit GDS, e.g. inv_1, dlxtp_1, tapvpwrvgnd_1),
so the implant layers of two neighbours merge into one rectangle at the shared edge and no
nsdm/psdm/hvtp width or spacing rule can fire there. Magic derives these layers from the devices;
the mask hints add the full-width bands so the derived shapes never end short of the edge.
The tap cell differs only where its taps are: its psdm covers the substrate tap at the bottom
and its nsdm covers the nwell tap at the top (as in hd's tap cells), via its own hints.

## Keep-outs at the left and right cell edges
- diffusion >= 0.135 from the edge (diff spacing 0.27 across the boundary)
- poly >= 0.105 from the edge (poly spacing 0.21)
- li1 and met1 (other than rails) >= 0.085 / 0.07 from the edge

## Devices
`nfet_01v8` (Magic type `scnfet`, written `scnmos`) and `pfet_01v8_hvt` (`scpfethvt`, written `scpmoshvt`)
only, L = 0.15, W >= 0.42. n diffusion sits in y 0.235..0.89 (Magic derives nsdm 0.125 around it,
so the top 0.89 keeps the derived nsdm inside the 1.015 band: a diffusion up to 0.90, as sub4_1 and
sspl_1 had, left a 0.26-0.365 um nsdm notch beside a neighbour, nsdm.1) and p diffusion in
1.48..2.485 (derived psdm from 1.355); taller devices use the band up to those limits. A poly
contact (licon) keeps 0.19 um from n diffusion and 0.235 um from p diffusion (licon.9 with psdm.5a
in Magic's deck). Poly stays within y 0.105 .. 2.615 so that a row flipped about a shared rail keeps
poly spacing.

## Checked
`make check` runs `flow/template_check.py` on every cell's GDS (check `template`): nwell, hvtp,
nsdm, psdm, n and p diffusion (diffusion under nsdm / psdm) and poly must lie inside the bands
above (diffusion and poly also inside the x keep-outs), a tap column's implants excepted (nsdm
y 1.395..2.53 over an nwell tap, psdm y 0.19..0.975 over a substrate tap, within 0.4 um of the tap,
as the tap cell and the tap columns of pgen5_1 and sub4_1 draw them). Its limit cases
(tests/faults/template_damage.tcl): a shape 5 nm past each band fails, the same shape at the edge
passes, and the sub4_1 and sspl_1 layouts committed before the fix fail.
