magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 113 264 177 316
rect 1585 264 1649 316
rect 3149 264 3213 316
rect 4621 264 4685 316
rect 6185 264 6249 316
rect 7657 264 7721 316
rect 9221 264 9285 316
rect 10693 264 10757 316
rect 12257 264 12321 316
rect 13729 264 13793 316
rect 15293 264 15357 316
rect 16765 264 16829 316
rect 18329 264 18393 316
rect 19801 264 19865 316
rect 21365 264 21429 316
rect 22837 264 22901 316
rect 362 168 426 232
rect 1498 168 1562 232
rect 1834 168 1898 232
rect 2970 168 3034 232
rect 3398 168 3462 232
rect 4534 168 4598 232
rect 4870 168 4934 232
rect 6006 168 6070 232
rect 6434 168 6498 232
rect 7570 168 7634 232
rect 7906 168 7970 232
rect 9042 168 9106 232
rect 9470 168 9534 232
rect 10606 168 10670 232
rect 10942 168 11006 232
rect 12078 168 12142 232
rect 12506 168 12570 232
rect 13642 168 13706 232
rect 13978 168 14042 232
rect 15114 168 15178 232
rect 15542 168 15606 232
rect 16678 168 16742 232
rect 17014 168 17078 232
rect 18150 168 18214 232
rect 18578 168 18642 232
rect 19714 168 19778 232
rect 20050 168 20114 232
rect 21186 168 21250 232
rect 21614 168 21678 232
rect 22750 168 22814 232
rect 23086 168 23150 232
rect 24222 168 24286 232
rect 0 -48 92 48
rect 0 496 92 592
<< viali >>
rect 128 273 162 307
rect 1600 273 1634 307
rect 3164 273 3198 307
rect 4636 273 4670 307
rect 6200 273 6234 307
rect 7672 273 7706 307
rect 9236 273 9270 307
rect 10708 273 10742 307
rect 12272 273 12306 307
rect 13744 273 13778 307
rect 15308 273 15342 307
rect 16780 273 16814 307
rect 18344 273 18378 307
rect 19816 273 19850 307
rect 21380 273 21414 307
rect 22852 273 22886 307
rect 377 183 411 217
rect 1513 183 1547 217
rect 1849 183 1883 217
rect 2985 183 3019 217
rect 3413 183 3447 217
rect 4549 183 4583 217
rect 4885 183 4919 217
rect 6021 183 6055 217
rect 6449 183 6483 217
rect 7585 183 7619 217
rect 7921 183 7955 217
rect 9057 183 9091 217
rect 9485 183 9519 217
rect 10621 183 10655 217
rect 10957 183 10991 217
rect 12093 183 12127 217
rect 12521 183 12555 217
rect 13657 183 13691 217
rect 13993 183 14027 217
rect 15129 183 15163 217
rect 15557 183 15591 217
rect 16693 183 16727 217
rect 17029 183 17063 217
rect 18165 183 18199 217
rect 18593 183 18627 217
rect 19729 183 19763 217
rect 20065 183 20099 217
rect 21201 183 21235 217
rect 21629 183 21663 217
rect 22765 183 22799 217
rect 23101 183 23135 217
rect 24237 183 24271 217
<< metal2 >>
rect 117 258 173 757
rect 1589 258 1645 757
rect 3153 258 3209 757
rect 4625 258 4681 757
rect 6189 258 6245 757
rect 7661 258 7717 757
rect 9225 258 9281 757
rect 10697 258 10753 757
rect 12261 258 12317 757
rect 13733 258 13789 757
rect 15297 258 15353 757
rect 16769 258 16825 757
rect 18333 258 18389 757
rect 19805 258 19861 757
rect 21369 258 21425 757
rect 22841 258 22897 757
rect 362 174 426 226
rect 366 -187 422 200
rect 1498 174 1898 226
rect 2970 174 3462 226
rect 4534 174 4934 226
rect 6006 174 6498 226
rect 7570 174 7970 226
rect 9042 174 9534 226
rect 10606 174 11006 226
rect 12078 174 12570 226
rect 13642 174 14042 226
rect 15114 174 15606 226
rect 16678 174 17078 226
rect 18150 174 18642 226
rect 19714 174 20114 226
rect 21186 174 21678 226
rect 22750 174 23150 226
rect 24226 -187 24282 232
<< via1 >>
rect 119 264 171 316
rect 1591 264 1643 316
rect 3155 264 3207 316
rect 4627 264 4679 316
rect 6191 264 6243 316
rect 7663 264 7715 316
rect 9227 264 9279 316
rect 10699 264 10751 316
rect 12263 264 12315 316
rect 13735 264 13787 316
rect 15299 264 15351 316
rect 16771 264 16823 316
rect 18335 264 18387 316
rect 19807 264 19859 316
rect 21371 264 21423 316
rect 22843 264 22895 316
rect 368 174 420 226
rect 1504 174 1556 226
rect 1840 174 1892 226
rect 2976 174 3028 226
rect 3404 174 3456 226
rect 4540 174 4592 226
rect 4876 174 4928 226
rect 6012 174 6064 226
rect 6440 174 6492 226
rect 7576 174 7628 226
rect 7912 174 7964 226
rect 9048 174 9100 226
rect 9476 174 9528 226
rect 10612 174 10664 226
rect 10948 174 11000 226
rect 12084 174 12136 226
rect 12512 174 12564 226
rect 13648 174 13700 226
rect 13984 174 14036 226
rect 15120 174 15172 226
rect 15548 174 15600 226
rect 16684 174 16736 226
rect 17020 174 17072 226
rect 18156 174 18208 226
rect 18584 174 18636 226
rect 19720 174 19772 226
rect 20056 174 20108 226
rect 21192 174 21244 226
rect 21620 174 21672 226
rect 22756 174 22808 226
rect 23092 174 23144 226
rect 24228 174 24280 226
<< metal3 >>
rect -9 686 22903 754
rect 240 -184 428 -116
rect 24220 -184 24408 -116
<< via2 >>
rect 117 692 173 748
rect 1589 692 1645 748
rect 3153 692 3209 748
rect 4625 692 4681 748
rect 6189 692 6245 748
rect 7661 692 7717 748
rect 9225 692 9281 748
rect 10697 692 10753 748
rect 12261 692 12317 748
rect 13733 692 13789 748
rect 15297 692 15353 748
rect 16769 692 16825 748
rect 18333 692 18389 748
rect 19805 692 19861 748
rect 21369 692 21425 748
rect 22841 692 22897 748
rect 366 -178 422 -122
rect 24226 -178 24282 -122
use inpulse__tap_1 u1
timestamp 0
transform 1 0 0 0 1 0
box 0 0 92 544
use sky130_fd_sc_hd__dfxtp_1 u2
timestamp 0
transform 1 0 92 0 1 0
box 0 0 1472 544
use sky130_fd_sc_hd__dfxtp_1 u3
timestamp 0
transform 1 0 1564 0 1 0
box 0 0 1472 544
use inpulse__tap_1 u4
timestamp 0
transform 1 0 3036 0 1 0
box 0 0 92 544
use sky130_fd_sc_hd__dfxtp_1 u5
timestamp 0
transform 1 0 3128 0 1 0
box 0 0 1472 544
use sky130_fd_sc_hd__dfxtp_1 u6
timestamp 0
transform 1 0 4600 0 1 0
box 0 0 1472 544
use inpulse__tap_1 u7
timestamp 0
transform 1 0 6072 0 1 0
box 0 0 92 544
use sky130_fd_sc_hd__dfxtp_1 u8
timestamp 0
transform 1 0 6164 0 1 0
box 0 0 1472 544
use sky130_fd_sc_hd__dfxtp_1 u9
timestamp 0
transform 1 0 7636 0 1 0
box 0 0 1472 544
use inpulse__tap_1 u10
timestamp 0
transform 1 0 9108 0 1 0
box 0 0 92 544
use sky130_fd_sc_hd__dfxtp_1 u11
timestamp 0
transform 1 0 9200 0 1 0
box 0 0 1472 544
use sky130_fd_sc_hd__dfxtp_1 u12
timestamp 0
transform 1 0 10672 0 1 0
box 0 0 1472 544
use inpulse__tap_1 u13
timestamp 0
transform 1 0 12144 0 1 0
box 0 0 92 544
use sky130_fd_sc_hd__dfxtp_1 u14
timestamp 0
transform 1 0 12236 0 1 0
box 0 0 1472 544
use sky130_fd_sc_hd__dfxtp_1 u15
timestamp 0
transform 1 0 13708 0 1 0
box 0 0 1472 544
use inpulse__tap_1 u16
timestamp 0
transform 1 0 15180 0 1 0
box 0 0 92 544
use sky130_fd_sc_hd__dfxtp_1 u17
timestamp 0
transform 1 0 15272 0 1 0
box 0 0 1472 544
use sky130_fd_sc_hd__dfxtp_1 u18
timestamp 0
transform 1 0 16744 0 1 0
box 0 0 1472 544
use inpulse__tap_1 u19
timestamp 0
transform 1 0 18216 0 1 0
box 0 0 92 544
use sky130_fd_sc_hd__dfxtp_1 u20
timestamp 0
transform 1 0 18308 0 1 0
box 0 0 1472 544
use sky130_fd_sc_hd__dfxtp_1 u21
timestamp 0
transform 1 0 19780 0 1 0
box 0 0 1472 544
use inpulse__tap_1 u22
timestamp 0
transform 1 0 21252 0 1 0
box 0 0 92 544
use sky130_fd_sc_hd__dfxtp_1 u23
timestamp 0
transform 1 0 21344 0 1 0
box 0 0 1472 544
use sky130_fd_sc_hd__dfxtp_1 u24
timestamp 0
transform 1 0 22816 0 1 0
box 0 0 1472 544
use inpulse__tap_1 u25
timestamp 0
transform 1 0 24288 0 1 0
box 0 0 92 544
<< labels >>
flabel metal3 -9 686 59 754 0 FreeSans 100 0 0 0 CLK
port 1 nsew clock input
flabel metal3 240 -184 308 -116 0 FreeSans 100 0 0 0 DIN
port 2 nsew signal input
flabel metal3 24340 -184 24408 -116 0 FreeSans 100 0 0 0 DOUT
port 3 nsew signal output
flabel metal1 0 -48 92 48 0 FreeSans 100 0 0 0 VGND
port 4 nsew ground bidirectional
flabel metal1 0 496 92 592 0 FreeSans 100 0 0 0 VPWR
port 5 nsew power bidirectional
<< end >>
