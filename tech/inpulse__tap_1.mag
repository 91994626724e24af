magic
tech sky130A
magscale 1 2
timestamp 1797465675
<< nwell >>
rect -38 261 130 582
<< psubdiff >>
rect 29 135 63 170
rect 29 66 63 101
<< nsubdiff >>
rect 29 454 63 480
rect 29 386 63 420
rect 29 320 63 352
<< psubdiffcont >>
rect 29 101 63 135
<< nsubdiffcont >>
rect 29 420 63 454
rect 29 352 63 386
<< locali >>
rect 0 527 29 561
rect 63 527 92 561
rect 29 454 63 527
rect 29 386 63 420
rect 29 336 63 352
rect 29 135 63 151
rect 29 17 63 101
rect 0 -17 29 17
rect 63 -17 92 17
<< viali >>
rect 29 527 63 561
rect 29 -17 63 17
<< metal1 >>
rect 0 561 92 592
rect 0 527 29 561
rect 63 527 92 561
rect 0 496 92 527
rect 0 17 92 48
rect 0 -17 29 17
rect 63 -17 92 17
rect 0 -48 92 -17
<< labels >>
flabel metal1 0 -48 92 48 0 FreeSans 320 0 0 0 VGND
port 1 nsew ground bidirectional
flabel metal1 0 496 92 592 0 FreeSans 320 0 0 0 VPWR
port 2 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 92 544
string LEFclass CORE WELLTAP
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_HVTP 0 250 92 544
string MASKHINTS_PSDM 0 38 92 195 0 506 92 582
string MASKHINTS_NSDM 0 -38 92 38 0 279 92 506
string MASKHINTS_STDCELL 0 0 92 544
<< end >>
