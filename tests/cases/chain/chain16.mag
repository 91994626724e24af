magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 3361 150 3419 267
rect 2681 150 2739 267
rect 1865 150 1923 267
rect 1185 150 1243 267
rect 573 150 631 267
rect 6765 150 6823 267
rect 6085 150 6143 267
rect 5269 150 5327 267
rect 4589 150 4647 267
rect 3977 150 4035 267
rect 10169 150 10227 267
rect 9489 150 9547 267
rect 8673 150 8731 267
rect 7993 150 8051 267
rect 7381 150 7439 267
rect 13573 150 13631 267
rect 12893 150 12951 267
rect 12077 150 12135 267
rect 11397 150 11455 267
rect 10785 150 10843 267
rect 162 342 226 400
rect 570 342 634 400
rect 3186 416 3273 468
rect 2990 416 3054 468
rect 3566 342 3630 400
rect 3974 342 4038 400
rect 6590 416 6677 468
rect 6394 416 6458 468
rect 6970 342 7034 400
rect 7378 342 7442 400
rect 9994 416 10081 468
rect 9798 416 9862 468
rect 10374 342 10438 400
rect 10782 342 10846 400
rect 13398 416 13485 468
rect 13202 416 13266 468
rect 0 -48 92 48
rect 0 496 92 592
<< viali >>
rect 3373 221 3407 255
rect 2693 221 2727 255
rect 1877 221 1911 255
rect 1197 221 1231 255
rect 585 221 619 255
rect 6777 221 6811 255
rect 6097 221 6131 255
rect 5281 221 5315 255
rect 4601 221 4635 255
rect 3989 221 4023 255
rect 10181 221 10215 255
rect 9501 221 9535 255
rect 8685 221 8719 255
rect 8005 221 8039 255
rect 7393 221 7427 255
rect 13585 221 13619 255
rect 12905 221 12939 255
rect 12089 221 12123 255
rect 11409 221 11443 255
rect 10797 221 10831 255
rect 177 357 211 391
rect 585 357 619 391
rect 3227 425 3261 459
rect 3005 425 3039 459
rect 3581 357 3615 391
rect 3989 357 4023 391
rect 6631 425 6665 459
rect 6409 425 6443 459
rect 6985 357 7019 391
rect 7393 357 7427 391
rect 10035 425 10069 459
rect 9813 425 9847 459
rect 10389 357 10423 391
rect 10797 357 10831 391
rect 13439 425 13473 459
rect 13217 425 13251 459
<< metal2 >>
rect 3362 -187 3418 214
rect 2682 -315 2738 214
rect 1866 -443 1922 214
rect 1186 -571 1242 214
rect 574 -699 630 214
rect 6766 -187 6822 214
rect 6086 -315 6142 214
rect 5270 -443 5326 214
rect 4590 -571 4646 214
rect 3978 -699 4034 214
rect 10170 -187 10226 214
rect 9490 -315 9546 214
rect 8674 -443 8730 214
rect 7994 -571 8050 214
rect 7382 -699 7438 214
rect 13574 -187 13630 214
rect 12894 -315 12950 214
rect 12078 -443 12134 214
rect 11398 -571 11454 214
rect 10786 -699 10842 214
rect 166 342 222 757
rect 574 342 630 885
rect 3190 410 3246 757
rect 2994 410 3050 885
rect 3570 342 3626 757
rect 3978 342 4034 885
rect 6594 410 6650 757
rect 6398 410 6454 885
rect 6974 342 7030 757
rect 7382 342 7438 885
rect 9998 410 10054 757
rect 9802 410 9858 885
rect 10378 342 10434 757
rect 10786 342 10842 885
rect 13402 410 13458 757
rect 13206 410 13262 885
<< via1 >>
rect 3364 156 3416 208
rect 2684 156 2736 208
rect 1868 156 1920 208
rect 1188 156 1240 208
rect 576 156 628 208
rect 6768 156 6820 208
rect 6088 156 6140 208
rect 5272 156 5324 208
rect 4592 156 4644 208
rect 3980 156 4032 208
rect 10172 156 10224 208
rect 9492 156 9544 208
rect 8676 156 8728 208
rect 7996 156 8048 208
rect 7384 156 7436 208
rect 13576 156 13628 208
rect 12896 156 12948 208
rect 12080 156 12132 208
rect 11400 156 11452 208
rect 10788 156 10840 208
rect 168 348 220 400
rect 576 348 628 400
rect 3192 416 3244 468
rect 2996 416 3048 468
rect 3572 348 3624 400
rect 3980 348 4032 400
rect 6596 416 6648 468
rect 6400 416 6452 468
rect 6976 348 7028 400
rect 7384 348 7436 400
rect 10000 416 10052 468
rect 9804 416 9856 468
rect 10380 348 10432 400
rect 10788 348 10840 400
rect 13404 416 13456 468
rect 13208 416 13260 468
<< metal3 >>
rect 40 686 228 754
rect 448 814 636 882
rect 3184 686 3632 754
rect 2988 814 4040 882
rect 6588 686 7036 754
rect 6392 814 7444 882
rect 9992 686 10440 754
rect 9796 814 10848 882
rect 13396 686 13584 754
rect 13200 814 13388 882
rect 26 -184 13636 -116
rect 26 -312 12956 -244
rect 26 -440 12140 -372
rect 26 -568 11460 -500
rect 26 -696 10848 -628
<< via2 >>
rect 3362 -178 3418 -122
rect 2682 -306 2738 -250
rect 1866 -434 1922 -378
rect 1186 -562 1242 -506
rect 574 -690 630 -634
rect 6766 -178 6822 -122
rect 6086 -306 6142 -250
rect 5270 -434 5326 -378
rect 4590 -562 4646 -506
rect 3978 -690 4034 -634
rect 10170 -178 10226 -122
rect 9490 -306 9546 -250
rect 8674 -434 8730 -378
rect 7994 -562 8050 -506
rect 7382 -690 7438 -634
rect 13574 -178 13630 -122
rect 12894 -306 12950 -250
rect 12078 -434 12134 -378
rect 11398 -562 11454 -506
rect 10786 -690 10842 -634
rect 166 692 222 748
rect 574 820 630 876
rect 3190 692 3246 748
rect 2994 820 3050 876
rect 3570 692 3626 748
rect 3978 820 4034 876
rect 6594 692 6650 748
rect 6398 820 6454 876
rect 6974 692 7030 748
rect 7382 820 7438 876
rect 9998 692 10054 748
rect 9802 820 9858 876
rect 10378 692 10434 748
rect 10786 820 10842 876
rect 13402 692 13458 748
rect 13206 820 13262 876
use inpulse__tap_1 u1
timestamp 0
transform 1 0 0 0 1 0
box 0 0 92 544
use inpulse__sub4_1 u2
timestamp 0
transform 1 0 92 0 1 0
box 0 0 3404 544
use inpulse__sub4_1 u3
timestamp 0
transform 1 0 3496 0 1 0
box 0 0 3404 544
use inpulse__sub4_1 u4
timestamp 0
transform 1 0 6900 0 1 0
box 0 0 3404 544
use inpulse__sub4_1 u5
timestamp 0
transform 1 0 10304 0 1 0
box 0 0 3404 544
use inpulse__tap_1 u6
timestamp 0
transform 1 0 13708 0 1 0
box 0 0 92 544
<< labels >>
flabel metal3 40 686 108 754 0 FreeSans 100 0 0 0 DIN
port 1 nsew signal input
flabel metal3 448 814 516 882 0 FreeSans 100 0 0 0 DINB
port 2 nsew signal input
flabel metal3 13516 686 13584 754 0 FreeSans 100 0 0 0 DOUT
port 3 nsew signal output
flabel metal3 13320 814 13388 882 0 FreeSans 100 0 0 0 DOUTB
port 4 nsew signal output
flabel metal3 26 -184 94 -116 0 FreeSans 100 0 0 0 CKT
port 5 nsew clock input
flabel metal3 26 -312 94 -244 0 FreeSans 100 0 0 0 CK4
port 6 nsew clock input
flabel metal3 26 -440 94 -372 0 FreeSans 100 0 0 0 CK3
port 7 nsew clock input
flabel metal3 26 -568 94 -500 0 FreeSans 100 0 0 0 CK2
port 8 nsew clock input
flabel metal3 26 -696 94 -628 0 FreeSans 100 0 0 0 CK1
port 9 nsew clock input
flabel metal1 0 -48 92 48 0 FreeSans 100 0 0 0 VGND
port 10 nsew ground bidirectional
flabel metal1 0 496 92 592 0 FreeSans 100 0 0 0 VPWR
port 11 nsew power bidirectional
<< end >>
