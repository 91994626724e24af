magic
tech sky130A
magscale 1 2
timestamp 1797392740
<< checkpaint >>
rect -1155 -1213 3095 1757
<< nwell >>
rect -38 261 1970 582
<< pwell >>
rect 20 -20 60 20
<< scnmos >>
rect 105 47 135 131
rect 255 47 285 131
rect 477 47 507 131
rect 585 47 615 131
rect 807 47 837 131
rect 957 47 987 131
rect 1083 47 1113 131
rect 1183 47 1213 131
rect 1337 47 1367 131
rect 1487 47 1517 131
rect 1577 47 1607 131
rect 1705 47 1735 177
rect 1805 47 1835 177
<< scpmoshvt >>
rect 105 413 135 497
rect 255 413 285 497
rect 477 413 507 497
rect 585 413 615 497
rect 807 413 837 497
rect 957 413 987 497
rect 1083 413 1113 497
rect 1183 413 1213 497
rect 1337 413 1367 497
rect 1487 413 1517 497
rect 1577 413 1607 497
rect 1705 297 1735 497
rect 1805 297 1835 497
<< ndiff >>
rect 1655 131 1705 177
rect 27 106 105 131
rect 27 72 35 106
rect 69 72 105 106
rect 27 47 105 72
rect 135 106 255 131
rect 135 72 178 106
rect 212 72 255 106
rect 135 47 255 72
rect 285 106 363 131
rect 285 72 321 106
rect 355 72 363 106
rect 285 47 363 72
rect 417 106 477 131
rect 417 72 425 106
rect 459 72 477 106
rect 417 47 477 72
rect 507 106 585 131
rect 507 72 529 106
rect 563 72 585 106
rect 507 47 585 72
rect 615 106 675 131
rect 615 72 633 106
rect 667 72 675 106
rect 615 47 675 72
rect 729 106 807 131
rect 729 72 737 106
rect 771 72 807 106
rect 729 47 807 72
rect 837 106 957 131
rect 837 72 880 106
rect 914 72 957 106
rect 837 47 957 72
rect 987 47 1083 131
rect 1113 106 1183 131
rect 1113 72 1131 106
rect 1165 72 1183 106
rect 1113 47 1183 72
rect 1213 106 1337 131
rect 1213 72 1249 106
rect 1283 72 1337 106
rect 1213 47 1337 72
rect 1367 106 1487 131
rect 1367 72 1410 106
rect 1444 72 1487 106
rect 1367 47 1487 72
rect 1517 47 1577 131
rect 1607 106 1705 131
rect 1607 72 1639 106
rect 1673 72 1705 106
rect 1607 47 1705 72
rect 1735 106 1805 177
rect 1735 72 1753 106
rect 1787 72 1805 106
rect 1735 47 1805 72
rect 1835 106 1899 177
rect 1835 72 1853 106
rect 1887 72 1899 106
rect 1835 47 1899 72
<< pdiff >>
rect 27 472 105 497
rect 27 438 35 472
rect 69 438 105 472
rect 27 413 105 438
rect 135 472 255 497
rect 135 438 178 472
rect 212 438 255 472
rect 135 413 255 438
rect 285 472 363 497
rect 285 438 321 472
rect 355 438 363 472
rect 285 413 363 438
rect 417 472 477 497
rect 417 438 425 472
rect 459 438 477 472
rect 417 413 477 438
rect 507 472 585 497
rect 507 438 529 472
rect 563 438 585 472
rect 507 413 585 438
rect 615 472 675 497
rect 615 438 633 472
rect 667 438 675 472
rect 615 413 675 438
rect 729 472 807 497
rect 729 438 737 472
rect 771 438 807 472
rect 729 413 807 438
rect 837 472 957 497
rect 837 438 880 472
rect 914 438 957 472
rect 837 413 957 438
rect 987 413 1083 497
rect 1113 472 1183 497
rect 1113 438 1131 472
rect 1165 438 1183 472
rect 1113 413 1183 438
rect 1213 472 1337 497
rect 1213 438 1249 472
rect 1283 438 1337 472
rect 1213 413 1337 438
rect 1367 472 1487 497
rect 1367 438 1410 472
rect 1444 438 1487 472
rect 1367 413 1487 438
rect 1517 413 1577 497
rect 1607 472 1705 497
rect 1607 438 1639 472
rect 1673 438 1705 472
rect 1607 413 1705 438
rect 1655 297 1705 413
rect 1735 477 1805 497
rect 1735 443 1753 477
rect 1787 443 1805 477
rect 1735 409 1805 443
rect 1735 375 1753 409
rect 1787 375 1805 409
rect 1735 341 1805 375
rect 1735 307 1753 341
rect 1787 307 1805 341
rect 1735 297 1805 307
rect 1835 477 1899 497
rect 1835 443 1853 477
rect 1887 443 1899 477
rect 1835 409 1899 443
rect 1835 375 1853 409
rect 1887 375 1899 409
rect 1835 341 1899 375
rect 1835 307 1853 341
rect 1887 307 1899 341
rect 1835 297 1899 307
<< ndiffc >>
rect 35 72 69 106
rect 178 72 212 106
rect 321 72 355 106
rect 425 72 459 106
rect 529 72 563 106
rect 633 72 667 106
rect 737 72 771 106
rect 880 72 914 106
rect 1131 72 1165 106
rect 1249 72 1283 106
rect 1410 72 1444 106
rect 1639 72 1673 106
rect 1753 72 1787 106
rect 1853 72 1887 106
<< pdiffc >>
rect 35 438 69 472
rect 178 438 212 472
rect 321 438 355 472
rect 425 438 459 472
rect 529 438 563 472
rect 633 438 667 472
rect 737 438 771 472
rect 880 438 914 472
rect 1131 438 1165 472
rect 1249 438 1283 472
rect 1410 438 1444 472
rect 1639 438 1673 472
rect 1753 443 1787 477
rect 1753 375 1787 409
rect 1753 307 1787 341
rect 1853 443 1887 477
rect 1853 375 1887 409
rect 1853 307 1887 341
<< poly >>
rect 105 497 135 523
rect 255 497 285 523
rect 477 497 507 523
rect 585 497 615 523
rect 807 497 837 523
rect 957 497 987 523
rect 1083 497 1113 523
rect 1183 497 1213 523
rect 1337 497 1367 523
rect 1487 497 1517 523
rect 1577 497 1607 523
rect 1705 497 1735 523
rect 1805 497 1835 523
rect 105 285 135 413
rect 255 376 285 413
rect 237 366 303 376
rect 237 332 253 366
rect 287 332 303 366
rect 237 322 303 332
rect 477 347 507 413
rect 477 337 543 347
rect 477 303 493 337
rect 527 303 543 337
rect 477 293 543 303
rect 105 280 210 285
rect 105 255 285 280
rect 180 250 285 255
rect 87 203 153 213
rect 87 169 103 203
rect 137 169 153 203
rect 87 159 153 169
rect 255 182 285 250
rect 477 182 507 293
rect 585 217 615 413
rect 807 285 837 413
rect 957 376 987 413
rect 939 366 1005 376
rect 939 332 955 366
rect 989 332 1005 366
rect 939 322 1005 332
rect 807 280 912 285
rect 807 255 987 280
rect 882 250 987 255
rect 105 131 135 159
rect 255 152 507 182
rect 549 207 615 217
rect 957 213 987 250
rect 1083 213 1113 413
rect 1183 376 1213 413
rect 1337 376 1367 413
rect 1487 376 1517 413
rect 1165 366 1231 376
rect 1165 332 1181 366
rect 1215 332 1231 366
rect 1165 322 1231 332
rect 1301 366 1367 376
rect 1301 332 1317 366
rect 1351 332 1367 366
rect 1301 322 1367 332
rect 1469 366 1535 376
rect 1469 332 1485 366
rect 1519 332 1535 366
rect 1469 322 1535 332
rect 549 173 565 207
rect 599 173 615 207
rect 549 163 615 173
rect 255 131 285 152
rect 477 131 507 152
rect 585 131 615 163
rect 789 203 855 213
rect 789 169 805 203
rect 839 169 855 203
rect 789 159 855 169
rect 957 203 1023 213
rect 957 169 973 203
rect 1007 169 1023 203
rect 957 159 1023 169
rect 1065 203 1131 213
rect 1065 169 1081 203
rect 1115 169 1131 203
rect 1065 159 1131 169
rect 807 131 837 159
rect 957 131 987 159
rect 1083 131 1113 159
rect 1183 131 1213 322
rect 1337 285 1367 322
rect 1337 280 1442 285
rect 1337 255 1517 280
rect 1412 250 1517 255
rect 1319 203 1385 213
rect 1319 169 1335 203
rect 1369 169 1385 203
rect 1319 159 1385 169
rect 1337 131 1367 159
rect 1487 131 1517 250
rect 1577 213 1607 413
rect 1705 259 1735 297
rect 1669 249 1735 259
rect 1669 215 1685 249
rect 1719 247 1735 249
rect 1805 247 1835 297
rect 1719 217 1835 247
rect 1719 215 1735 217
rect 1559 203 1625 213
rect 1669 205 1735 215
rect 1559 169 1575 203
rect 1609 169 1625 203
rect 1705 177 1735 205
rect 1805 177 1835 217
rect 1559 159 1625 169
rect 1577 131 1607 159
rect 105 21 135 47
rect 255 21 285 47
rect 477 21 507 47
rect 585 21 615 47
rect 807 21 837 47
rect 957 21 987 47
rect 1083 21 1113 47
rect 1183 21 1213 47
rect 1337 21 1367 47
rect 1487 21 1517 47
rect 1577 21 1607 47
rect 1705 21 1735 47
rect 1805 21 1835 47
<< polycont >>
rect 253 332 287 366
rect 493 303 527 337
rect 103 169 137 203
rect 955 332 989 366
rect 1181 332 1215 366
rect 1317 332 1351 366
rect 1485 332 1519 366
rect 565 173 599 207
rect 805 169 839 203
rect 973 169 1007 203
rect 1081 169 1115 203
rect 1335 169 1369 203
rect 1685 215 1719 249
rect 1575 169 1609 203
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
rect 1811 527 1869 561
rect 1903 527 1932 561
rect 35 472 69 488
rect 35 117 69 438
rect 178 472 212 488
rect 103 203 137 220
rect 103 152 137 169
rect 35 56 69 72
rect 178 106 212 428
rect 321 472 355 488
rect 253 366 287 383
rect 253 315 287 332
rect 178 56 212 72
rect 321 255 355 438
rect 425 472 459 488
rect 425 366 459 438
rect 529 472 563 527
rect 529 422 563 438
rect 633 472 667 488
rect 429 332 459 366
rect 633 366 667 438
rect 737 472 771 488
rect 321 221 391 255
rect 321 106 355 221
rect 321 56 355 72
rect 425 106 459 332
rect 493 337 527 354
rect 633 332 663 366
rect 493 286 527 303
rect 561 207 599 323
rect 561 169 565 207
rect 561 156 599 169
rect 425 56 459 72
rect 529 106 563 122
rect 529 17 563 72
rect 633 106 667 332
rect 633 56 667 72
rect 737 106 771 428
rect 880 472 914 488
rect 805 203 839 332
rect 805 152 839 169
rect 880 285 914 438
rect 1131 472 1165 527
rect 1131 422 1165 438
rect 1249 472 1283 488
rect 955 366 989 383
rect 955 315 989 332
rect 1181 366 1215 383
rect 1181 285 1215 332
rect 737 56 771 72
rect 880 106 914 251
rect 973 203 1007 220
rect 973 152 1007 169
rect 1081 203 1115 220
rect 1249 203 1283 438
rect 1410 472 1444 488
rect 1317 366 1351 383
rect 1317 315 1351 332
rect 1410 285 1444 438
rect 1639 472 1673 527
rect 1639 422 1673 438
rect 1753 477 1787 493
rect 1753 409 1787 443
rect 1115 169 1283 203
rect 1081 152 1115 169
rect 880 56 914 72
rect 1131 106 1165 122
rect 1131 17 1165 72
rect 1249 106 1283 169
rect 1335 203 1369 220
rect 1335 152 1369 169
rect 1249 56 1283 72
rect 1410 106 1444 251
rect 1485 366 1519 383
rect 1485 203 1519 332
rect 1853 477 1887 527
rect 1853 409 1887 443
rect 1787 375 1819 391
rect 1753 357 1819 375
rect 1753 341 1787 357
rect 1685 249 1719 251
rect 1575 203 1609 220
rect 1685 198 1719 215
rect 1575 152 1609 169
rect 1410 56 1444 72
rect 1639 106 1673 122
rect 1639 17 1673 72
rect 1753 117 1787 307
rect 1853 341 1887 375
rect 1853 291 1887 307
rect 1753 56 1787 72
rect 1853 106 1887 122
rect 1853 17 1887 72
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
rect 1811 -17 1869 17
rect 1903 -17 1932 17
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
rect 1869 527 1903 561
rect 178 438 212 462
rect 178 428 212 438
rect 103 169 137 203
rect 35 106 69 117
rect 35 83 69 106
rect 253 332 287 366
rect 395 332 429 366
rect 737 438 771 462
rect 737 428 771 438
rect 663 332 697 366
rect 565 173 599 203
rect 565 169 599 173
rect 805 332 839 366
rect 955 332 989 366
rect 880 251 914 285
rect 1181 251 1215 285
rect 973 169 1007 203
rect 1317 332 1351 366
rect 1410 251 1444 285
rect 1335 169 1369 203
rect 1685 251 1719 285
rect 1485 169 1519 203
rect 1575 169 1609 203
rect 1753 106 1787 117
rect 1753 83 1787 106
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
rect 1869 -17 1903 17
<< metal1 >>
rect 0 561 1932 592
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
rect 1811 527 1869 561
rect 1903 527 1932 561
rect 0 496 1932 527
rect 166 462 783 468
rect 166 428 178 462
rect 212 428 737 462
rect 771 428 783 462
rect 166 422 783 428
rect 91 366 441 372
rect 91 332 253 366
rect 287 332 395 366
rect 429 332 441 366
rect 91 326 441 332
rect 651 366 1363 372
rect 651 332 663 366
rect 697 332 805 366
rect 839 332 955 366
rect 989 332 1317 366
rect 1351 332 1363 366
rect 651 326 1363 332
rect 97 209 143 326
rect 868 285 1227 291
rect 868 251 880 285
rect 914 251 1181 285
rect 1215 251 1227 285
rect 868 245 1227 251
rect 1398 285 1731 291
rect 1398 251 1410 285
rect 1444 251 1685 285
rect 1719 251 1731 285
rect 1398 245 1731 251
rect 91 203 149 209
rect 91 169 103 203
rect 137 169 149 203
rect 91 163 149 169
rect 553 203 1531 209
rect 553 169 565 203
rect 599 169 973 203
rect 1007 169 1335 203
rect 1369 169 1485 203
rect 1519 169 1531 203
rect 553 163 1531 169
rect 1563 203 1621 209
rect 1563 169 1575 203
rect 1609 169 1621 203
rect 1563 163 1621 169
rect 1569 123 1615 163
rect 23 117 1799 123
rect 23 83 35 117
rect 69 83 1753 117
rect 1787 83 1799 117
rect 23 77 1799 83
rect 0 17 1932 48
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
rect 1811 -17 1869 17
rect 1903 -17 1932 17
rect 0 -48 1932 -17
<< labels >>
flabel locali 321 221 391 255 0 FreeSans 320 0 0 0 D
port 5 nsew signal input
flabel locali 493 286 527 354 0 FreeSans 320 0 0 0 DE
port 6 nsew signal input
flabel locali 561 289 599 323 0 FreeSans 320 0 0 0 CLK
port 7 nsew signal input
flabel locali 1753 357 1819 391 0 FreeSans 320 0 0 0 Q
port 8 nsew signal output
flabel metal1 0 -48 1932 48 0 FreeSans 320 0 0 0 VGND
port 1 nsew ground bidirectional
flabel metal1 0 496 1932 592 0 FreeSans 320 0 0 0 VPWR
port 2 nsew power bidirectional
flabel nwell 20 520 60 560 0 FreeSans 320 0 0 0 VPB
port 3 nsew power bidirectional
flabel pwell 20 -20 60 20 0 FreeSans 320 0 0 0 VNB
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1932 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_HVTP 0 250 1932 544
string MASKHINTS_PSDM 0 271 1932 582
string MASKHINTS_NSDM 0 -38 1932 203
string MASKHINTS_STDCELL 0 0 1932 544
<< end >>
