magic
tech sky130A
magscale 1 2
timestamp 1797394163
<< checkpaint >>
rect -1141 -1213 3008 1757
<< nwell >>
rect -38 261 1878 582
<< pwell >>
rect 20 -20 60 20
<< scnmos >>
rect 119 47 149 131
rect 255 47 285 131
rect 477 47 507 131
rect 585 47 615 131
rect 801 47 831 131
rect 937 47 967 131
rect 1039 47 1069 131
rect 1131 47 1161 131
rect 1279 47 1309 131
rect 1415 47 1445 131
rect 1505 47 1535 131
rect 1625 47 1655 177
rect 1718 47 1748 177
<< scpmoshvt >>
rect 119 413 149 497
rect 255 413 285 497
rect 477 413 507 497
rect 585 413 615 497
rect 801 413 831 497
rect 937 413 967 497
rect 1039 413 1069 497
rect 1131 413 1161 497
rect 1279 413 1309 497
rect 1415 413 1445 497
rect 1505 413 1535 497
rect 1625 297 1655 497
rect 1718 297 1748 497
<< ndiff >>
rect 1575 131 1625 177
rect 41 106 119 131
rect 41 72 49 106
rect 83 72 119 106
rect 41 47 119 72
rect 149 106 255 131
rect 149 72 185 106
rect 219 72 255 106
rect 149 47 255 72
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
rect 729 106 801 131
rect 729 72 737 106
rect 771 72 801 106
rect 729 47 801 72
rect 831 106 937 131
rect 831 72 867 106
rect 901 72 937 106
rect 831 47 937 72
rect 967 47 1039 131
rect 1069 106 1131 131
rect 1069 72 1083 106
rect 1117 72 1131 106
rect 1069 47 1131 72
rect 1161 106 1279 131
rect 1161 72 1197 106
rect 1231 72 1279 106
rect 1161 47 1279 72
rect 1309 106 1415 131
rect 1309 72 1345 106
rect 1379 72 1415 106
rect 1309 47 1415 72
rect 1445 47 1505 131
rect 1535 106 1625 131
rect 1535 72 1563 106
rect 1597 72 1625 106
rect 1535 47 1625 72
rect 1655 106 1718 177
rect 1655 72 1673 106
rect 1707 72 1718 106
rect 1655 47 1718 72
rect 1748 106 1801 177
rect 1748 72 1759 106
rect 1793 72 1801 106
rect 1748 47 1801 72
<< pdiff >>
rect 41 472 119 497
rect 41 438 49 472
rect 83 438 119 472
rect 41 413 119 438
rect 149 472 255 497
rect 149 438 185 472
rect 219 438 255 472
rect 149 413 255 438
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
rect 729 472 801 497
rect 729 438 737 472
rect 771 438 801 472
rect 729 413 801 438
rect 831 472 937 497
rect 831 438 867 472
rect 901 438 937 472
rect 831 413 937 438
rect 967 413 1039 497
rect 1069 472 1131 497
rect 1069 438 1083 472
rect 1117 438 1131 472
rect 1069 413 1131 438
rect 1161 472 1279 497
rect 1161 438 1197 472
rect 1231 438 1279 472
rect 1161 413 1279 438
rect 1309 472 1415 497
rect 1309 438 1345 472
rect 1379 438 1415 472
rect 1309 413 1415 438
rect 1445 413 1505 497
rect 1535 472 1625 497
rect 1535 438 1563 472
rect 1597 438 1625 472
rect 1535 413 1625 438
rect 1575 297 1625 413
rect 1655 416 1718 497
rect 1655 382 1673 416
rect 1707 382 1718 416
rect 1655 348 1718 382
rect 1655 314 1673 348
rect 1707 314 1718 348
rect 1655 297 1718 314
rect 1748 416 1801 497
rect 1748 382 1759 416
rect 1793 382 1801 416
rect 1748 348 1801 382
rect 1748 314 1759 348
rect 1793 314 1801 348
rect 1748 297 1801 314
<< ndiffc >>
rect 49 72 83 106
rect 185 72 219 106
rect 321 72 355 106
rect 425 72 459 106
rect 529 72 563 106
rect 633 72 667 106
rect 737 72 771 106
rect 867 72 901 106
rect 1083 72 1117 106
rect 1197 72 1231 106
rect 1345 72 1379 106
rect 1563 72 1597 106
rect 1673 72 1707 106
rect 1759 72 1793 106
<< pdiffc >>
rect 49 438 83 472
rect 185 438 219 472
rect 321 438 355 472
rect 425 438 459 472
rect 529 438 563 472
rect 633 438 667 472
rect 737 438 771 472
rect 867 438 901 472
rect 1083 438 1117 472
rect 1197 438 1231 472
rect 1345 438 1379 472
rect 1563 438 1597 472
rect 1673 382 1707 416
rect 1673 314 1707 348
rect 1759 382 1793 416
rect 1759 314 1793 348
<< poly >>
rect 119 497 149 523
rect 255 497 285 523
rect 477 497 507 523
rect 585 497 615 523
rect 801 497 831 523
rect 937 497 967 523
rect 1039 497 1069 523
rect 1131 497 1161 523
rect 1279 497 1309 523
rect 1415 497 1445 523
rect 1505 497 1535 523
rect 1625 497 1655 523
rect 1718 497 1748 523
rect 119 285 149 413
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
rect 119 280 217 285
rect 119 255 285 280
rect 187 250 285 255
rect 101 203 167 213
rect 101 169 117 203
rect 151 169 167 203
rect 101 159 167 169
rect 255 182 285 250
rect 477 182 507 293
rect 585 217 615 413
rect 801 285 831 413
rect 937 376 967 413
rect 1039 382 1069 413
rect 919 366 985 376
rect 919 332 935 366
rect 969 332 985 366
rect 919 322 985 332
rect 1027 366 1081 382
rect 1027 332 1037 366
rect 1071 332 1081 366
rect 1027 316 1081 332
rect 801 280 899 285
rect 801 255 967 280
rect 869 250 967 255
rect 119 131 149 159
rect 255 152 507 182
rect 549 207 615 217
rect 937 219 967 250
rect 549 173 565 207
rect 599 173 615 207
rect 549 163 615 173
rect 255 131 285 152
rect 477 131 507 152
rect 585 131 615 163
rect 783 203 849 213
rect 783 169 799 203
rect 833 169 849 203
rect 783 159 849 169
rect 937 203 991 219
rect 937 169 947 203
rect 981 169 991 203
rect 801 131 831 159
rect 937 153 991 169
rect 937 131 967 153
rect 1039 131 1069 316
rect 1131 287 1161 413
rect 1279 382 1309 413
rect 1255 366 1309 382
rect 1415 376 1445 413
rect 1255 332 1265 366
rect 1299 332 1309 366
rect 1255 316 1309 332
rect 1397 366 1463 376
rect 1397 332 1413 366
rect 1447 332 1463 366
rect 1397 322 1463 332
rect 1113 277 1179 287
rect 1113 243 1129 277
rect 1163 243 1179 277
rect 1279 285 1309 316
rect 1279 280 1377 285
rect 1279 255 1445 280
rect 1347 250 1445 255
rect 1113 233 1179 243
rect 1131 131 1161 233
rect 1261 203 1327 213
rect 1261 169 1277 203
rect 1311 169 1327 203
rect 1261 159 1327 169
rect 1279 131 1309 159
rect 1415 131 1445 250
rect 1505 219 1535 413
rect 1625 259 1655 297
rect 1589 249 1655 259
rect 1493 203 1547 219
rect 1589 215 1605 249
rect 1639 247 1655 249
rect 1718 247 1748 297
rect 1639 217 1748 247
rect 1639 215 1655 217
rect 1589 205 1655 215
rect 1493 169 1503 203
rect 1537 169 1547 203
rect 1625 177 1655 205
rect 1718 177 1748 217
rect 1493 153 1547 169
rect 1505 131 1535 153
rect 119 21 149 47
rect 255 21 285 47
rect 477 21 507 47
rect 585 21 615 47
rect 801 21 831 47
rect 937 21 967 47
rect 1039 21 1069 47
rect 1131 21 1161 47
rect 1279 21 1309 47
rect 1415 21 1445 47
rect 1505 21 1535 47
rect 1625 21 1655 47
rect 1718 21 1748 47
<< polycont >>
rect 253 332 287 366
rect 493 303 527 337
rect 117 169 151 203
rect 935 332 969 366
rect 1037 332 1071 366
rect 565 173 599 207
rect 799 169 833 203
rect 947 169 981 203
rect 1265 332 1299 366
rect 1413 332 1447 366
rect 1129 243 1163 277
rect 1277 169 1311 203
rect 1605 215 1639 249
rect 1503 169 1537 203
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
rect 49 472 83 488
rect 49 117 83 438
rect 185 472 219 488
rect 117 203 151 220
rect 117 152 151 169
rect 49 56 83 72
rect 185 106 219 428
rect 321 472 355 488
rect 253 366 287 383
rect 253 315 287 332
rect 185 56 219 72
rect 321 255 355 438
rect 425 472 459 488
rect 425 366 459 438
rect 529 472 563 527
rect 529 422 563 438
rect 633 472 667 488
rect 429 332 459 366
rect 633 366 667 438
rect 731 472 771 488
rect 731 428 737 472
rect 731 422 771 428
rect 867 472 901 488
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
rect 731 122 765 422
rect 799 203 833 332
rect 799 152 833 169
rect 867 277 901 438
rect 1083 472 1117 527
rect 1083 422 1117 438
rect 1197 472 1231 488
rect 935 366 969 383
rect 935 315 969 332
rect 1037 366 1071 382
rect 1197 366 1231 438
rect 1345 472 1379 488
rect 1071 332 1231 366
rect 1037 316 1071 332
rect 731 106 771 122
rect 731 72 737 106
rect 731 56 771 72
rect 867 106 901 243
rect 1129 277 1163 294
rect 1129 226 1163 243
rect 947 203 981 219
rect 947 153 981 169
rect 867 56 901 72
rect 1083 106 1117 122
rect 1083 17 1117 72
rect 1197 106 1231 332
rect 1265 366 1299 382
rect 1265 316 1299 332
rect 1345 277 1379 438
rect 1563 472 1597 527
rect 1563 422 1597 438
rect 1673 416 1707 493
rect 1277 203 1311 220
rect 1277 152 1311 169
rect 1197 56 1231 72
rect 1345 106 1379 243
rect 1413 366 1447 383
rect 1649 382 1673 391
rect 1649 357 1707 382
rect 1413 203 1447 332
rect 1673 348 1707 357
rect 1503 203 1537 219
rect 1605 198 1639 215
rect 1503 153 1537 169
rect 1345 56 1379 72
rect 1563 106 1597 122
rect 1563 17 1597 72
rect 1673 117 1707 314
rect 1759 416 1793 527
rect 1759 348 1793 382
rect 1759 298 1793 314
rect 1673 56 1707 72
rect 1759 106 1793 122
rect 1759 17 1793 72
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
rect 185 438 219 462
rect 185 428 219 438
rect 117 169 151 203
rect 49 106 83 117
rect 49 83 83 106
rect 253 332 287 366
rect 395 332 429 366
rect 737 438 771 462
rect 737 428 771 438
rect 663 332 697 366
rect 565 173 599 203
rect 565 169 599 173
rect 799 332 833 366
rect 935 332 969 366
rect 867 243 901 277
rect 1129 243 1163 277
rect 947 169 981 203
rect 1265 332 1299 366
rect 1345 243 1379 277
rect 1277 169 1311 203
rect 1605 249 1639 277
rect 1605 243 1639 249
rect 1413 169 1447 203
rect 1503 169 1537 203
rect 1673 106 1707 117
rect 1673 83 1707 106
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
rect 173 462 783 468
rect 173 428 185 462
rect 219 428 737 462
rect 771 428 783 462
rect 173 422 783 428
rect 105 366 441 372
rect 105 332 253 366
rect 287 332 395 366
rect 429 332 441 366
rect 105 326 441 332
rect 651 366 1311 372
rect 651 332 663 366
rect 697 332 799 366
rect 833 332 935 366
rect 969 332 1265 366
rect 1299 332 1311 366
rect 651 326 1311 332
rect 111 209 157 326
rect 855 277 1175 283
rect 855 243 867 277
rect 901 243 1129 277
rect 1163 243 1175 277
rect 855 237 1175 243
rect 1333 277 1651 283
rect 1333 243 1345 277
rect 1379 243 1605 277
rect 1639 243 1651 277
rect 1333 237 1651 243
rect 105 203 163 209
rect 105 169 117 203
rect 151 169 163 203
rect 105 163 163 169
rect 553 203 1459 209
rect 553 169 565 203
rect 599 169 947 203
rect 981 169 1277 203
rect 1311 169 1413 203
rect 1447 169 1459 203
rect 553 163 1459 169
rect 1491 203 1549 209
rect 1491 169 1503 203
rect 1537 169 1549 203
rect 1491 163 1549 169
rect 1497 123 1543 163
rect 37 117 1719 123
rect 37 83 49 117
rect 83 83 1673 117
rect 1707 83 1719 117
rect 37 77 1719 83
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
flabel locali 321 221 391 255 0 FreeSans 320 0 0 0 D
port 5 nsew signal input
flabel locali 493 286 527 354 0 FreeSans 320 0 0 0 DE
port 6 nsew signal input
flabel locali 561 289 599 323 0 FreeSans 320 0 0 0 CLK
port 7 nsew signal input
flabel locali 1649 357 1707 391 0 FreeSans 320 0 0 0 Q
port 8 nsew signal output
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
