magic
tech sky130A
magscale 1 2
timestamp 1797392685
<< checkpaint >>
rect -902 1437 2336 1754
rect -1174 -1210 2336 1437
rect -1174 -1213 1460 -1210
<< nwell >>
rect -38 261 1234 582
<< pwell >>
rect 20 -20 60 20
<< scnmos >>
rect 86 47 116 177
rect 170 47 200 177
rect 358 50 388 180
rect 442 50 472 180
rect 548 50 578 180
rect 658 50 688 180
rect 742 50 772 180
rect 852 50 882 180
rect 962 50 992 180
rect 1046 50 1076 180
<< scpmoshvt >>
rect 358 410 388 494
rect 658 410 688 494
rect 742 410 772 494
rect 962 410 992 494
rect 1046 410 1076 494
<< ndiff >>
rect 34 106 86 177
rect 34 72 42 106
rect 76 72 86 106
rect 34 47 86 72
rect 116 106 170 177
rect 116 72 126 106
rect 160 72 170 106
rect 116 47 170 72
rect 200 106 252 177
rect 200 72 210 106
rect 244 72 252 106
rect 200 47 252 72
rect 306 101 358 180
rect 306 67 314 101
rect 348 67 358 101
rect 306 50 358 67
rect 388 101 442 180
rect 388 67 398 101
rect 432 67 442 101
rect 388 50 442 67
rect 472 50 548 180
rect 578 169 658 180
rect 578 135 588 169
rect 622 135 658 169
rect 578 101 658 135
rect 578 67 588 101
rect 622 67 658 101
rect 578 50 658 67
rect 688 101 742 180
rect 688 67 698 101
rect 732 67 742 101
rect 688 50 742 67
rect 772 169 852 180
rect 772 135 808 169
rect 842 135 852 169
rect 772 101 852 135
rect 772 67 808 101
rect 842 67 852 101
rect 772 50 852 67
rect 882 50 962 180
rect 992 101 1046 180
rect 992 67 1002 101
rect 1036 67 1046 101
rect 992 50 1046 67
rect 1076 101 1128 180
rect 1076 67 1086 101
rect 1120 67 1128 101
rect 1076 50 1128 67
<< pdiff >>
rect 306 469 358 494
rect 306 435 314 469
rect 348 435 358 469
rect 306 410 358 435
rect 388 469 440 494
rect 388 435 398 469
rect 432 435 440 469
rect 388 410 440 435
rect 580 469 658 494
rect 580 435 588 469
rect 622 435 658 469
rect 580 410 658 435
rect 688 469 742 494
rect 688 435 698 469
rect 732 435 742 469
rect 688 410 742 435
rect 772 469 850 494
rect 772 435 808 469
rect 842 435 850 469
rect 772 410 850 435
rect 910 469 962 494
rect 910 435 918 469
rect 952 435 962 469
rect 910 410 962 435
rect 992 469 1046 494
rect 992 435 1002 469
rect 1036 435 1046 469
rect 992 410 1046 435
rect 1076 469 1128 494
rect 1076 435 1086 469
rect 1120 435 1128 469
rect 1076 410 1128 435
<< ndiffc >>
rect 42 72 76 106
rect 126 72 160 106
rect 210 72 244 106
rect 314 67 348 101
rect 398 67 432 101
rect 588 135 622 169
rect 588 67 622 101
rect 698 67 732 101
rect 808 135 842 169
rect 808 67 842 101
rect 1002 67 1036 101
rect 1086 67 1120 101
<< pdiffc >>
rect 314 435 348 469
rect 398 435 432 469
rect 588 435 622 469
rect 698 435 732 469
rect 808 435 842 469
rect 918 435 952 469
rect 1002 435 1036 469
rect 1086 435 1120 469
<< poly >>
rect 358 494 388 520
rect 658 494 688 520
rect 742 494 772 520
rect 962 494 992 520
rect 1046 494 1076 520
rect 158 360 212 376
rect 158 326 168 360
rect 202 358 212 360
rect 358 358 388 410
rect 202 328 388 358
rect 202 326 212 328
rect 158 310 212 326
rect 74 252 128 268
rect 74 218 84 252
rect 118 218 128 252
rect 74 202 128 218
rect 86 177 116 202
rect 170 177 200 310
rect 358 180 388 328
rect 510 360 578 376
rect 510 326 520 360
rect 554 326 578 360
rect 510 310 578 326
rect 430 252 484 268
rect 430 218 440 252
rect 474 218 484 252
rect 430 202 484 218
rect 442 180 472 202
rect 548 180 578 310
rect 658 268 688 410
rect 742 376 772 410
rect 962 376 992 410
rect 730 360 784 376
rect 730 326 740 360
rect 774 326 784 360
rect 730 310 784 326
rect 950 360 1004 376
rect 950 326 960 360
rect 994 326 1004 360
rect 950 310 1004 326
rect 646 252 700 268
rect 646 218 656 252
rect 690 218 700 252
rect 646 202 700 218
rect 658 180 688 202
rect 742 180 772 310
rect 852 252 920 268
rect 852 218 876 252
rect 910 218 920 252
rect 852 202 920 218
rect 852 180 882 202
rect 962 180 992 310
rect 1046 268 1076 410
rect 1034 252 1088 268
rect 1034 218 1044 252
rect 1078 218 1088 252
rect 1034 202 1088 218
rect 1046 180 1076 202
rect 86 21 116 47
rect 170 21 200 47
rect 358 24 388 50
rect 442 24 472 50
rect 548 24 578 50
rect 658 24 688 50
rect 742 24 772 50
rect 852 24 882 50
rect 962 24 992 50
rect 1046 24 1076 50
<< polycont >>
rect 168 326 202 360
rect 84 218 118 252
rect 520 326 554 360
rect 440 218 474 252
rect 740 326 774 360
rect 960 326 994 360
rect 656 218 690 252
rect 876 218 910 252
rect 1044 218 1078 252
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
rect 314 469 348 485
rect 153 360 202 391
rect 153 326 168 360
rect 153 310 202 326
rect 314 252 348 435
rect 398 469 432 527
rect 398 419 432 435
rect 588 469 622 485
rect 520 360 554 376
rect 520 310 554 326
rect 588 360 622 435
rect 698 469 732 527
rect 698 419 732 435
rect 808 469 842 485
rect 740 360 774 376
rect 588 326 740 360
rect 68 218 84 252
rect 118 218 348 252
rect 17 106 76 122
rect 17 72 42 106
rect 17 56 76 72
rect 126 116 160 122
rect 126 56 160 72
rect 210 106 255 122
rect 244 72 255 106
rect 210 56 255 72
rect 314 101 348 218
rect 440 252 474 268
rect 440 202 474 218
rect 588 169 622 326
rect 740 310 774 326
rect 808 268 842 435
rect 918 469 952 485
rect 918 419 952 428
rect 1002 469 1036 527
rect 1002 419 1036 435
rect 1086 469 1146 485
rect 1120 435 1146 469
rect 1086 419 1146 435
rect 960 360 994 376
rect 1112 360 1146 419
rect 994 326 1146 360
rect 960 310 994 326
rect 656 252 842 268
rect 690 218 842 252
rect 656 202 842 218
rect 876 255 935 268
rect 876 252 901 255
rect 910 218 935 221
rect 876 202 935 218
rect 1044 252 1078 268
rect 1044 202 1078 218
rect 588 119 622 135
rect 561 101 622 119
rect 808 169 842 202
rect 808 101 842 135
rect 1112 117 1146 326
rect 1086 101 1146 117
rect 314 51 348 67
rect 382 67 398 101
rect 432 67 448 101
rect 561 85 588 101
rect 382 17 448 67
rect 588 51 622 67
rect 682 67 698 101
rect 732 67 748 101
rect 682 17 748 67
rect 808 51 842 67
rect 986 67 1002 101
rect 1036 67 1052 101
rect 986 17 1052 67
rect 1120 67 1146 101
rect 1086 51 1146 67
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
rect 520 326 554 360
rect 126 106 160 116
rect 126 82 160 106
rect 440 218 474 252
rect 918 435 952 462
rect 918 428 952 435
rect 901 252 935 255
rect 901 221 910 252
rect 910 221 935 252
rect 1044 218 1078 252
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
rect 254 462 1090 468
rect 254 428 918 462
rect 952 428 1090 462
rect 254 422 1090 428
rect 254 286 300 422
rect 114 240 300 286
rect 428 252 486 422
rect 514 360 941 372
rect 514 326 520 360
rect 554 326 941 360
rect 514 314 941 326
rect 114 116 172 240
rect 428 218 440 252
rect 474 218 486 252
rect 428 212 486 218
rect 895 255 941 314
rect 895 221 901 255
rect 935 221 941 255
rect 895 209 941 221
rect 1032 252 1090 422
rect 1032 218 1044 252
rect 1078 218 1090 252
rect 1032 212 1090 218
rect 114 82 126 116
rect 160 82 172 116
rect 114 76 172 82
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
flabel locali 17 56 76 122 0 FreeSans 320 0 0 0 D
port 5 nsew signal input
flabel locali 210 56 255 122 0 FreeSans 320 0 0 0 SI
port 6 nsew signal input
flabel locali 153 310 202 391 0 FreeSans 320 0 0 0 SE
port 7 nsew signal input
flabel locali 876 202 910 218 0 FreeSans 320 0 0 0 CKP
port 8 nsew clock input
flabel locali 656 202 842 268 0 FreeSans 320 0 0 0 Q
port 9 nsew signal output
flabel locali 561 85 622 119 0 FreeSans 320 0 0 0 QB
port 10 nsew signal output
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
