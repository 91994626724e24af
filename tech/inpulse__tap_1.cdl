* inpulse__tap_1: well tap, nwell to VPWR and substrate to VGND; no devices (used by block LVS).
.subckt inpulse__tap_1 VGND VPWR
.ends
