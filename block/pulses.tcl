# Pulsed clocks of the inpulse block, read by constraint.sdc (ORFS) and sta.tcl (OpenSTA).
# name, pulse output pin, its pgen's CLK pin, and the model's tt_025C_1v80 delays (ns) from a
# rising CLK edge to the pulse's rise and fall (the specify blocks of
# cells/inpulse__pgen5_1/inpulse__pgen5_1.v and cells/inpulse__pgen_1/inpulse__pgen_1.v).
set pulses {
    ckt u_pg5/CKT u_pg5/CLK 0.15 0.70
    ck4 u_pg5/CK4 u_pg5/CLK 0.95 1.50
    ck3 u_pg5/CK3 u_pg5/CLK 1.75 2.30
    ck2 u_pg5/CK2 u_pg5/CLK 2.55 3.10
    ck1 u_pg5/CK1 u_pg5/CLK 3.35 3.90
    ckp u_pg/CKP  u_pg/CLK  0.13 0.67
}
