magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 11181 150 11239 267
rect 10501 150 10559 267
rect 9685 150 9743 267
rect 9005 150 9063 267
rect 8393 150 8451 267
rect 14585 150 14643 267
rect 13905 150 13963 267
rect 13089 150 13147 267
rect 12409 150 12467 267
rect 11797 150 11855 267
rect 17989 150 18047 267
rect 17309 150 17367 267
rect 16493 150 16551 267
rect 15813 150 15871 267
rect 15201 150 15259 267
rect 21393 150 21451 267
rect 20713 150 20771 267
rect 19897 150 19955 267
rect 19217 150 19275 267
rect 18605 150 18663 267
rect 7982 342 8046 400
rect 8390 342 8454 400
rect 11006 416 11093 468
rect 10810 416 10874 468
rect 11386 342 11450 400
rect 11794 342 11858 400
rect 14410 416 14497 468
rect 14214 416 14278 468
rect 14790 342 14854 400
rect 15198 342 15262 400
rect 17814 416 17901 468
rect 17618 416 17682 468
rect 18194 342 18258 400
rect 18602 342 18666 400
rect 21218 416 21305 468
rect 21022 416 21086 468
rect 230 290 294 348
rect 1930 290 1994 348
rect 3426 290 3490 348
rect 4922 290 4986 348
rect 6622 290 6686 348
rect 638 206 702 264
rect 0 -48 92 48
rect 0 496 92 592
<< viali >>
rect 11193 221 11227 255
rect 10513 221 10547 255
rect 9697 221 9731 255
rect 9017 221 9051 255
rect 8405 221 8439 255
rect 14597 221 14631 255
rect 13917 221 13951 255
rect 13101 221 13135 255
rect 12421 221 12455 255
rect 11809 221 11843 255
rect 18001 221 18035 255
rect 17321 221 17355 255
rect 16505 221 16539 255
rect 15825 221 15859 255
rect 15213 221 15247 255
rect 21405 221 21439 255
rect 20725 221 20759 255
rect 19909 221 19943 255
rect 19229 221 19263 255
rect 18617 221 18651 255
rect 7997 357 8031 391
rect 8405 357 8439 391
rect 11047 425 11081 459
rect 10825 425 10859 459
rect 11401 357 11435 391
rect 11809 357 11843 391
rect 14451 425 14485 459
rect 14229 425 14263 459
rect 14805 357 14839 391
rect 15213 357 15247 391
rect 17855 425 17889 459
rect 17633 425 17667 459
rect 18209 357 18243 391
rect 18617 357 18651 391
rect 21259 425 21293 459
rect 21037 425 21071 459
rect 245 305 279 339
rect 1945 305 1979 339
rect 3441 305 3475 339
rect 4937 305 4971 339
rect 6637 305 6671 339
rect 653 221 687 255
<< metal2 >>
rect 11182 -187 11238 214
rect 10502 -315 10558 214
rect 9686 -443 9742 214
rect 9006 -571 9062 214
rect 8394 -699 8450 214
rect 14586 -187 14642 214
rect 13906 -315 13962 214
rect 13090 -443 13146 214
rect 12410 -571 12466 214
rect 11798 -699 11854 214
rect 17990 -187 18046 214
rect 17310 -315 17366 214
rect 16494 -443 16550 214
rect 15814 -571 15870 214
rect 15202 -699 15258 214
rect 21394 -187 21450 214
rect 20714 -315 20770 214
rect 19898 -443 19954 214
rect 19218 -571 19274 214
rect 18606 -699 18662 214
rect 7986 342 8042 757
rect 8394 342 8450 885
rect 11010 410 11066 757
rect 10814 410 10870 885
rect 11390 342 11446 757
rect 11798 342 11854 885
rect 14414 410 14470 757
rect 14218 410 14274 885
rect 14794 342 14850 757
rect 15202 342 15258 885
rect 17818 410 17874 757
rect 17622 410 17678 885
rect 18198 342 18254 757
rect 18606 342 18662 885
rect 21222 410 21278 757
rect 21026 410 21082 885
rect 234 -187 290 354
rect 1934 -315 1990 354
rect 3430 -443 3486 354
rect 4926 -571 4982 354
rect 6626 -699 6682 354
rect 642 206 698 885
<< via1 >>
rect 11184 156 11236 208
rect 10504 156 10556 208
rect 9688 156 9740 208
rect 9008 156 9060 208
rect 8396 156 8448 208
rect 14588 156 14640 208
rect 13908 156 13960 208
rect 13092 156 13144 208
rect 12412 156 12464 208
rect 11800 156 11852 208
rect 17992 156 18044 208
rect 17312 156 17364 208
rect 16496 156 16548 208
rect 15816 156 15868 208
rect 15204 156 15256 208
rect 21396 156 21448 208
rect 20716 156 20768 208
rect 19900 156 19952 208
rect 19220 156 19272 208
rect 18608 156 18660 208
rect 7988 348 8040 400
rect 8396 348 8448 400
rect 11012 416 11064 468
rect 10816 416 10868 468
rect 11392 348 11444 400
rect 11800 348 11852 400
rect 14416 416 14468 468
rect 14220 416 14272 468
rect 14796 348 14848 400
rect 15204 348 15256 400
rect 17820 416 17872 468
rect 17624 416 17676 468
rect 18200 348 18252 400
rect 18608 348 18660 400
rect 21224 416 21276 468
rect 21028 416 21080 468
rect 236 296 288 348
rect 1936 296 1988 348
rect 3432 296 3484 348
rect 4928 296 4980 348
rect 6628 296 6680 348
rect 644 212 696 264
<< metal3 >>
rect 7860 686 8048 754
rect 8268 814 8456 882
rect 11004 686 11452 754
rect 10808 814 11860 882
rect 14408 686 14856 754
rect 14212 814 15264 882
rect 17812 686 18260 754
rect 17616 814 18668 882
rect 21216 686 21404 754
rect 21020 814 21208 882
rect 228 -184 21456 -116
rect 1928 -312 20776 -244
rect 3424 -440 19960 -372
rect 4920 -568 19280 -500
rect 6620 -696 18668 -628
rect 516 814 704 882
<< via2 >>
rect 11182 -178 11238 -122
rect 10502 -306 10558 -250
rect 9686 -434 9742 -378
rect 9006 -562 9062 -506
rect 8394 -690 8450 -634
rect 14586 -178 14642 -122
rect 13906 -306 13962 -250
rect 13090 -434 13146 -378
rect 12410 -562 12466 -506
rect 11798 -690 11854 -634
rect 17990 -178 18046 -122
rect 17310 -306 17366 -250
rect 16494 -434 16550 -378
rect 15814 -562 15870 -506
rect 15202 -690 15258 -634
rect 21394 -178 21450 -122
rect 20714 -306 20770 -250
rect 19898 -434 19954 -378
rect 19218 -562 19274 -506
rect 18606 -690 18662 -634
rect 7986 692 8042 748
rect 8394 820 8450 876
rect 11010 692 11066 748
rect 10814 820 10870 876
rect 11390 692 11446 748
rect 11798 820 11854 876
rect 14414 692 14470 748
rect 14218 820 14274 876
rect 14794 692 14850 748
rect 15202 820 15258 876
rect 17818 692 17874 748
rect 17622 820 17678 876
rect 18198 692 18254 748
rect 18606 820 18662 876
rect 21222 692 21278 748
rect 21026 820 21082 876
rect 234 -178 290 -122
rect 1934 -306 1990 -250
rect 3430 -434 3486 -378
rect 4926 -562 4982 -506
rect 6626 -690 6682 -634
rect 642 820 698 876
use inpulse__tap_1 u1
timestamp 0
transform 1 0 0 0 1 0
box 0 0 92 544
use inpulse__pgen5_1 u2
timestamp 0
transform 1 0 92 0 1 0
box 0 0 7728 544
use inpulse__tap_1 u3
timestamp 0
transform 1 0 7820 0 1 0
box 0 0 92 544
use inpulse__sub4_1 u4
timestamp 0
transform 1 0 7912 0 1 0
box 0 0 3404 544
use inpulse__sub4_1 u5
timestamp 0
transform 1 0 11316 0 1 0
box 0 0 3404 544
use inpulse__sub4_1 u6
timestamp 0
transform 1 0 14720 0 1 0
box 0 0 3404 544
use inpulse__sub4_1 u7
timestamp 0
transform 1 0 18124 0 1 0
box 0 0 3404 544
use inpulse__tap_1 u8
timestamp 0
transform 1 0 21528 0 1 0
box 0 0 92 544
<< labels >>
flabel metal3 7860 686 7928 754 0 FreeSans 100 0 0 0 DIN
port 1 nsew signal input
flabel metal3 8268 814 8336 882 0 FreeSans 100 0 0 0 DINB
port 2 nsew signal input
flabel metal3 21336 686 21404 754 0 FreeSans 100 0 0 0 DOUT
port 3 nsew signal output
flabel metal3 21140 814 21208 882 0 FreeSans 100 0 0 0 DOUTB
port 4 nsew signal output
flabel metal3 516 814 584 882 0 FreeSans 100 0 0 0 CLK
port 5 nsew clock input
flabel metal1 0 -48 92 48 0 FreeSans 100 0 0 0 VGND
port 6 nsew ground bidirectional
flabel metal1 0 496 92 592 0 FreeSans 100 0 0 0 VPWR
port 7 nsew power bidirectional
<< end >>
