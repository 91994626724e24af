# Damage harness: what caught what

Made by tests/faults/table.tcl from the last `make check`. Each damaged copy is made at check time
(tests/faults/damage.tcl) and run through the normal check named in the column.

| cell | spacing cut (Magic DRC) | spacing cut (KLayout DRC) | only contact removed (LVS) | inputs swapped (LVS) | inputs swapped (function) | inner node cut (LVS) | inner node cut (function) | LEF pin moved (LEF check) |
|---|---|---|---|---|---|---|---|---|
| inpulse__c2latch_1 | caught: Magic DRC full, taps: 13 errors (li.3 8, li.c2 3, li.6 2) | caught: KLayout sky130A_mr.drc, taps: 3 errors (li.3 2, li.6 1) | caught: LVS against inpulse__c2latch_1.cdl: circuits do not match (To | caught: LVS against inpulse__c2latch_1.cdl: circuits do not match (To | caught: function tt: 17 mismatches, first: step 2 Q: expected 0 got 1 | caught: LVS against inpulse__c2latch_1.cdl: circuits do not match (Ne | caught: function tt: 38 mismatches, first: step 0 Q: expected 0 got x | caught: LEF: pin D shapes differ from the layout |
| inpulse__edff_1 | caught: Magic DRC full, taps: 13 errors (li.3 8, li.c2 3, li.6 2) | caught: KLayout sky130A_mr.drc, taps: 3 errors (li.3 2, li.6 1) | caught: LVS against inpulse__edff_1.cdl: circuits do not match (Top l | caught: LVS against inpulse__edff_1.cdl: circuits do not match (Top l | caught: function tt: 27 mismatches, first: step 1 Q: expected 0 got 1 | caught: LVS against inpulse__edff_1.cdl: circuits do not match (Netli | caught: function tt: 33 mismatches, first: step 1 Q: expected 0 got 1 | caught: LEF: pin D shapes differ from the layout |
| inpulse__edff_2 | caught: Magic DRC full, taps: 13 errors (li.3 8, li.c2 3, li.6 2) | caught: KLayout sky130A_mr.drc, taps: 3 errors (li.3 2, li.6 1) | caught: LVS against inpulse__edff_2.cdl: circuits do not match (Top l | caught: LVS against inpulse__edff_2.cdl: circuits do not match (Top l | caught: function tt: 24 mismatches, first: step 15 Q: expected 0 got  | caught: LVS against inpulse__edff_2.cdl: circuits do not match (Netli | caught: function tt: 33 mismatches, first: step 1 Q: expected 0 got 1 | caught: LEF: pin D shapes differ from the layout |
| inpulse__pgen5_1 | caught: Magic DRC full, taps: 13 errors (li.3 8, li.c2 3, li.6 2) | caught: KLayout sky130A_mr.drc, taps: 3 errors (li.3 2, li.6 1) | caught: LVS against inpulse__pgen5_1.cdl: circuits do not match (Top  | caught: LVS against inpulse__pgen5_1.cdl: circuits do not match (Top  | caught: function tt: 6 mismatches, first: pulse: CK4_c period 1: gap  | caught: LVS against inpulse__pgen5_1.cdl: circuits do not match (Netl | caught: function tt: 12 mismatches, first: step 0 CKT: expected 0 got | caught: LEF: pin CLK shapes differ from the layout |
| inpulse__pgen_1 | caught: Magic DRC full, taps: 13 errors (li.3 8, li.c2 3, li.6 2) | caught: KLayout sky130A_mr.drc, taps: 3 errors (li.3 2, li.6 1) | caught: LVS against inpulse__pgen_1.cdl: circuits do not match (Top l | caught: LVS against inpulse__pgen_1.cdl: circuits do not match (Top l | caught: function tt: 3 mismatches, first: pulse: CKP_c period 1: no p | caught: LVS against inpulse__pgen_1.cdl: circuits do not match (Netli | caught: function tt: 20 mismatches, first: step 0 CKP: expected 0 got | caught: LEF: pin CLK shapes differ from the layout |
| inpulse__ppcff_1 | caught: Magic DRC full, taps: 13 errors (li.3 8, li.c2 3, li.6 2) | caught: KLayout sky130A_mr.drc, taps: 3 errors (li.3 2, li.6 1) | caught: LVS against inpulse__ppcff_1.cdl: circuits do not match (Top  | caught: LVS against inpulse__ppcff_1.cdl: circuits do not match (Top  | caught: function tt: 21 mismatches, first: step 1 Q: expected 0 got 1 | caught: LVS against inpulse__ppcff_1.cdl: circuits do not match (Netl | caught: function tt: 16 mismatches, first: step 1 Q: expected 0 got 1 | caught: LEF: pin D shapes differ from the layout |
| inpulse__sdff_1 | caught: Magic DRC full, taps: 13 errors (li.3 8, li.c2 3, li.6 2) | caught: KLayout sky130A_mr.drc, taps: 3 errors (li.3 2, li.6 1) | caught: LVS against inpulse__sdff_1.cdl: circuits do not match (Top l | caught: LVS against inpulse__sdff_1.cdl: circuits do not match (Top l | caught: function tt: 32 mismatches, first: step 1 Q: expected 0 got 1 | caught: LVS against inpulse__sdff_1.cdl: circuits do not match (Netli | caught: function tt: 21 mismatches, first: step 1 Q: expected 0 got 1 | caught: LEF: pin D shapes differ from the layout |
| inpulse__sdff_2 | caught: Magic DRC full, taps: 13 errors (li.3 8, li.c2 3, li.6 2) | caught: KLayout sky130A_mr.drc, taps: 3 errors (li.3 2, li.6 1) | caught: LVS against inpulse__sdff_2.cdl: circuits do not match (Top l | caught: LVS against inpulse__sdff_2.cdl: circuits do not match (Top l | caught: function tt: 32 mismatches, first: step 1 Q: expected 0 got 1 | caught: LVS against inpulse__sdff_2.cdl: circuits do not match (Netli | caught: function tt: 21 mismatches, first: step 1 Q: expected 0 got 1 | caught: LEF: pin D shapes differ from the layout |
| inpulse__ssaspl_1 | caught: Magic DRC full, taps: 13 errors (li.3 8, li.c2 3, li.6 2) | caught: KLayout sky130A_mr.drc, taps: 3 errors (li.3 2, li.6 1) | caught: LVS against inpulse__ssaspl_1.cdl: circuits do not match (Top | caught: LVS against inpulse__ssaspl_1.cdl: circuits do not match (Top | caught: function tt: 76 mismatches, first: step 2 Q: expected 0 got 1 | caught: LVS against inpulse__ssaspl_1.cdl: circuits do not match (Top | caught: function tt: 68 mismatches, first: step 0 Q: expected 1 got 0 | caught: LEF: pin CKP shapes differ from the layout |
| inpulse__sspl_1 | caught: Magic DRC full, taps: 13 errors (li.3 8, li.c2 3, li.6 2) | caught: KLayout sky130A_mr.drc, taps: 3 errors (li.3 2, li.6 1) | caught: LVS against inpulse__sspl_1.cdl: circuits do not match (Top l | caught: LVS against inpulse__sspl_1.cdl: circuits do not match (Top l | caught: function tt: 140 mismatches, first: step 0 Q: expected 1 got  | caught: LVS against inpulse__sspl_1.cdl: circuits do not match (Netli | caught: function tt: 88 mismatches, first: step 0 Q: expected 1 got 0 | caught: LEF: pin CKP shapes differ from the layout |
| inpulse__sub4_1 | caught: Magic DRC full, taps: 12 errors (li.3 8, li.c2 2, li.6 2) | caught: KLayout sky130A_mr.drc, taps: 3 errors (li.3 2, li.6 1) | caught: LVS against inpulse__sub4_1.cdl: circuits do not match (Top l | caught: LVS against inpulse__sub4_1.cdl: circuits do not match (Netli | caught: function tt: 920 mismatches, first: step 4 Q1: expected 1 got | caught: LVS against inpulse__sub4_1.cdl: circuits do not match (Top l | caught: function tt: 298 mismatches, first: step 12 Q3: expected 1 go | caught: LEF: pin CKT shapes differ from the layout |

## Planted lab faults (labs/*/planted.tcl, graded by the lab's own check.tcl)

| lab | result |
|---|---|
| 03_ssaspl | planted foot_node_cut caught grade 0/6; lvs: LVS against inpulse__ssaspl_1.cdl: circuits do not match (Top level cell failed pin matching.); function_tt: function tt: 68 mismatches, first: step 0 Q: expected 1 got 0 (-0.000 V); function_ss: function ss: 60 mismatches, first: step 5 Q: expected 1 got 0 (0.000 V) |
| 04_pgen | planted narrow_pulse caught grade 0/2; pulse_width_ss: pulse_width_ss not measurable: no CKP pulse at ss |
| 05_pgen5 | planted overlap caught grade 0/2; min_gap_ss: min_gap_ss = -1.1703 ns, pass band 0.10..2.0 |
| 07_sdff | planted d_si_swapped caught grade 0/6; lvs: LVS against inpulse__sdff_1.cdl: circuits do not match (Top level cell failed pin matching.); function_tt: function tt: 32 mismatches, first: step 1 Q: expected 0 got 1 (1.800 V); function_ss: function ss: 32 mismatches, first: step 1 Q: expected 0 got 1 (1.600 V) |
| 09_scanpl | planted d_si_swapped caught grade 0/6; lvs: LVS against inpulse__sspl_1.cdl: circuits do not match (Top level cell failed pin matching.); function_tt: function tt: 140 mismatches, first: step 0 Q: expected 1 got 0 (-0.000 V); function_ss: function ss: 140 mismatches, first: step 0 Q: expected 1 got 0 (0.000 V) |

## No cell equals a kit cell (flow/xor_kit.py: diff, poly, li1, met1; four orientations)

Smallest XOR area against every sky130_fd_sc_hd cell of the same width (0 would be a copy).

| cell | result |
|---|---|
| inpulse__c2latch_1 | width 4.14 um: 2528 windows of kit-cell width compared, xor_min_um2 3.0746 (sky130_fd_sc_hd__inv_1 R0 at x 0.00) |
| inpulse__edff_1 | width 8.74 um: 14016 windows of kit-cell width compared, xor_min_um2 3.3483 (sky130_fd_sc_hd__inv_1 R0 at x 2.30) |
| inpulse__edff_2 | width 9.20 um: 15440 windows of kit-cell width compared, xor_min_um2 2.6196 (sky130_fd_sc_hd__inv_2 R0 at x 7.82) |
| inpulse__pgen5_1 | width 38.64 um: 123608 windows of kit-cell width compared, xor_min_um2 1.9591 (sky130_fd_sc_hd__inv_1 R0 at x 21.16) |
| inpulse__pgen_1 | width 6.44 um: 7504 windows of kit-cell width compared, xor_min_um2 2.4326 (sky130_fd_sc_hd__inv_1 R0 at x 0.46) |
| inpulse__ppcff_1 | width 5.98 um: 6364 windows of kit-cell width compared, xor_min_um2 2.8389 (sky130_fd_sc_hd__inv_1 R180 at x 4.60) |
| inpulse__sdff_1 | width 9.20 um: 15440 windows of kit-cell width compared, xor_min_um2 2.3967 (sky130_fd_sc_hd__inv_1 R0 at x 7.82) |
| inpulse__sdff_2 | width 9.66 um: 16924 windows of kit-cell width compared, xor_min_um2 2.8623 (sky130_fd_sc_hd__inv_1 R0 at x 8.28) |
| inpulse__ssaspl_1 | width 3.22 um: 1108 windows of kit-cell width compared, xor_min_um2 2.9668 (sky130_fd_sc_hd__inv_1 R0 at x 0.00) |
| inpulse__sspl_1 | width 5.98 um: 6364 windows of kit-cell width compared, xor_min_um2 3.0856 (sky130_fd_sc_hd__inv_1 R0 at x 4.60) |
| inpulse__sub4_1 | width 17.02 um: 43332 windows of kit-cell width compared, xor_min_um2 3.0166 (sky130_fd_sc_hd__inv_1 R0 at x 13.80) |
| inpulse__tap_1 | width 0.46 um: 20 windows of kit-cell width compared, xor_min_um2 0.2719 (sky130_fd_sc_hd__tapvpwrvgnd_1 R0 at x 0.00) |
