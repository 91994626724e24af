# Abutment arrays (issue 13)

`make check` builds two arrays from the .mag sources as a placer builds rows (flow/pairs.tcl) and
checks each with Magic's full DRC and the kit's KLayout deck (sky130A_mr.drc, feol, beol, offgrid):

- **ours**: every ordered pair of our cells, the tap included (12 cells, 144 ordered pairs), side
  by side. A row walks an order-2 de Bruijn sequence, in which every ordered pair is adjacent once;
  four rows, normal and flipped about a shared rail: every cell as drawn, every second cell
  mirrored (MY) starting with the first and with the second (so every pair also appears with its
  right cell mirrored), and as drawn again.
- **kit**: every cell of ours (11) between the 22 sky130_fd_sc_hd cells of flow/pairs_kit.txt,
  each kit cell once on its left and once on its right, in a normal row and, mirrored, in a
  flipped row.

Taps go only where a placer puts them: before a cell whose diffusion, up to its own first tap
column, would end more than 27 um from the last tap (pgen5_1 and sub4_1 carry tap columns of their
own). A tap that falls between two cells is followed by the cell before it again, so that pair
stays adjacent; the arrays are checked to hold every required pair (`pairs_*_complete`).

Measured 2026-12-17 on this machine (one core, `tclsh flow/pairs.tcl ours|kit`):

| array | rows | cells | size (um) | pairs required / adjacent | Magic DRC full | KLayout deck |
|---|---|---|---|---|---|---|
| ours | 4 | 858 | 1677.6 x 10.88 | 288 / 432 | 0 errors, 34.6 s | 0 errors, 14.6 s |
| kit | 22 | 1446 | 927.4 x 59.84 | 968 / 1042 | 0 errors, 34.3 s | 0 errors, 17.1 s |
| ours, with sub4_1 and sspl_1 as committed before (tests/cases/layout_before/) | 4 | 858 | 1677.6 x 10.88 | 288 / 432 | 0 errors, 39.7 s | **8 errors, nsdm.1** (caught) |

Magic's full DRC does not see the nsdm notch that the earlier sub4_1 and sspl_1 left beside a
neighbour (their n diffusion reached y 0.90, the derived nsdm 1.025, above the template's 1.015
band); the kit deck does. Both cells now keep their n diffusion within 0.235..0.89 (docs/template.md),
and the template band check (`template` in every cell's checks) catches a shape 5 nm past any band.
The arrays add about 100 CPU-s to make check's checks stage and 55 CPU-s (the earlier layouts) to its
faults stage.

## The kit cells and what reaches their edges

Distances in um from the left / right cell edge (li1 and met1 between the rails only), measured with
`klayout -b -r flow/kit_edges.py -rd kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds -rd cells=flow/pairs_kit.txt`:

| cell | width | diff | tap | poly | li1 | met1 | hvtp |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | 1.38 | 0.340 / 0.370 | - | 0.320 / 0.630 | 0.320 / 0.330 | - | yes |
| sky130_fd_sc_hd__buf_1 | 1.38 | 0.135 / 0.135 | - | 0.135 / 0.385 | 0.105 / 0.085 | - | yes |
| sky130_fd_sc_hd__nand2_1 | 1.38 | 0.155 / 0.135 | - | 0.105 / 0.105 | 0.085 / 0.085 | - | yes |
| sky130_fd_sc_hd__nor2_1 | 1.38 | 0.135 / 0.155 | - | 0.110 / 0.105 | 0.085 / 0.085 | - | yes |
| sky130_fd_sc_hd__a21oi_1 | 1.84 | 0.150 / 0.135 | - | 0.105 / 0.130 | 0.095 / 0.095 | - | yes |
| sky130_fd_sc_hd__o21ai_0 | 1.84 | 0.160 / 0.135 | - | 0.115 / 0.105 | 0.085 / 0.100 | - | yes |
| sky130_fd_sc_hd__xor2_1 | 3.22 | 0.175 / 0.135 | - | 0.375 / 0.435 | 0.085 / 0.085 | - | yes |
| sky130_fd_sc_hd__mux2_1 | 4.14 | 0.135 / 0.345 | - | 0.380 / 0.625 | 0.090 / 0.085 | - | yes |
| sky130_fd_sc_hd__clkbuf_1 | 1.38 | 0.135 / 0.135 | - | 0.375 / 0.135 | 0.085 / 0.105 | - | yes |
| sky130_fd_sc_hd__conb_1 | 1.38 | - | - | 0.105 / 0.105 | 0.085 / 0.085 | - | yes |
| sky130_fd_sc_hd__diode_2 | 0.92 | 0.155 / 0.135 | - | - | 0.085 / 0.085 | - | yes |
| sky130_fd_sc_hd__decap_3 | 1.38 | 0.135 / 0.135 | - | 0.255 / 0.255 | 0.085 / 0.085 | - | yes |
| sky130_fd_sc_hd__fill_1 | 0.46 | - | - | - | - | - | yes |
| sky130_fd_sc_hd__tapvpwrvgnd_1 | 0.46 | - | 0.145 / 0.145 | - | 0.085 / 0.085 | - | yes |
| sky130_fd_sc_hd__dfxtp_1 | 7.36 | 0.135 / 0.175 | - | 0.110 / 0.375 | 0.090 / 0.085 | 0.570 / 2.395 | yes |
| sky130_fd_sc_hd__dlxtp_1 | 5.52 | 0.135 / 0.135 | - | 0.110 / 0.375 | 0.090 / 0.085 | 0.550 / 2.360 | yes |
| sky130_fd_sc_hd__sdfxtp_1 | 9.66 | 0.135 / 0.140 | - | 0.115 / 0.325 | 0.095 / 0.085 | 0.580 / 2.800 | yes |
| sky130_fd_sc_hd__edfxtp_1 | 11.04 | 0.135 / 0.275 | - | 0.115 / 0.555 | 0.095 / 0.245 | 0.575 / 1.110 | yes |
| sky130_fd_sc_hd__dlclkp_1 | 6.44 | 0.135 / 0.135 | - | 0.105 / 0.390 | 0.085 / 0.085 | 0.085 / 1.000 | yes |
| sky130_fd_sc_hd__einvp_1 | 2.30 | 0.135 / 0.135 | - | 0.110 / 0.105 | 0.085 / 0.085 | - | yes |
| sky130_fd_sc_hd__fa_1 | 7.36 | 0.135 / 0.310 | - | 0.380 / 0.570 | 0.085 / 0.120 | 1.010 / 0.980 | yes |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | 2.76 | 0.135 / 0.135 | - | 0.195 / 0.395 | 0.090 / 0.105 | - | yes |
