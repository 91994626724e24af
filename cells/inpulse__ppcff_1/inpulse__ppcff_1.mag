magic
tech sky130A
magscale 1 2
timestamp 1797389628
<< checkpaint >>
rect -1172 -1213 2359 1754
<< nwell >>
rect -38 261 1234 582
<< pwell >>
rect 20 -20 60 20
<< scnmos >>
rect 88 47 118 131
rect 225 47 255 131
rect 315 47 345 131
rect 401 47 431 131
rect 535 47 565 131
rect 672 47 702 131
rect 768 47 798 131
rect 854 47 884 131
rect 1069 47 1099 131
<< scpmoshvt >>
rect 88 410 118 494
rect 225 410 255 494
rect 315 410 345 494
rect 401 410 431 494
rect 535 410 565 494
rect 672 410 702 494
rect 768 410 798 494
rect 854 410 884 494
rect 1069 410 1099 494
<< ndiff >>
rect 35 106 88 131
rect 35 72 43 106
rect 77 72 88 106
rect 35 47 88 72
rect 118 106 225 131
rect 118 72 154 106
rect 188 72 225 106
rect 118 47 225 72
rect 255 47 315 131
rect 345 106 401 131
rect 345 72 356 106
rect 390 72 401 106
rect 345 47 401 72
rect 431 106 535 131
rect 431 72 465 106
rect 499 72 535 106
rect 431 47 535 72
rect 565 106 672 131
rect 565 72 602 106
rect 636 72 672 106
rect 565 47 672 72
rect 702 47 768 131
rect 798 106 854 131
rect 798 72 809 106
rect 843 72 854 106
rect 798 47 854 72
rect 884 106 937 131
rect 884 72 895 106
rect 929 72 937 106
rect 884 47 937 72
rect 991 106 1069 131
rect 991 72 999 106
rect 1033 72 1069 106
rect 991 47 1069 72
rect 1099 106 1152 131
rect 1099 72 1110 106
rect 1144 72 1152 106
rect 1099 47 1152 72
<< pdiff >>
rect 35 469 88 494
rect 35 435 43 469
rect 77 435 88 469
rect 35 410 88 435
rect 118 469 225 494
rect 118 435 154 469
rect 188 435 225 469
rect 118 410 225 435
rect 255 410 315 494
rect 345 469 401 494
rect 345 435 356 469
rect 390 435 401 469
rect 345 410 401 435
rect 431 469 535 494
rect 431 435 465 469
rect 499 435 535 469
rect 431 410 535 435
rect 565 469 672 494
rect 565 435 602 469
rect 636 435 672 469
rect 565 410 672 435
rect 702 410 768 494
rect 798 469 854 494
rect 798 435 809 469
rect 843 435 854 469
rect 798 410 854 435
rect 884 469 937 494
rect 884 435 895 469
rect 929 435 937 469
rect 884 410 937 435
rect 991 469 1069 494
rect 991 435 999 469
rect 1033 435 1069 469
rect 991 410 1069 435
rect 1099 469 1152 494
rect 1099 435 1110 469
rect 1144 435 1152 469
rect 1099 410 1152 435
<< ndiffc >>
rect 43 72 77 106
rect 154 72 188 106
rect 356 72 390 106
rect 465 72 499 106
rect 602 72 636 106
rect 809 72 843 106
rect 895 72 929 106
rect 999 72 1033 106
rect 1110 72 1144 106
<< pdiffc >>
rect 43 435 77 469
rect 154 435 188 469
rect 356 435 390 469
rect 465 435 499 469
rect 602 435 636 469
rect 809 435 843 469
rect 895 435 929 469
rect 999 435 1033 469
rect 1110 435 1144 469
<< poly >>
rect 88 494 118 520
rect 225 494 255 520
rect 315 494 345 520
rect 401 494 431 520
rect 535 494 565 520
rect 672 494 702 520
rect 768 494 798 520
rect 854 494 884 520
rect 1069 494 1099 520
rect 88 373 118 410
rect 225 373 255 410
rect 70 363 136 373
rect 70 329 86 363
rect 120 329 136 363
rect 70 319 136 329
rect 207 363 273 373
rect 207 329 223 363
rect 257 329 273 363
rect 207 319 273 329
rect 88 285 136 319
rect 88 277 182 285
rect 88 255 255 277
rect 315 271 345 410
rect 401 377 431 410
rect 387 361 441 377
rect 387 327 397 361
rect 431 327 441 361
rect 387 311 441 327
rect 161 247 255 255
rect 70 203 136 213
rect 70 169 86 203
rect 120 169 136 203
rect 70 159 136 169
rect 88 131 118 159
rect 225 131 255 247
rect 303 255 357 271
rect 303 221 313 255
rect 347 221 357 255
rect 303 205 357 221
rect 315 131 345 205
rect 401 131 431 311
rect 535 285 565 410
rect 672 373 702 410
rect 654 363 720 373
rect 654 329 670 363
rect 704 329 720 363
rect 654 319 720 329
rect 535 277 629 285
rect 535 255 702 277
rect 768 271 798 410
rect 854 377 884 410
rect 840 361 894 377
rect 840 327 850 361
rect 884 327 894 361
rect 1069 339 1099 410
rect 840 311 894 327
rect 1057 323 1111 339
rect 608 247 702 255
rect 660 219 702 247
rect 756 255 810 271
rect 756 221 766 255
rect 800 221 810 255
rect 517 203 583 213
rect 517 169 533 203
rect 567 169 583 203
rect 517 159 583 169
rect 660 203 714 219
rect 756 205 810 221
rect 660 169 670 203
rect 704 169 714 203
rect 535 131 565 159
rect 660 153 714 169
rect 672 131 702 153
rect 768 131 798 205
rect 854 131 884 311
rect 1057 289 1067 323
rect 1101 289 1111 323
rect 1057 273 1111 289
rect 1069 131 1099 273
rect 88 21 118 47
rect 225 21 255 47
rect 315 21 345 47
rect 401 21 431 47
rect 535 21 565 47
rect 672 21 702 47
rect 768 21 798 47
rect 854 21 884 47
rect 1069 21 1099 47
<< polycont >>
rect 86 329 120 363
rect 223 329 257 363
rect 397 327 431 361
rect 86 169 120 203
rect 313 221 347 255
rect 670 329 704 363
rect 850 327 884 361
rect 766 221 800 255
rect 533 169 567 203
rect 670 169 704 203
rect 1067 289 1101 323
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
rect 17 469 51 485
rect 154 469 188 485
rect 17 435 43 469
rect 77 435 93 469
rect 17 106 51 435
rect 86 363 120 379
rect 86 287 120 329
rect 154 361 188 435
rect 356 469 390 527
rect 356 419 390 435
rect 465 469 499 485
rect 86 203 120 219
rect 86 153 120 169
rect 154 106 188 327
rect 223 363 257 379
rect 223 203 257 329
rect 397 361 431 377
rect 397 311 431 327
rect 465 255 499 435
rect 602 469 636 485
rect 602 361 636 435
rect 809 469 843 527
rect 931 469 965 485
rect 879 435 895 469
rect 929 435 965 469
rect 809 419 843 435
rect 297 221 313 255
rect 347 221 499 255
rect 223 153 257 169
rect 17 72 43 106
rect 77 72 93 106
rect 17 56 51 72
rect 154 56 188 72
rect 356 106 390 122
rect 356 17 390 72
rect 465 106 499 221
rect 533 203 567 253
rect 533 153 567 169
rect 465 56 499 72
rect 602 106 636 327
rect 670 363 704 379
rect 670 287 704 329
rect 850 361 884 377
rect 850 311 884 327
rect 931 255 965 435
rect 750 221 766 255
rect 800 221 965 255
rect 670 203 704 219
rect 670 153 704 169
rect 602 56 636 72
rect 809 106 843 122
rect 931 106 965 221
rect 879 72 895 106
rect 929 72 965 106
rect 809 17 843 72
rect 931 56 965 72
rect 999 469 1033 485
rect 999 203 1033 435
rect 1110 469 1144 527
rect 1110 419 1144 435
rect 1067 323 1139 339
rect 1101 289 1139 323
rect 1067 287 1139 289
rect 1101 253 1139 287
rect 1067 237 1139 253
rect 999 106 1033 169
rect 999 56 1033 72
rect 1110 106 1144 122
rect 1110 17 1144 72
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
rect 86 253 120 287
rect 154 327 188 361
rect 86 169 120 203
rect 397 327 431 361
rect 602 327 636 361
rect 223 169 257 203
rect 533 253 567 287
rect 850 327 884 361
rect 670 253 704 287
rect 670 169 704 203
rect 1067 253 1101 287
rect 999 169 1033 203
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
rect 142 361 443 367
rect 142 327 154 361
rect 188 327 397 361
rect 431 327 443 361
rect 142 321 443 327
rect 590 361 896 367
rect 590 327 602 361
rect 636 327 850 361
rect 884 327 896 361
rect 590 321 896 327
rect 74 287 1113 293
rect 74 253 86 287
rect 120 253 533 287
rect 567 253 670 287
rect 704 253 1067 287
rect 1101 253 1113 287
rect 74 247 1113 253
rect 74 203 1045 209
rect 74 169 86 203
rect 120 169 223 203
rect 257 169 670 203
rect 704 169 999 203
rect 1033 169 1045 203
rect 74 163 1045 169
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
flabel locali 1067 289 1101 323 0 FreeSans 320 0 0 0 CLK
port 5 nsew signal input
flabel locali 17 56 51 485 0 FreeSans 320 0 0 0 D
port 6 nsew signal input
flabel locali 931 56 965 485 0 FreeSans 320 0 0 0 Q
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
