magic
tech sky130A
magscale 1 2
timestamp 1797388340
<< nwell >>
rect -38 261 682 582
<< pwell >>
rect 20 -20 60 20
<< scnmos >>
rect 112 50 142 184
rect 223 50 253 184
rect 309 50 339 184
rect 420 50 450 184
rect 506 50 536 184
<< scpmoshvt >>
rect 223 410 253 494
rect 309 410 339 494
<< ndiff >>
rect 59 92 112 184
rect 59 58 67 92
rect 101 58 112 92
rect 59 50 112 58
rect 142 166 223 184
rect 142 132 153 166
rect 187 132 223 166
rect 142 50 223 132
rect 253 166 309 184
rect 253 132 264 166
rect 298 132 309 166
rect 253 50 309 132
rect 339 166 420 184
rect 339 132 375 166
rect 409 132 420 166
rect 339 50 420 132
rect 450 92 506 184
rect 450 58 461 92
rect 495 58 506 92
rect 450 50 506 58
rect 536 166 589 184
rect 536 132 547 166
rect 581 132 589 166
rect 536 92 589 132
rect 536 58 547 92
rect 581 58 589 92
rect 536 50 589 58
<< pdiff >>
rect 145 469 223 494
rect 145 435 153 469
rect 187 435 223 469
rect 145 410 223 435
rect 253 469 309 494
rect 253 435 264 469
rect 298 435 309 469
rect 253 410 309 435
rect 339 469 417 494
rect 339 435 375 469
rect 409 435 417 469
rect 339 410 417 435
<< ndiffc >>
rect 67 58 101 92
rect 153 132 187 166
rect 264 132 298 166
rect 375 132 409 166
rect 461 58 495 92
rect 547 132 581 166
rect 547 58 581 92
<< pdiffc >>
rect 153 435 187 469
rect 264 435 298 469
rect 375 435 409 469
<< poly >>
rect 223 494 253 520
rect 309 494 339 520
rect 223 272 253 410
rect 309 380 339 410
rect 297 364 351 380
rect 297 330 307 364
rect 341 330 351 364
rect 297 314 351 330
rect 420 366 487 382
rect 420 332 443 366
rect 477 332 487 366
rect 420 316 487 332
rect 75 256 142 272
rect 75 222 85 256
rect 119 222 142 256
rect 75 206 142 222
rect 211 256 265 272
rect 211 222 221 256
rect 255 222 265 256
rect 211 206 265 222
rect 112 184 142 206
rect 223 184 253 206
rect 309 184 339 314
rect 420 184 450 316
rect 500 256 554 272
rect 500 222 510 256
rect 544 222 554 256
rect 500 206 554 222
rect 506 184 536 206
rect 112 24 142 50
rect 223 24 253 50
rect 309 24 339 50
rect 420 24 450 50
rect 506 24 536 50
<< polycont >>
rect 307 330 341 364
rect 443 332 477 366
rect 85 222 119 256
rect 221 222 255 256
rect 510 222 544 256
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 644 561
rect 264 469 298 527
rect 153 364 187 435
rect 153 330 307 364
rect 85 221 119 222
rect 153 166 187 330
rect 375 256 409 435
rect 443 366 527 391
rect 477 357 527 366
rect 255 222 409 256
rect 221 221 409 222
rect 493 222 510 256
rect 493 221 544 222
rect 153 126 187 132
rect 264 172 298 182
rect 264 126 298 132
rect 375 166 409 221
rect 375 126 409 132
rect 547 166 581 172
rect 547 92 581 132
rect 51 58 67 92
rect 101 58 461 92
rect 495 58 511 92
rect 51 51 511 58
rect 547 17 581 58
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
rect 264 166 298 172
rect 264 138 298 166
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
rect 258 172 304 184
rect 258 138 264 172
rect 298 138 304 172
rect 258 48 304 138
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
flabel locali 85 221 119 256 0 FreeSans 320 0 0 0 D
port 5 nsew signal input
flabel locali 443 357 527 391 0 FreeSans 320 0 0 0 DB
port 6 nsew signal input
flabel locali 493 221 544 256 0 FreeSans 320 0 0 0 CKP
port 7 nsew clock input
flabel locali 221 221 409 256 0 FreeSans 320 0 0 0 Q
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
