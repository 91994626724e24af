magic
tech sky130A
magscale 1 2
timestamp 1797388476
<< nwell >>
rect -38 261 1234 582
<< pwell >>
rect 20 -20 60 20
<< scnmos >>
rect 87 47 117 131
rect 334 47 364 131
rect 433 47 463 131
rect 541 47 571 131
rect 637 47 667 131
rect 745 47 775 131
rect 853 47 883 131
rect 961 47 991 131
rect 1057 47 1087 131
<< scpmoshvt >>
rect 87 410 117 494
rect 433 410 463 494
rect 541 410 571 494
rect 637 410 667 494
rect 853 410 883 494
rect 961 410 991 494
rect 1057 410 1087 494
<< ndiff >>
rect 34 106 87 131
rect 34 72 42 106
rect 76 72 87 106
rect 34 47 87 72
rect 117 106 195 131
rect 117 72 153 106
rect 187 72 195 106
rect 117 47 195 72
rect 281 106 334 131
rect 281 72 289 106
rect 323 72 334 106
rect 281 47 334 72
rect 364 106 433 131
rect 364 72 375 106
rect 409 72 433 106
rect 364 47 433 72
rect 463 47 541 131
rect 571 106 637 131
rect 571 72 587 106
rect 621 72 637 106
rect 571 47 637 72
rect 667 106 745 131
rect 667 72 691 106
rect 725 72 745 106
rect 667 47 745 72
rect 775 106 853 131
rect 775 72 795 106
rect 829 72 853 106
rect 775 47 853 72
rect 883 47 961 131
rect 991 106 1057 131
rect 991 72 1007 106
rect 1041 72 1057 106
rect 991 47 1057 72
rect 1087 106 1153 131
rect 1087 72 1111 106
rect 1145 72 1153 106
rect 1087 47 1153 72
<< pdiff >>
rect 34 469 87 494
rect 34 435 42 469
rect 76 435 87 469
rect 34 410 87 435
rect 117 469 195 494
rect 117 435 153 469
rect 187 435 195 469
rect 117 410 195 435
rect 367 469 433 494
rect 367 435 375 469
rect 409 435 433 469
rect 367 410 433 435
rect 463 410 541 494
rect 571 469 637 494
rect 571 435 587 469
rect 621 435 637 469
rect 571 410 637 435
rect 667 469 733 494
rect 667 435 691 469
rect 725 435 733 469
rect 667 410 733 435
rect 787 469 853 494
rect 787 435 795 469
rect 829 435 853 469
rect 787 410 853 435
rect 883 410 961 494
rect 991 469 1057 494
rect 991 435 1007 469
rect 1041 435 1057 469
rect 991 410 1057 435
rect 1087 469 1153 494
rect 1087 435 1111 469
rect 1145 435 1153 469
rect 1087 410 1153 435
<< ndiffc >>
rect 42 72 76 106
rect 153 72 187 106
rect 289 72 323 106
rect 375 72 409 106
rect 587 72 621 106
rect 691 72 725 106
rect 795 72 829 106
rect 1007 72 1041 106
rect 1111 72 1145 106
<< pdiffc >>
rect 42 435 76 469
rect 153 435 187 469
rect 375 435 409 469
rect 587 435 621 469
rect 691 435 725 469
rect 795 435 829 469
rect 1007 435 1041 469
rect 1111 435 1145 469
<< poly >>
rect 87 494 117 520
rect 433 494 463 520
rect 541 494 571 520
rect 637 494 667 520
rect 853 494 883 520
rect 961 494 991 520
rect 1057 494 1087 520
rect 87 377 117 410
rect 75 361 129 377
rect 75 327 85 361
rect 119 327 129 361
rect 75 311 129 327
rect 433 353 463 410
rect 433 337 487 353
rect 87 219 117 311
rect 433 303 443 337
rect 477 303 487 337
rect 433 292 487 303
rect 334 287 487 292
rect 334 262 463 287
rect 75 203 129 219
rect 75 169 85 203
rect 119 169 129 203
rect 75 153 129 169
rect 87 131 117 153
rect 334 131 364 262
rect 541 219 571 410
rect 637 353 667 410
rect 613 337 667 353
rect 613 303 623 337
rect 657 303 667 337
rect 613 287 667 303
rect 853 353 883 410
rect 853 337 907 353
rect 853 303 863 337
rect 897 303 907 337
rect 853 292 907 303
rect 433 203 487 219
rect 433 169 443 203
rect 477 169 487 203
rect 433 153 487 169
rect 529 203 583 219
rect 529 169 539 203
rect 573 169 583 203
rect 529 153 583 169
rect 433 131 463 153
rect 541 131 571 153
rect 637 131 667 287
rect 745 287 907 292
rect 745 262 883 287
rect 745 131 775 262
rect 961 219 991 410
rect 1057 353 1087 410
rect 1033 337 1087 353
rect 1033 303 1043 337
rect 1077 303 1087 337
rect 1033 287 1087 303
rect 853 203 907 219
rect 853 169 863 203
rect 897 169 907 203
rect 853 153 907 169
rect 949 203 1003 219
rect 949 169 959 203
rect 993 169 1003 203
rect 949 153 1003 169
rect 853 131 883 153
rect 961 131 991 153
rect 1057 131 1087 287
rect 87 21 117 47
rect 334 21 364 47
rect 433 21 463 47
rect 541 21 571 47
rect 637 21 667 47
rect 745 21 775 47
rect 853 21 883 47
rect 961 21 991 47
rect 1057 21 1087 47
<< polycont >>
rect 85 327 119 361
rect 443 303 477 337
rect 85 169 119 203
rect 623 303 657 337
rect 863 303 897 337
rect 443 169 477 203
rect 539 169 573 203
rect 1043 303 1077 337
rect 863 169 897 203
rect 959 169 993 203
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
rect 85 361 119 377
rect 85 311 119 327
rect 153 287 187 435
rect 375 469 409 485
rect 85 203 119 219
rect 85 153 119 156
rect 153 116 187 253
rect 26 72 42 106
rect 76 72 92 106
rect 42 17 76 72
rect 153 56 187 72
rect 289 106 323 391
rect 289 56 323 72
rect 375 377 409 435
rect 587 469 621 527
rect 587 419 621 435
rect 691 469 725 485
rect 375 106 409 343
rect 443 337 477 353
rect 443 287 477 303
rect 623 337 657 343
rect 623 287 657 303
rect 443 203 477 219
rect 539 203 573 219
rect 691 203 725 435
rect 523 169 539 203
rect 573 169 725 203
rect 443 153 477 156
rect 539 153 573 169
rect 375 56 409 72
rect 587 106 621 122
rect 587 17 621 72
rect 691 106 725 169
rect 691 56 725 72
rect 795 469 829 485
rect 1007 469 1041 527
rect 795 377 829 435
rect 795 106 829 343
rect 863 337 897 428
rect 1007 419 1041 435
rect 1111 469 1145 485
rect 863 287 897 303
rect 1043 337 1077 343
rect 1043 287 1077 303
rect 863 203 897 219
rect 959 203 993 219
rect 1111 203 1145 435
rect 943 169 959 203
rect 993 169 1145 203
rect 863 116 897 169
rect 959 153 993 169
rect 1105 153 1145 169
rect 1007 106 1041 122
rect 795 56 829 72
rect 1007 17 1041 72
rect 1111 106 1145 153
rect 1111 56 1145 72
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
rect 85 327 119 361
rect 153 253 187 287
rect 85 169 119 190
rect 85 156 119 169
rect 153 106 187 116
rect 153 82 187 106
rect 375 343 409 377
rect 623 343 657 377
rect 443 253 477 287
rect 443 169 477 190
rect 443 156 477 169
rect 795 343 829 377
rect 863 428 897 462
rect 1043 343 1077 377
rect 863 82 897 116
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
rect 73 462 909 468
rect 73 440 863 462
rect 73 361 131 440
rect 851 428 863 440
rect 897 428 909 462
rect 851 422 909 428
rect 73 327 85 361
rect 119 327 131 361
rect 363 377 669 383
rect 363 343 375 377
rect 409 343 623 377
rect 657 343 669 377
rect 363 337 669 343
rect 783 377 1089 383
rect 783 343 795 377
rect 829 343 1043 377
rect 1077 343 1089 377
rect 783 337 1089 343
rect 73 321 131 327
rect 141 287 489 293
rect 141 253 153 287
rect 187 253 443 287
rect 477 253 489 287
rect 141 247 489 253
rect 73 190 489 196
rect 73 156 85 190
rect 119 156 443 190
rect 477 156 489 190
rect 73 150 489 156
rect 141 116 909 122
rect 141 82 153 116
rect 187 82 863 116
rect 897 82 909 116
rect 141 76 909 82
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
flabel locali 85 153 119 156 0 FreeSans 320 0 0 0 CLK
port 5 nsew signal input
flabel locali 289 56 323 72 0 FreeSans 320 0 0 0 D
port 6 nsew signal input
flabel locali 1111 56 1145 72 0 FreeSans 320 0 0 0 Q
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
