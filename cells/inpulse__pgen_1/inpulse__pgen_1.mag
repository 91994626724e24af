magic
tech sky130A
magscale 1 2
timestamp 1797390401
<< checkpaint >>
rect -1149 1752 1489 1753
rect -1149 -1213 2451 1752
<< nwell >>
rect -38 261 1326 582
<< pwell >>
rect 20 -20 60 20
<< scnmos >>
rect 111 47 141 177
rect 199 47 229 177
rect 431 47 461 177
rect 519 47 549 177
rect 607 47 637 177
rect 799 47 829 131
rect 1161 47 1191 131
<< scpmoshvt >>
rect 111 313 141 493
rect 199 313 229 493
rect 431 408 461 492
rect 519 408 549 492
rect 607 408 637 492
rect 799 408 999 492
rect 1161 408 1191 492
<< ndiff >>
rect 53 169 111 177
rect 53 135 65 169
rect 99 135 111 169
rect 53 101 111 135
rect 53 67 65 101
rect 99 67 111 101
rect 53 47 111 67
rect 141 169 199 177
rect 141 135 153 169
rect 187 135 199 169
rect 141 101 199 135
rect 141 67 153 101
rect 187 67 199 101
rect 141 47 199 67
rect 229 101 283 177
rect 229 67 241 101
rect 275 67 283 101
rect 229 47 283 67
rect 373 169 431 177
rect 373 135 385 169
rect 419 135 431 169
rect 373 101 431 135
rect 373 67 385 101
rect 419 67 431 101
rect 373 47 431 67
rect 461 47 519 177
rect 549 169 607 177
rect 549 135 561 169
rect 595 135 607 169
rect 549 101 607 135
rect 549 67 561 101
rect 595 67 607 101
rect 549 47 607 67
rect 637 101 691 177
rect 637 67 649 101
rect 683 67 691 101
rect 637 47 691 67
rect 745 106 799 131
rect 745 72 753 106
rect 787 72 799 106
rect 745 47 799 72
rect 829 106 1053 131
rect 829 72 1011 106
rect 1045 72 1053 106
rect 829 47 1053 72
rect 1107 106 1161 131
rect 1107 72 1115 106
rect 1149 72 1161 106
rect 1107 47 1161 72
rect 1191 106 1245 131
rect 1191 72 1203 106
rect 1237 72 1245 106
rect 1191 47 1245 72
<< pdiff >>
rect 53 454 111 493
rect 53 420 65 454
rect 99 420 111 454
rect 53 374 111 420
rect 53 340 65 374
rect 99 340 111 374
rect 53 313 111 340
rect 141 454 199 493
rect 141 420 153 454
rect 187 420 199 454
rect 141 374 199 420
rect 141 340 153 374
rect 187 340 199 374
rect 141 313 199 340
rect 229 454 283 493
rect 229 420 241 454
rect 275 420 283 454
rect 229 374 283 420
rect 373 467 431 492
rect 373 433 385 467
rect 419 433 431 467
rect 373 408 431 433
rect 461 467 519 492
rect 461 433 473 467
rect 507 433 519 467
rect 461 408 519 433
rect 549 467 607 492
rect 549 433 561 467
rect 595 433 607 467
rect 549 408 607 433
rect 637 467 691 492
rect 637 433 649 467
rect 683 433 691 467
rect 637 408 691 433
rect 745 467 799 492
rect 745 433 753 467
rect 787 433 799 467
rect 745 408 799 433
rect 999 467 1053 492
rect 999 433 1011 467
rect 1045 433 1053 467
rect 999 408 1053 433
rect 1107 467 1161 492
rect 1107 433 1115 467
rect 1149 433 1161 467
rect 1107 408 1161 433
rect 1191 467 1245 492
rect 1191 433 1203 467
rect 1237 433 1245 467
rect 1191 408 1245 433
rect 229 340 241 374
rect 275 340 283 374
rect 229 313 283 340
<< ndiffc >>
rect 65 135 99 169
rect 65 67 99 101
rect 153 135 187 169
rect 153 67 187 101
rect 241 67 275 101
rect 385 135 419 169
rect 385 67 419 101
rect 561 135 595 169
rect 561 67 595 101
rect 649 67 683 101
rect 753 72 787 106
rect 1011 72 1045 106
rect 1115 72 1149 106
rect 1203 72 1237 106
<< pdiffc >>
rect 65 420 99 454
rect 65 340 99 374
rect 153 420 187 454
rect 153 340 187 374
rect 241 420 275 454
rect 385 433 419 467
rect 473 433 507 467
rect 561 433 595 467
rect 649 433 683 467
rect 753 433 787 467
rect 1011 433 1045 467
rect 1115 433 1149 467
rect 1203 433 1237 467
rect 241 340 275 374
<< poly >>
rect 111 493 141 519
rect 199 493 229 519
rect 431 492 461 518
rect 519 492 549 518
rect 607 492 637 518
rect 799 492 999 518
rect 1161 492 1191 518
rect 431 377 461 408
rect 387 361 461 377
rect 387 327 397 361
rect 431 327 461 361
rect 111 271 141 313
rect 199 271 229 313
rect 387 311 461 327
rect 111 255 265 271
rect 111 221 221 255
rect 255 221 265 255
rect 111 205 265 221
rect 111 177 141 205
rect 199 177 229 205
rect 431 177 461 311
rect 519 271 549 408
rect 607 271 637 408
rect 799 382 999 408
rect 799 271 829 382
rect 1161 271 1191 408
rect 519 255 637 271
rect 519 221 561 255
rect 595 221 637 255
rect 519 205 637 221
rect 787 255 841 271
rect 787 221 797 255
rect 831 221 841 255
rect 787 205 841 221
rect 1125 255 1191 271
rect 1125 221 1135 255
rect 1169 221 1191 255
rect 1125 205 1191 221
rect 519 177 549 205
rect 607 177 637 205
rect 799 131 829 205
rect 1161 131 1191 205
rect 111 21 141 47
rect 199 21 229 47
rect 431 21 461 47
rect 519 21 549 47
rect 607 21 637 47
rect 799 21 829 47
rect 1161 21 1191 47
<< polycont >>
rect 397 327 431 361
rect 221 221 255 255
rect 561 221 595 255
rect 797 221 831 255
rect 1135 221 1169 255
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
rect 799 527 857 561
rect 891 527 949 561
rect 983 527 1041 561
rect 1075 527 1133 561
rect 1167 527 1225 561
rect 1259 527 1288 561
rect 65 454 99 527
rect 65 374 99 420
rect 65 324 99 340
rect 153 454 187 470
rect 153 374 187 420
rect 65 169 99 185
rect 65 101 99 135
rect 65 17 99 67
rect 153 169 187 340
rect 241 454 275 527
rect 241 374 275 420
rect 385 467 419 527
rect 385 417 419 433
rect 473 467 507 483
rect 241 324 275 340
rect 397 361 431 377
rect 397 311 431 327
rect 221 255 255 271
rect 473 255 507 433
rect 561 467 595 527
rect 561 417 595 433
rect 649 467 683 483
rect 649 255 683 433
rect 753 467 787 527
rect 753 417 787 433
rect 1011 467 1045 483
rect 1011 255 1045 433
rect 1115 467 1149 527
rect 1115 417 1149 433
rect 1203 467 1237 483
rect 1203 361 1237 433
rect 1135 255 1169 271
rect 255 221 507 255
rect 545 221 561 255
rect 595 221 611 255
rect 649 221 797 255
rect 831 221 847 255
rect 1011 221 1135 255
rect 221 205 255 221
rect 153 101 187 135
rect 385 169 419 221
rect 153 51 187 67
rect 241 101 275 117
rect 241 17 275 67
rect 385 101 419 135
rect 385 51 419 67
rect 561 169 595 185
rect 561 101 595 135
rect 561 17 595 67
rect 649 101 683 221
rect 649 51 683 67
rect 753 106 787 122
rect 753 17 787 72
rect 1011 106 1045 221
rect 1135 205 1169 221
rect 1011 56 1045 72
rect 1115 106 1149 122
rect 1115 17 1149 72
rect 1203 106 1237 327
rect 1203 56 1237 72
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1288 17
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
rect 857 527 891 561
rect 949 527 983 561
rect 1041 527 1075 561
rect 1133 527 1167 561
rect 1225 527 1259 561
rect 397 327 431 361
rect 1203 327 1237 361
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
rect 857 -17 891 17
rect 949 -17 983 17
rect 1041 -17 1075 17
rect 1133 -17 1167 17
rect 1225 -17 1259 17
<< metal1 >>
rect 0 561 1288 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 949 561
rect 983 527 1041 561
rect 1075 527 1133 561
rect 1167 527 1225 561
rect 1259 527 1288 561
rect 0 496 1288 527
rect 385 361 1249 367
rect 385 327 397 361
rect 431 327 1203 361
rect 1237 327 1249 361
rect 385 321 1249 327
rect 0 17 1288 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1288 17
rect 0 -48 1288 -17
<< labels >>
flabel locali 545 221 611 255 0 FreeSans 320 0 0 0 CLK
port 5 nsew clock input
flabel locali 153 51 187 470 0 FreeSans 320 0 0 0 CKP
port 6 nsew clock output
flabel metal1 0 -48 1288 48 0 FreeSans 320 0 0 0 VGND
port 1 nsew ground bidirectional
flabel metal1 0 496 1288 592 0 FreeSans 320 0 0 0 VPWR
port 2 nsew power bidirectional
flabel nwell 20 520 60 560 0 FreeSans 320 0 0 0 VPB
port 3 nsew power bidirectional
flabel pwell 20 -20 60 20 0 FreeSans 320 0 0 0 VNB
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1288 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_HVTP 0 250 1288 544
string MASKHINTS_PSDM 0 271 1288 582
string MASKHINTS_NSDM 0 -38 1288 203
string MASKHINTS_STDCELL 0 0 1288 544
<< end >>
