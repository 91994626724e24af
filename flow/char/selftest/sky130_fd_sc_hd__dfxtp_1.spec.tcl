# Test spec for flow/char self-tests against the kit cell sky130_fd_sc_hd__dfxtp_1, extracted
# by flow/extract.tcl into build/char/kit/ (the kit cell itself is never copied into the repo).
dict set spec cell sky130_fd_sc_hd__dfxtp_1
dict set spec inputs {CLK D}
dict set spec outputs {Q}
dict set spec char {type ff clock CLK data D outputs {Q 1}}
