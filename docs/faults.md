# Damage harness: what caught what

Made by tests/faults/table.tcl from the last `make check`. Each damaged copy is made at check time
(tests/faults/damage.tcl) and run through the normal check named in the column.

| cell | spacing cut (Magic DRC) | spacing cut (KLayout DRC) | only contact removed (LVS) | inputs swapped (LVS) | inputs swapped (function) | inner node cut (LVS) | inner node cut (function) | LEF pin moved (LEF check) |
|---|---|---|---|---|---|---|---|---|
| inpulse__c2latch_1 | caught: Magic DRC full, taps: 13 errors | caught: KLayout sky130A_mr.drc, taps: 3 errors | caught: LVS against inpulse__c2latch_1.cdl: circuits do not match (To | caught: LVS against inpulse__c2latch_1.cdl: circuits do not match (To | caught: function tt: 17 mismatches, first: step 2 Q: expected 0 got 1 | caught: LVS against inpulse__c2latch_1.cdl: circuits do not match (Ne | caught: function tt: 38 mismatches, first: step 0 Q: expected 0 got x | caught: LEF: pin D shapes differ from the layout |
| inpulse__pgen_1 | caught: Magic DRC full, taps: 13 errors | caught: KLayout sky130A_mr.drc, taps: 3 errors | caught: LVS against inpulse__pgen_1.cdl: circuits do not match (Top l | caught: LVS against inpulse__pgen_1.cdl: circuits do not match (Top l | **not caught** | caught: LVS against inpulse__pgen_1.cdl: circuits do not match (Netli | caught: function tt: 16 mismatches, first: step 0 CKP: expected 0 got | caught: LEF: pin CLK shapes differ from the layout |
| inpulse__ppcff_1 | caught: Magic DRC full, taps: 13 errors | caught: KLayout sky130A_mr.drc, taps: 3 errors | caught: LVS against inpulse__ppcff_1.cdl: circuits do not match (Top  | caught: LVS against inpulse__ppcff_1.cdl: circuits do not match (Top  | caught: function tt: 21 mismatches, first: step 1 Q: expected 0 got 1 | caught: LVS against inpulse__ppcff_1.cdl: circuits do not match (Netl | caught: function tt: 16 mismatches, first: step 1 Q: expected 0 got 1 | caught: LEF: pin D shapes differ from the layout |
| inpulse__sdff_1 | caught: Magic DRC full, taps: 13 errors | caught: KLayout sky130A_mr.drc, taps: 3 errors | caught: LVS against inpulse__sdff_1.cdl: circuits do not match (Top l | caught: LVS against inpulse__sdff_1.cdl: circuits do not match (Top l | caught: function tt: 32 mismatches, first: step 1 Q: expected 0 got 1 | caught: LVS against inpulse__sdff_1.cdl: circuits do not match (Netli | caught: function tt: 21 mismatches, first: step 1 Q: expected 0 got 1 | caught: LEF: pin D shapes differ from the layout |
| inpulse__sdff_2 | caught: Magic DRC full, taps: 13 errors | caught: KLayout sky130A_mr.drc, taps: 3 errors | caught: LVS against inpulse__sdff_2.cdl: circuits do not match (Top l | caught: LVS against inpulse__sdff_2.cdl: circuits do not match (Top l | caught: function tt: 32 mismatches, first: step 1 Q: expected 0 got 1 | caught: LVS against inpulse__sdff_2.cdl: circuits do not match (Netli | caught: function tt: 21 mismatches, first: step 1 Q: expected 0 got 1 | caught: LEF: pin D shapes differ from the layout |
| inpulse__ssaspl_1 | caught: Magic DRC full, taps: 13 errors | caught: KLayout sky130A_mr.drc, taps: 3 errors | caught: LVS against inpulse__ssaspl_1.cdl: circuits do not match (Top | caught: LVS against inpulse__ssaspl_1.cdl: circuits do not match (Top | caught: function tt: 76 mismatches, first: step 2 Q: expected 0 got 1 | caught: LVS against inpulse__ssaspl_1.cdl: circuits do not match (Top | caught: function tt: 68 mismatches, first: step 0 Q: expected 1 got 0 | caught: LEF: pin CKP shapes differ from the layout |
| inpulse__sub4_1 | caught: Magic DRC full, taps: 12 errors | caught: KLayout sky130A_mr.drc, taps: 3 errors | caught: LVS against inpulse__sub4_1.cdl: circuits do not match (Top l | caught: LVS against inpulse__sub4_1.cdl: circuits do not match (Netli | **not caught** | caught: LVS against inpulse__sub4_1.cdl: circuits do not match (Top l | **not caught** | caught: LEF: pin CKT shapes differ from the layout |
