magic
tech sky130A
magscale 1 2
timestamp 1797390188
<< nwell >>
rect -38 261 682 582
<< pwell >>
rect 20 -20 60 20
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 644 561
rect 153 330 187 469
rect 443 357 527 391
rect 85 202 119 268
rect 221 218 409 256
rect 493 221 560 255
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 644 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
<< metal1 >>
rect 0 561 644 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 644 561
rect 0 496 644 527
rect 0 17 644 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 644 17
rect 0 -48 644 -17
<< labels >>
flabel locali 85 202 119 268 0 FreeSans 320 0 0 0 D
port 5 nsew signal input
flabel locali 443 357 527 391 0 FreeSans 320 0 0 0 DB
port 6 nsew signal input
flabel locali 493 221 560 255 0 FreeSans 320 0 0 0 CKP
port 7 nsew signal input
flabel locali 221 218 409 256 0 FreeSans 320 0 0 0 Q
port 8 nsew signal output
flabel locali 153 330 187 469 0 FreeSans 320 0 0 0 QB
port 9 nsew signal output
flabel metal1 0 -48 644 48 0 FreeSans 320 0 0 0 VGND
port 1 nsew ground bidirectional
flabel metal1 0 496 644 592 0 FreeSans 320 0 0 0 VPWR
port 2 nsew power bidirectional
flabel nwell 20 520 60 560 0 FreeSans 320 0 0 0 VPB
port 3 nsew power bidirectional
flabel pwell 20 -20 60 20 0 FreeSans 320 0 0 0 VNB
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 644 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_HVTP 0 250 644 544
string MASKHINTS_PSDM 0 271 644 582
string MASKHINTS_NSDM 0 -38 644 203
string MASKHINTS_STDCELL 0 0 644 544
<< end >>
