magic
tech sky130A
magscale 1 2
timestamp 1797412699
<< nwell >>
rect -38 261 682 582
<< pwell >>
rect 20 -20 60 20
<< scnmos >>
rect 112 48 142 178
rect 223 48 253 178
rect 309 48 339 178
rect 420 48 450 178
rect 506 48 536 178
<< scpmoshvt >>
rect 223 410 253 494
rect 309 410 339 494
<< ndiff >>
rect 55 160 112 178
rect 55 126 67 160
rect 101 126 112 160
rect 55 92 112 126
rect 55 58 67 92
rect 101 58 112 92
rect 55 48 112 58
rect 142 170 223 178
rect 142 136 153 170
rect 187 136 223 170
rect 142 101 223 136
rect 142 67 153 101
rect 187 67 223 101
rect 142 48 223 67
rect 253 160 309 178
rect 253 126 264 160
rect 298 126 309 160
rect 253 92 309 126
rect 253 58 264 92
rect 298 58 309 92
rect 253 48 309 58
rect 339 170 420 178
rect 339 136 375 170
rect 409 136 420 170
rect 339 101 420 136
rect 339 67 375 101
rect 409 67 420 101
rect 339 48 420 67
rect 450 160 506 178
rect 450 126 461 160
rect 495 126 506 160
rect 450 92 506 126
rect 450 58 461 92
rect 495 58 506 92
rect 450 48 506 58
rect 536 160 593 178
rect 536 126 547 160
rect 581 126 593 160
rect 536 92 593 126
rect 536 58 547 92
rect 581 58 593 92
rect 536 48 593 58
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
rect 67 126 101 160
rect 67 58 101 92
rect 153 136 187 170
rect 153 67 187 101
rect 264 126 298 160
rect 264 58 298 92
rect 375 136 409 170
rect 375 67 409 101
rect 461 126 495 160
rect 461 58 495 92
rect 547 126 581 160
rect 547 58 581 92
<< pdiffc >>
rect 153 435 187 469
rect 264 435 298 469
rect 375 435 409 469
<< poly >>
rect 223 494 253 520
rect 309 494 339 520
rect 223 268 253 410
rect 309 376 339 410
rect 297 360 351 376
rect 297 326 307 360
rect 341 326 351 360
rect 297 310 351 326
rect 420 360 487 376
rect 420 326 443 360
rect 477 326 487 360
rect 420 310 487 326
rect 75 252 142 268
rect 75 218 85 252
rect 119 218 142 252
rect 75 202 142 218
rect 211 252 265 268
rect 211 218 221 252
rect 255 218 265 252
rect 211 202 265 218
rect 112 178 142 202
rect 223 178 253 202
rect 309 178 339 310
rect 420 178 450 310
rect 494 255 560 265
rect 494 221 510 255
rect 544 221 560 255
rect 494 211 560 221
rect 506 178 536 211
rect 112 22 142 48
rect 223 22 253 48
rect 309 22 339 48
rect 420 22 450 48
rect 506 22 536 48
<< polycont >>
rect 307 326 341 360
rect 443 326 477 360
rect 85 218 119 252
rect 221 218 255 252
rect 510 221 544 255
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 644 561
rect 153 469 187 485
rect 153 360 187 435
rect 264 469 298 527
rect 264 419 298 435
rect 375 469 409 485
rect 307 360 341 376
rect 153 326 307 360
rect 85 252 119 268
rect 85 202 119 218
rect 153 170 187 326
rect 307 310 341 326
rect 221 256 255 268
rect 375 256 409 435
rect 443 360 527 391
rect 477 357 527 360
rect 443 310 477 326
rect 221 252 409 256
rect 255 218 409 252
rect 493 221 510 255
rect 544 221 560 255
rect 221 202 255 218
rect 51 160 117 168
rect 51 126 67 160
rect 101 126 117 160
rect 51 116 117 126
rect 51 58 67 116
rect 101 58 117 116
rect 51 51 117 58
rect 375 170 409 218
rect 153 101 187 136
rect 153 51 187 67
rect 248 126 264 160
rect 298 126 314 160
rect 248 92 314 126
rect 248 58 264 92
rect 298 58 314 92
rect 248 51 314 58
rect 375 101 409 136
rect 375 51 409 67
rect 445 160 511 168
rect 445 126 461 160
rect 495 126 511 160
rect 445 116 511 126
rect 445 58 461 116
rect 495 58 511 116
rect 445 51 511 58
rect 547 160 581 176
rect 547 92 581 126
rect 264 17 298 51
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
rect 67 92 101 116
rect 67 82 101 92
rect 461 92 495 116
rect 461 82 495 92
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
rect 55 116 507 122
rect 55 82 67 116
rect 101 82 461 116
rect 495 82 507 116
rect 55 76 507 82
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
port 7 nsew clock input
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
