magic
tech sky130A
magscale 1 2
timestamp 1797390634
<< checkpaint >>
rect -1129 -1213 2992 1754
<< nwell >>
rect -38 261 1878 582
<< pwell >>
rect 20 -20 60 20
<< scnmos >>
rect 131 47 161 131
rect 291 47 321 131
rect 506 47 536 131
rect 592 47 622 131
rect 807 47 837 131
rect 893 47 923 131
rect 1004 47 1034 131
rect 1194 47 1224 131
rect 1305 47 1335 131
rect 1401 47 1431 131
rect 1512 47 1542 131
rect 1702 47 1732 177
<< scpmoshvt >>
rect 131 410 161 494
rect 291 410 321 494
rect 506 410 536 494
rect 592 410 622 494
rect 807 410 837 494
rect 893 410 923 494
rect 1004 410 1034 494
rect 1194 410 1224 494
rect 1305 410 1335 494
rect 1401 410 1431 494
rect 1512 410 1542 494
rect 1702 298 1732 494
<< ndiff >>
rect 53 106 131 131
rect 53 72 61 106
rect 95 72 131 106
rect 53 47 131 72
rect 161 106 291 131
rect 161 72 209 106
rect 243 72 291 106
rect 161 47 291 72
rect 321 106 399 131
rect 321 72 357 106
rect 391 72 399 106
rect 321 47 399 72
rect 453 106 506 131
rect 453 72 461 106
rect 495 72 506 106
rect 453 47 506 72
rect 536 106 592 131
rect 536 72 547 106
rect 581 72 592 106
rect 536 47 592 72
rect 622 106 700 131
rect 622 72 658 106
rect 692 72 700 106
rect 622 47 700 72
rect 754 106 807 131
rect 754 72 762 106
rect 796 72 807 106
rect 754 47 807 72
rect 837 106 893 131
rect 837 72 848 106
rect 882 72 893 106
rect 837 47 893 72
rect 923 47 1004 131
rect 1034 106 1087 131
rect 1034 72 1045 106
rect 1079 72 1087 106
rect 1034 47 1087 72
rect 1141 106 1194 131
rect 1141 72 1149 106
rect 1183 72 1194 106
rect 1141 47 1194 72
rect 1224 106 1305 131
rect 1224 72 1235 106
rect 1269 72 1305 106
rect 1224 47 1305 72
rect 1335 47 1401 131
rect 1431 106 1512 131
rect 1431 72 1467 106
rect 1501 72 1512 106
rect 1431 47 1512 72
rect 1542 106 1595 131
rect 1542 72 1553 106
rect 1587 72 1595 106
rect 1542 47 1595 72
rect 1649 106 1702 177
rect 1649 72 1657 106
rect 1691 72 1702 106
rect 1649 47 1702 72
rect 1732 161 1785 177
rect 1732 127 1743 161
rect 1777 127 1785 161
rect 1732 93 1785 127
rect 1732 59 1743 93
rect 1777 59 1785 93
rect 1732 47 1785 59
<< pdiff >>
rect 53 469 131 494
rect 53 435 61 469
rect 95 435 131 469
rect 53 410 131 435
rect 161 469 291 494
rect 161 435 209 469
rect 243 435 291 469
rect 161 410 291 435
rect 321 469 399 494
rect 321 435 357 469
rect 391 435 399 469
rect 321 410 399 435
rect 453 469 506 494
rect 453 435 461 469
rect 495 435 506 469
rect 453 410 506 435
rect 536 469 592 494
rect 536 435 547 469
rect 581 435 592 469
rect 536 410 592 435
rect 622 469 700 494
rect 622 435 658 469
rect 692 435 700 469
rect 622 410 700 435
rect 754 469 807 494
rect 754 435 762 469
rect 796 435 807 469
rect 754 410 807 435
rect 837 410 893 494
rect 923 469 1004 494
rect 923 435 959 469
rect 993 435 1004 469
rect 923 410 1004 435
rect 1034 469 1087 494
rect 1034 435 1045 469
rect 1079 435 1087 469
rect 1034 410 1087 435
rect 1141 469 1194 494
rect 1141 435 1149 469
rect 1183 435 1194 469
rect 1141 410 1194 435
rect 1224 469 1305 494
rect 1224 435 1235 469
rect 1269 435 1305 469
rect 1224 410 1305 435
rect 1335 469 1401 494
rect 1335 435 1351 469
rect 1385 435 1401 469
rect 1335 410 1401 435
rect 1431 410 1512 494
rect 1542 469 1595 494
rect 1542 435 1553 469
rect 1587 435 1595 469
rect 1542 410 1595 435
rect 1649 469 1702 494
rect 1649 435 1657 469
rect 1691 435 1702 469
rect 1649 298 1702 435
rect 1732 469 1785 494
rect 1732 435 1743 469
rect 1777 435 1785 469
rect 1732 401 1785 435
rect 1732 367 1743 401
rect 1777 367 1785 401
rect 1732 298 1785 367
<< ndiffc >>
rect 61 72 95 106
rect 209 72 243 106
rect 357 72 391 106
rect 461 72 495 106
rect 547 72 581 106
rect 658 72 692 106
rect 762 72 796 106
rect 848 72 882 106
rect 1045 72 1079 106
rect 1149 72 1183 106
rect 1235 72 1269 106
rect 1467 72 1501 106
rect 1553 72 1587 106
rect 1657 72 1691 106
rect 1743 127 1777 161
rect 1743 59 1777 93
<< pdiffc >>
rect 61 435 95 469
rect 209 435 243 469
rect 357 435 391 469
rect 461 435 495 469
rect 547 435 581 469
rect 658 435 692 469
rect 762 435 796 469
rect 959 435 993 469
rect 1045 435 1079 469
rect 1149 435 1183 469
rect 1235 435 1269 469
rect 1351 435 1385 469
rect 1553 435 1587 469
rect 1657 435 1691 469
rect 1743 435 1777 469
rect 1743 367 1777 401
<< poly >>
rect 131 494 161 520
rect 291 494 321 520
rect 506 494 536 520
rect 592 494 622 520
rect 807 494 837 520
rect 893 494 923 520
rect 1004 494 1034 520
rect 1194 494 1224 520
rect 1305 494 1335 520
rect 1401 494 1431 520
rect 1512 494 1542 520
rect 1702 494 1732 520
rect 131 379 161 410
rect 291 379 321 410
rect 119 363 173 379
rect 119 329 129 363
rect 163 329 173 363
rect 119 313 173 329
rect 279 363 333 379
rect 279 329 289 363
rect 323 350 333 363
rect 506 350 536 410
rect 323 329 536 350
rect 279 320 536 329
rect 279 313 333 320
rect 279 292 321 313
rect 211 271 321 292
rect 131 262 321 271
rect 131 241 241 262
rect 131 131 161 241
rect 279 204 333 220
rect 279 170 289 204
rect 323 170 333 204
rect 279 154 333 170
rect 291 131 321 154
rect 506 131 536 320
rect 592 222 622 410
rect 807 379 837 410
rect 893 379 923 410
rect 785 363 839 379
rect 785 329 795 363
rect 829 329 839 363
rect 785 313 839 329
rect 881 363 935 379
rect 881 329 891 363
rect 925 329 935 363
rect 881 313 935 329
rect 580 206 634 222
rect 580 172 590 206
rect 624 172 634 206
rect 580 156 634 172
rect 592 131 622 156
rect 807 131 837 313
rect 893 131 923 313
rect 1004 222 1034 410
rect 1194 379 1224 410
rect 1157 363 1224 379
rect 1157 329 1167 363
rect 1201 329 1224 363
rect 1157 313 1224 329
rect 1004 206 1071 222
rect 1004 172 1027 206
rect 1061 172 1071 206
rect 1004 156 1071 172
rect 1004 131 1034 156
rect 1194 131 1224 313
rect 1305 294 1335 410
rect 1401 294 1431 410
rect 1293 278 1347 294
rect 1293 244 1303 278
rect 1337 244 1347 278
rect 1293 228 1347 244
rect 1389 278 1443 294
rect 1389 244 1399 278
rect 1433 244 1443 278
rect 1389 228 1443 244
rect 1305 131 1335 228
rect 1401 131 1431 228
rect 1512 222 1542 410
rect 1702 266 1732 298
rect 1665 250 1732 266
rect 1512 206 1579 222
rect 1512 172 1535 206
rect 1569 172 1579 206
rect 1665 216 1675 250
rect 1709 216 1732 250
rect 1665 200 1732 216
rect 1702 177 1732 200
rect 1512 156 1579 172
rect 1512 131 1542 156
rect 131 21 161 47
rect 291 21 321 47
rect 506 21 536 47
rect 592 21 622 47
rect 807 21 837 47
rect 893 21 923 47
rect 1004 21 1034 47
rect 1194 21 1224 47
rect 1305 21 1335 47
rect 1401 21 1431 47
rect 1512 21 1542 47
rect 1702 21 1732 47
<< polycont >>
rect 129 329 163 363
rect 289 329 323 363
rect 289 170 323 204
rect 795 329 829 363
rect 891 329 925 363
rect 590 172 624 206
rect 1167 329 1201 363
rect 1027 172 1061 206
rect 1303 244 1337 278
rect 1399 244 1433 278
rect 1535 172 1569 206
rect 1675 216 1709 250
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
rect 1259 527 1317 561
rect 1351 527 1409 561
rect 1443 527 1501 561
rect 1535 527 1593 561
rect 1627 527 1685 561
rect 1719 527 1777 561
rect 1811 527 1840 561
rect 61 469 95 485
rect 61 255 95 435
rect 209 469 243 485
rect 129 363 163 379
rect 129 313 163 329
rect 17 221 95 255
rect 61 106 95 221
rect 61 56 95 72
rect 209 116 243 428
rect 357 469 391 485
rect 289 363 323 379
rect 289 289 323 329
rect 289 204 323 220
rect 289 154 323 170
rect 209 56 243 72
rect 357 106 391 435
rect 357 56 391 72
rect 461 469 495 485
rect 461 204 495 435
rect 547 469 581 527
rect 547 419 581 435
rect 658 469 692 485
rect 658 363 692 435
rect 762 469 796 527
rect 762 419 796 435
rect 959 469 993 485
rect 795 363 829 379
rect 658 329 795 363
rect 658 278 692 329
rect 795 313 829 329
rect 891 363 925 379
rect 891 313 925 329
rect 959 363 993 435
rect 1045 469 1079 485
rect 1045 419 1079 428
rect 1149 469 1183 527
rect 1149 419 1183 435
rect 1235 469 1269 485
rect 1167 363 1201 379
rect 959 329 1167 363
rect 561 221 624 255
rect 461 106 495 170
rect 590 206 624 221
rect 590 156 624 170
rect 461 56 495 72
rect 547 106 581 122
rect 547 17 581 72
rect 658 106 692 244
rect 959 204 993 329
rect 1167 313 1201 329
rect 1235 363 1269 435
rect 1351 469 1385 485
rect 1351 363 1385 435
rect 1553 469 1587 527
rect 1553 419 1587 435
rect 1657 469 1691 527
rect 1657 419 1691 435
rect 1743 469 1777 485
rect 1743 401 1777 435
rect 1743 363 1777 367
rect 1351 329 1709 363
rect 848 170 993 204
rect 1027 206 1061 222
rect 1235 204 1269 329
rect 1303 278 1337 294
rect 1303 228 1337 244
rect 1399 278 1433 294
rect 1399 228 1433 244
rect 658 56 692 72
rect 762 116 796 122
rect 762 56 796 72
rect 848 106 882 170
rect 1027 156 1061 170
rect 1149 170 1269 204
rect 848 56 882 72
rect 1045 106 1079 122
rect 1045 17 1079 72
rect 1149 116 1183 170
rect 1149 56 1183 72
rect 1235 106 1269 122
rect 1235 17 1269 72
rect 1467 106 1501 329
rect 1675 250 1709 329
rect 1535 206 1569 222
rect 1675 200 1709 216
rect 1743 255 1777 329
rect 1743 221 1819 255
rect 1535 156 1569 170
rect 1743 161 1777 221
rect 1467 56 1501 72
rect 1553 116 1587 122
rect 1553 56 1587 72
rect 1657 106 1691 122
rect 1743 93 1777 127
rect 1657 17 1691 72
rect 1727 59 1743 93
rect 1777 59 1793 93
rect 1743 56 1777 59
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
rect 1259 -17 1317 17
rect 1351 -17 1409 17
rect 1443 -17 1501 17
rect 1535 -17 1593 17
rect 1627 -17 1685 17
rect 1719 -17 1777 17
rect 1811 -17 1840 17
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
rect 1317 527 1351 561
rect 1409 527 1443 561
rect 1501 527 1535 561
rect 1593 527 1627 561
rect 1685 527 1719 561
rect 1777 527 1811 561
rect 209 435 243 462
rect 209 428 243 435
rect 129 329 163 363
rect 289 170 323 204
rect 209 106 243 116
rect 209 82 243 106
rect 891 329 925 363
rect 1045 435 1079 462
rect 1045 428 1079 435
rect 461 170 495 204
rect 590 172 624 204
rect 590 170 624 172
rect 658 244 692 278
rect 1235 329 1269 363
rect 1303 244 1337 278
rect 1399 244 1433 278
rect 1027 172 1061 204
rect 1027 170 1061 172
rect 762 106 796 116
rect 762 82 796 106
rect 1149 106 1183 116
rect 1149 82 1183 106
rect 1535 172 1569 204
rect 1743 329 1777 363
rect 1535 170 1569 172
rect 1553 106 1587 116
rect 1553 82 1587 106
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
rect 1317 -17 1351 17
rect 1409 -17 1443 17
rect 1501 -17 1535 17
rect 1593 -17 1627 17
rect 1685 -17 1719 17
rect 1777 -17 1811 17
<< metal1 >>
rect 0 561 1840 592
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
rect 1259 527 1317 561
rect 1351 527 1409 561
rect 1443 527 1501 561
rect 1535 527 1593 561
rect 1627 527 1685 561
rect 1719 527 1777 561
rect 1811 527 1840 561
rect 0 496 1840 527
rect 197 462 1091 468
rect 197 428 209 462
rect 243 428 1045 462
rect 1079 428 1091 462
rect 197 422 1091 428
rect 117 363 204 369
rect 117 329 129 363
rect 163 329 204 363
rect 117 323 204 329
rect 879 363 1281 369
rect 879 329 891 363
rect 925 329 1235 363
rect 1269 329 1281 363
rect 879 323 1281 329
rect 1387 363 1789 369
rect 1387 329 1743 363
rect 1777 329 1789 363
rect 1387 323 1789 329
rect 176 210 204 323
rect 1402 284 1430 323
rect 646 278 1349 284
rect 646 244 658 278
rect 692 244 1303 278
rect 1337 244 1349 278
rect 646 238 1349 244
rect 1387 278 1445 284
rect 1387 244 1399 278
rect 1433 244 1445 278
rect 1387 238 1445 244
rect 161 204 507 210
rect 161 170 289 204
rect 323 170 461 204
rect 495 170 507 204
rect 161 164 507 170
rect 578 204 1581 210
rect 578 170 590 204
rect 624 170 1027 204
rect 1061 170 1535 204
rect 1569 170 1581 204
rect 578 164 1581 170
rect 197 116 808 122
rect 197 82 209 116
rect 243 82 762 116
rect 796 82 808 116
rect 197 76 808 82
rect 1137 116 1599 122
rect 1137 82 1149 116
rect 1183 82 1553 116
rect 1587 82 1599 116
rect 1137 76 1599 82
rect 0 17 1840 48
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
rect 1259 -17 1317 17
rect 1351 -17 1409 17
rect 1443 -17 1501 17
rect 1535 -17 1593 17
rect 1627 -17 1685 17
rect 1719 -17 1777 17
rect 1811 -17 1840 17
rect 0 -48 1840 -17
<< labels >>
flabel locali 61 56 95 485 0 FreeSans 320 0 0 0 SI
port 5 nsew signal input
flabel locali 357 56 391 485 0 FreeSans 320 0 0 0 D
port 6 nsew signal input
flabel locali 289 289 323 379 0 FreeSans 320 0 0 0 SE
port 7 nsew signal input
flabel locali 590 156 624 170 0 FreeSans 320 0 0 0 CLK
port 8 nsew signal input
flabel locali 1743 56 1777 485 0 FreeSans 320 0 0 0 Q
port 9 nsew signal output
flabel metal1 0 -48 1840 48 0 FreeSans 320 0 0 0 VGND
port 1 nsew ground bidirectional
flabel metal1 0 496 1840 592 0 FreeSans 320 0 0 0 VPWR
port 2 nsew power bidirectional
flabel nwell 20 520 60 560 0 FreeSans 320 0 0 0 VPB
port 3 nsew power bidirectional
flabel pwell 20 -20 60 20 0 FreeSans 320 0 0 0 VNB
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1840 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_HVTP 0 250 1840 544
string MASKHINTS_PSDM 0 271 1840 582
string MASKHINTS_NSDM 0 -38 1840 203
string MASKHINTS_STDCELL 0 0 1840 544
<< end >>
