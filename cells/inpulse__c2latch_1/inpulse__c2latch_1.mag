magic
tech sky130A
magscale 1 2
timestamp 1797465584
<< checkpaint >>
rect -1150 -1213 1978 1752
<< nwell >>
rect -38 261 866 582
<< pwell >>
rect 20 -20 60 20
<< scnmos >>
rect 110 47 140 131
rect 206 47 236 131
rect 330 47 360 131
rect 478 47 508 131
rect 592 47 622 131
rect 688 47 718 131
<< scpmoshvt >>
rect 110 408 140 492
rect 206 408 236 492
rect 330 408 360 492
rect 478 408 508 492
rect 592 408 622 492
rect 688 408 718 492
<< ndiff >>
rect 32 106 110 131
rect 32 72 40 106
rect 74 72 110 106
rect 32 47 110 72
rect 140 106 206 131
rect 140 72 156 106
rect 190 72 206 106
rect 140 47 206 72
rect 236 47 330 131
rect 360 106 478 131
rect 360 72 397 106
rect 431 72 478 106
rect 360 47 478 72
rect 508 47 592 131
rect 622 106 688 131
rect 622 72 638 106
rect 672 72 688 106
rect 622 47 688 72
rect 718 106 796 131
rect 718 72 754 106
rect 788 72 796 106
rect 718 47 796 72
<< pdiff >>
rect 32 467 110 492
rect 32 433 40 467
rect 74 433 110 467
rect 32 408 110 433
rect 140 467 206 492
rect 140 433 156 467
rect 190 433 206 467
rect 140 408 206 433
rect 236 408 330 492
rect 360 467 478 492
rect 360 433 397 467
rect 431 433 478 467
rect 360 408 478 433
rect 508 408 592 492
rect 622 467 688 492
rect 622 433 638 467
rect 672 433 688 467
rect 622 408 688 433
rect 718 467 796 492
rect 718 433 754 467
rect 788 433 796 467
rect 718 408 796 433
<< ndiffc >>
rect 40 72 74 106
rect 156 72 190 106
rect 397 72 431 106
rect 638 72 672 106
rect 754 72 788 106
<< pdiffc >>
rect 40 433 74 467
rect 156 433 190 467
rect 397 433 431 467
rect 638 433 672 467
rect 754 433 788 467
<< poly >>
rect 110 492 140 518
rect 206 492 236 518
rect 330 492 360 518
rect 478 492 508 518
rect 592 492 622 518
rect 688 492 718 518
rect 110 290 140 408
rect 206 377 236 408
rect 194 361 248 377
rect 194 327 204 361
rect 238 327 248 361
rect 194 311 248 327
rect 98 274 152 290
rect 98 240 108 274
rect 142 240 152 274
rect 98 224 152 240
rect 110 131 140 224
rect 206 131 236 311
rect 330 285 360 408
rect 478 371 508 408
rect 478 361 544 371
rect 478 327 494 361
rect 528 327 544 361
rect 478 317 544 327
rect 592 290 622 408
rect 330 255 450 285
rect 420 220 450 255
rect 580 274 634 290
rect 580 240 590 274
rect 624 240 634 274
rect 580 224 634 240
rect 420 219 508 220
rect 312 203 378 213
rect 312 169 328 203
rect 362 169 378 203
rect 420 203 520 219
rect 420 190 476 203
rect 312 159 378 169
rect 466 169 476 190
rect 510 169 520 203
rect 330 131 360 159
rect 466 153 520 169
rect 478 131 508 153
rect 592 131 622 224
rect 688 219 718 408
rect 676 203 730 219
rect 676 169 686 203
rect 720 169 730 203
rect 676 153 730 169
rect 688 131 718 153
rect 110 21 140 47
rect 206 21 236 47
rect 330 21 360 47
rect 478 21 508 47
rect 592 21 622 47
rect 688 21 718 47
<< polycont >>
rect 204 327 238 361
rect 108 240 142 274
rect 494 327 528 361
rect 590 240 624 274
rect 328 169 362 203
rect 476 169 510 203
rect 686 169 720 203
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 828 561
rect 40 467 74 483
rect 140 467 206 527
rect 140 433 156 467
rect 190 433 206 467
rect 397 467 431 483
rect 622 467 688 527
rect 622 433 638 467
rect 672 433 688 467
rect 754 467 788 483
rect 40 361 74 433
rect 40 327 204 361
rect 238 327 254 361
rect 40 106 74 327
rect 108 287 142 290
rect 397 287 431 433
rect 754 361 788 433
rect 478 327 494 361
rect 528 327 788 361
rect 108 274 431 287
rect 142 253 431 274
rect 108 224 142 240
rect 328 203 362 219
rect 328 153 362 169
rect 40 56 74 72
rect 156 106 190 122
rect 156 17 190 72
rect 397 106 431 253
rect 574 240 590 274
rect 624 240 640 274
rect 574 221 640 240
rect 476 203 510 219
rect 686 203 720 219
rect 510 169 686 187
rect 476 153 720 169
rect 754 106 788 327
rect 622 72 638 106
rect 672 72 688 106
rect 397 56 431 72
rect 638 17 672 72
rect 754 56 788 72
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 828 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
rect 673 527 707 561
rect 765 527 799 561
rect 494 327 528 361
rect 328 169 362 203
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
<< metal1 >>
rect 0 561 828 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 828 561
rect 0 496 828 527
rect 488 361 534 373
rect 488 327 494 361
rect 528 327 534 361
rect 488 215 534 327
rect 322 203 534 215
rect 322 169 328 203
rect 362 169 534 203
rect 322 157 534 169
rect 0 17 828 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 828 17
rect 0 -48 828 -17
<< labels >>
flabel locali 574 221 640 274 0 FreeSans 320 0 0 0 D
port 5 nsew signal input
flabel locali 686 153 720 219 0 FreeSans 320 0 0 0 GATE
port 6 nsew signal input
flabel locali 40 56 74 483 0 FreeSans 320 0 0 0 Q
port 7 nsew signal output
flabel metal1 0 -48 828 48 0 FreeSans 320 0 0 0 VGND
port 1 nsew ground bidirectional
flabel metal1 0 496 828 592 0 FreeSans 320 0 0 0 VPWR
port 2 nsew power bidirectional
flabel nwell 20 520 60 560 0 FreeSans 320 0 0 0 VPB
port 3 nsew power bidirectional
flabel pwell 20 -20 60 20 0 FreeSans 320 0 0 0 VNB
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 828 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_HVTP 0 250 828 544
string MASKHINTS_PSDM 0 271 828 582
string MASKHINTS_NSDM 0 -38 828 203
string MASKHINTS_STDCELL 0 0 828 544
<< end >>
