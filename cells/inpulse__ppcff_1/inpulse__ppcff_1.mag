magic
tech sky130A
magscale 1 2
timestamp 1797388602
<< nwell >>
rect -38 261 1234 582
<< pwell >>
rect 20 -20 60 20
<< scnmos >>
rect 87 47 117 131
rect 327 47 357 131
rect 438 47 468 131
rect 522 47 552 131
rect 618 47 648 131
rect 742 47 772 131
rect 866 47 896 131
rect 974 47 1004 131
rect 1070 47 1100 131
<< scpmoshvt >>
rect 87 410 117 494
rect 327 410 357 494
rect 522 410 552 494
rect 618 410 648 494
rect 742 410 772 494
rect 974 410 1004 494
rect 1070 410 1100 494
<< ndiff >>
rect 34 106 87 131
rect 34 72 42 106
rect 76 72 87 106
rect 34 47 87 72
rect 117 106 195 131
rect 117 72 153 106
rect 187 72 195 106
rect 117 47 195 72
rect 249 106 327 131
rect 249 72 257 106
rect 291 72 327 106
rect 249 47 327 72
rect 357 106 438 131
rect 357 72 393 106
rect 427 72 438 106
rect 357 47 438 72
rect 468 47 522 131
rect 552 106 618 131
rect 552 72 568 106
rect 602 72 618 106
rect 552 47 618 72
rect 648 106 742 131
rect 648 72 672 106
rect 706 72 742 106
rect 648 47 742 72
rect 772 106 866 131
rect 772 72 808 106
rect 842 72 866 106
rect 772 47 866 72
rect 896 47 974 131
rect 1004 106 1070 131
rect 1004 72 1020 106
rect 1054 72 1070 106
rect 1004 47 1070 72
rect 1100 106 1166 131
rect 1100 72 1124 106
rect 1158 72 1166 106
rect 1100 47 1166 72
<< pdiff >>
rect 34 469 87 494
rect 34 435 42 469
rect 76 435 87 469
rect 34 410 87 435
rect 117 469 195 494
rect 117 435 153 469
rect 187 435 195 469
rect 117 410 195 435
rect 249 469 327 494
rect 249 435 257 469
rect 291 435 327 469
rect 249 410 327 435
rect 357 469 522 494
rect 357 435 393 469
rect 427 435 522 469
rect 357 410 522 435
rect 552 469 618 494
rect 552 435 568 469
rect 602 435 618 469
rect 552 410 618 435
rect 648 469 742 494
rect 648 435 672 469
rect 706 435 742 469
rect 648 410 742 435
rect 772 469 974 494
rect 772 435 808 469
rect 842 435 974 469
rect 772 410 974 435
rect 1004 469 1070 494
rect 1004 435 1020 469
rect 1054 435 1070 469
rect 1004 410 1070 435
rect 1100 469 1166 494
rect 1100 435 1124 469
rect 1158 435 1166 469
rect 1100 410 1166 435
<< ndiffc >>
rect 42 72 76 106
rect 153 72 187 106
rect 257 72 291 106
rect 393 72 427 106
rect 568 72 602 106
rect 672 72 706 106
rect 808 72 842 106
rect 1020 72 1054 106
rect 1124 72 1158 106
<< pdiffc >>
rect 42 435 76 469
rect 153 435 187 469
rect 257 435 291 469
rect 393 435 427 469
rect 568 435 602 469
rect 672 435 706 469
rect 808 435 842 469
rect 1020 435 1054 469
rect 1124 435 1158 469
<< poly >>
rect 87 494 117 520
rect 327 494 357 520
rect 522 494 552 520
rect 618 494 648 520
rect 742 494 772 520
rect 974 494 1004 520
rect 1070 494 1100 520
rect 87 219 117 410
rect 327 353 357 410
rect 315 337 369 353
rect 315 303 325 337
rect 359 303 369 337
rect 315 292 369 303
rect 315 287 468 292
rect 327 262 468 287
rect 75 203 129 219
rect 75 169 85 203
rect 119 169 129 203
rect 75 153 129 169
rect 315 203 369 219
rect 315 169 325 203
rect 359 169 369 203
rect 315 153 369 169
rect 87 131 117 153
rect 327 131 357 153
rect 438 131 468 262
rect 522 219 552 410
rect 618 353 648 410
rect 594 337 648 353
rect 594 303 604 337
rect 638 303 648 337
rect 594 287 648 303
rect 510 203 564 219
rect 510 169 520 203
rect 554 169 564 203
rect 510 153 564 169
rect 522 131 552 153
rect 618 131 648 287
rect 742 292 772 410
rect 742 262 896 292
rect 866 219 896 262
rect 974 219 1004 410
rect 1070 353 1100 410
rect 1046 337 1100 353
rect 1046 303 1056 337
rect 1090 303 1100 337
rect 1046 287 1100 303
rect 730 203 784 219
rect 730 169 740 203
rect 774 169 784 203
rect 730 153 784 169
rect 866 203 920 219
rect 866 169 876 203
rect 910 169 920 203
rect 866 153 920 169
rect 962 203 1016 219
rect 962 169 972 203
rect 1006 169 1016 203
rect 962 153 1016 169
rect 742 131 772 153
rect 866 131 896 153
rect 974 131 1004 153
rect 1070 131 1100 287
rect 87 21 117 47
rect 327 21 357 47
rect 438 21 468 47
rect 522 21 552 47
rect 618 21 648 47
rect 742 21 772 47
rect 866 21 896 47
rect 974 21 1004 47
rect 1070 21 1100 47
<< polycont >>
rect 325 303 359 337
rect 85 169 119 203
rect 325 169 359 203
rect 604 303 638 337
rect 520 169 554 203
rect 1056 303 1090 337
rect 740 169 774 203
rect 876 169 910 203
rect 972 169 1006 203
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
rect 1167 527 1196 561
rect 42 469 76 527
rect 42 419 76 435
rect 153 469 187 485
rect 85 287 119 323
rect 85 203 119 253
rect 85 153 119 169
rect 153 190 187 435
rect 257 469 291 485
rect 257 391 291 435
rect 221 357 291 391
rect 153 106 187 156
rect 26 72 42 106
rect 76 72 92 106
rect 42 17 76 72
rect 153 56 187 72
rect 257 106 291 357
rect 393 469 427 485
rect 393 377 427 435
rect 568 469 602 527
rect 568 419 602 435
rect 672 469 706 485
rect 325 337 359 353
rect 325 287 359 303
rect 325 203 359 219
rect 325 153 359 156
rect 257 56 291 72
rect 393 106 427 343
rect 604 337 638 343
rect 604 287 638 303
rect 520 203 554 219
rect 672 203 706 435
rect 808 469 842 485
rect 808 377 842 435
rect 1020 469 1054 527
rect 1020 419 1054 435
rect 1124 469 1158 485
rect 504 169 520 203
rect 554 169 706 203
rect 520 153 554 169
rect 393 56 427 72
rect 568 106 602 122
rect 568 17 602 72
rect 672 106 706 169
rect 740 203 774 253
rect 740 153 774 169
rect 672 56 706 72
rect 808 106 842 343
rect 1056 337 1090 343
rect 1056 287 1090 303
rect 876 203 910 219
rect 972 203 1006 219
rect 1124 203 1158 435
rect 956 169 972 203
rect 1006 169 1158 203
rect 876 153 910 156
rect 972 153 1006 169
rect 1105 153 1158 169
rect 808 56 842 72
rect 1020 106 1054 122
rect 1020 17 1054 72
rect 1124 106 1158 153
rect 1124 56 1158 72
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
rect 1167 -17 1196 17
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
rect 85 253 119 287
rect 153 156 187 190
rect 325 253 359 287
rect 393 343 427 377
rect 325 169 359 190
rect 325 156 359 169
rect 604 343 638 377
rect 808 343 842 377
rect 740 253 774 287
rect 1056 343 1090 377
rect 876 169 910 190
rect 876 156 910 169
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
<< metal1 >>
rect 0 561 1196 592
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
rect 1167 527 1196 561
rect 0 496 1196 527
rect 381 377 650 383
rect 381 343 393 377
rect 427 343 604 377
rect 638 343 650 377
rect 381 337 650 343
rect 796 377 1102 383
rect 796 343 808 377
rect 842 343 1056 377
rect 1090 343 1102 377
rect 796 337 1102 343
rect 73 287 786 293
rect 73 253 85 287
rect 119 253 325 287
rect 359 253 740 287
rect 774 253 786 287
rect 73 247 786 253
rect 141 190 922 196
rect 141 156 153 190
rect 187 156 325 190
rect 359 156 876 190
rect 910 156 922 190
rect 141 150 922 156
rect 0 17 1196 48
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
rect 1167 -17 1196 17
rect 0 -48 1196 -17
<< labels >>
flabel locali 85 153 119 323 0 FreeSans 320 0 0 0 CLK
port 5 nsew signal input
flabel locali 257 56 291 485 0 FreeSans 320 0 0 0 D
port 6 nsew signal input
flabel locali 1124 56 1158 485 0 FreeSans 320 0 0 0 Q
port 7 nsew signal output
flabel metal1 0 -48 1196 48 0 FreeSans 320 0 0 0 VGND
port 1 nsew ground bidirectional
flabel metal1 0 496 1196 592 0 FreeSans 320 0 0 0 VPWR
port 2 nsew power bidirectional
flabel nwell 20 520 60 560 0 FreeSans 320 0 0 0 VPB
port 3 nsew power bidirectional
flabel pwell 20 -20 60 20 0 FreeSans 320 0 0 0 VNB
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1196 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_HVTP 0 250 1196 544
string MASKHINTS_PSDM 0 271 1196 582
string MASKHINTS_NSDM 0 -38 1196 203
string MASKHINTS_STDCELL 0 0 1196 544
<< end >>
