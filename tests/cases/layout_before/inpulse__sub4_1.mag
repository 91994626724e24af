magic
tech sky130A
magscale 1 2
timestamp 1797392168
<< nwell >>
rect -38 261 3442 582
<< pwell >>
rect 20 -20 60 20
rect 664 -20 704 20
rect 1308 -20 1348 20
rect 2136 -20 2176 20
rect 2780 -20 2820 20
<< scnmos >>
rect 112 50 142 180
rect 223 50 253 180
rect 309 50 339 180
rect 420 50 450 180
rect 506 50 536 180
rect 756 50 786 180
rect 867 50 897 180
rect 953 50 983 180
rect 1064 50 1094 180
rect 1150 50 1180 180
rect 1400 50 1430 180
rect 1511 50 1541 180
rect 1597 50 1627 180
rect 1708 50 1738 180
rect 1794 50 1824 180
rect 2228 50 2258 180
rect 2339 50 2369 180
rect 2425 50 2455 180
rect 2536 50 2566 180
rect 2622 50 2652 180
rect 2872 50 2902 180
rect 2983 50 3013 180
rect 3069 50 3099 180
rect 3180 50 3210 180
rect 3266 50 3296 180
<< scpmoshvt >>
rect 223 410 253 494
rect 309 410 339 494
rect 867 410 897 494
rect 953 410 983 494
rect 1511 410 1541 494
rect 1597 410 1627 494
rect 2339 410 2369 494
rect 2425 410 2455 494
rect 2983 410 3013 494
rect 3069 410 3099 494
<< ndiff >>
rect 55 160 112 180
rect 55 126 67 160
rect 101 126 112 160
rect 55 92 112 126
rect 55 58 67 92
rect 101 58 112 92
rect 55 50 112 58
rect 142 172 223 180
rect 142 138 153 172
rect 187 138 223 172
rect 142 101 223 138
rect 142 67 153 101
rect 187 67 223 101
rect 142 50 223 67
rect 253 160 309 180
rect 253 126 264 160
rect 298 126 309 160
rect 253 92 309 126
rect 253 58 264 92
rect 298 58 309 92
rect 253 50 309 58
rect 339 172 420 180
rect 339 138 375 172
rect 409 138 420 172
rect 339 101 420 138
rect 339 67 375 101
rect 409 67 420 101
rect 339 50 420 67
rect 450 160 506 180
rect 450 126 461 160
rect 495 126 506 160
rect 450 92 506 126
rect 450 58 461 92
rect 495 58 506 92
rect 450 50 506 58
rect 536 160 593 180
rect 536 126 547 160
rect 581 126 593 160
rect 536 92 593 126
rect 536 58 547 92
rect 581 58 593 92
rect 536 50 593 58
rect 699 160 756 180
rect 699 126 711 160
rect 745 126 756 160
rect 699 92 756 126
rect 699 58 711 92
rect 745 58 756 92
rect 699 50 756 58
rect 786 172 867 180
rect 786 138 797 172
rect 831 138 867 172
rect 786 101 867 138
rect 786 67 797 101
rect 831 67 867 101
rect 786 50 867 67
rect 897 160 953 180
rect 897 126 908 160
rect 942 126 953 160
rect 897 92 953 126
rect 897 58 908 92
rect 942 58 953 92
rect 897 50 953 58
rect 983 172 1064 180
rect 983 138 1019 172
rect 1053 138 1064 172
rect 983 101 1064 138
rect 983 67 1019 101
rect 1053 67 1064 101
rect 983 50 1064 67
rect 1094 160 1150 180
rect 1094 126 1105 160
rect 1139 126 1150 160
rect 1094 92 1150 126
rect 1094 58 1105 92
rect 1139 58 1150 92
rect 1094 50 1150 58
rect 1180 160 1237 180
rect 1180 126 1191 160
rect 1225 126 1237 160
rect 1180 92 1237 126
rect 1180 58 1191 92
rect 1225 58 1237 92
rect 1180 50 1237 58
rect 1343 160 1400 180
rect 1343 126 1355 160
rect 1389 126 1400 160
rect 1343 92 1400 126
rect 1343 58 1355 92
rect 1389 58 1400 92
rect 1343 50 1400 58
rect 1430 172 1511 180
rect 1430 138 1441 172
rect 1475 138 1511 172
rect 1430 101 1511 138
rect 1430 67 1441 101
rect 1475 67 1511 101
rect 1430 50 1511 67
rect 1541 160 1597 180
rect 1541 126 1552 160
rect 1586 126 1597 160
rect 1541 92 1597 126
rect 1541 58 1552 92
rect 1586 58 1597 92
rect 1541 50 1597 58
rect 1627 172 1708 180
rect 1627 138 1663 172
rect 1697 138 1708 172
rect 1627 101 1708 138
rect 1627 67 1663 101
rect 1697 67 1708 101
rect 1627 50 1708 67
rect 1738 160 1794 180
rect 1738 126 1749 160
rect 1783 126 1794 160
rect 1738 92 1794 126
rect 1738 58 1749 92
rect 1783 58 1794 92
rect 1738 50 1794 58
rect 1824 160 1881 180
rect 1824 126 1835 160
rect 1869 126 1881 160
rect 1824 92 1881 126
rect 1824 58 1835 92
rect 1869 58 1881 92
rect 2171 160 2228 180
rect 2171 126 2183 160
rect 2217 126 2228 160
rect 2171 92 2228 126
rect 1824 50 1881 58
rect 2171 58 2183 92
rect 2217 58 2228 92
rect 2171 50 2228 58
rect 2258 172 2339 180
rect 2258 138 2269 172
rect 2303 138 2339 172
rect 2258 101 2339 138
rect 2258 67 2269 101
rect 2303 67 2339 101
rect 2258 50 2339 67
rect 2369 160 2425 180
rect 2369 126 2380 160
rect 2414 126 2425 160
rect 2369 92 2425 126
rect 2369 58 2380 92
rect 2414 58 2425 92
rect 2369 50 2425 58
rect 2455 172 2536 180
rect 2455 138 2491 172
rect 2525 138 2536 172
rect 2455 101 2536 138
rect 2455 67 2491 101
rect 2525 67 2536 101
rect 2455 50 2536 67
rect 2566 160 2622 180
rect 2566 126 2577 160
rect 2611 126 2622 160
rect 2566 92 2622 126
rect 2566 58 2577 92
rect 2611 58 2622 92
rect 2566 50 2622 58
rect 2652 160 2709 180
rect 2652 126 2663 160
rect 2697 126 2709 160
rect 2652 92 2709 126
rect 2652 58 2663 92
rect 2697 58 2709 92
rect 2652 50 2709 58
rect 2815 160 2872 180
rect 2815 126 2827 160
rect 2861 126 2872 160
rect 2815 92 2872 126
rect 2815 58 2827 92
rect 2861 58 2872 92
rect 2815 50 2872 58
rect 2902 172 2983 180
rect 2902 138 2913 172
rect 2947 138 2983 172
rect 2902 101 2983 138
rect 2902 67 2913 101
rect 2947 67 2983 101
rect 2902 50 2983 67
rect 3013 160 3069 180
rect 3013 126 3024 160
rect 3058 126 3069 160
rect 3013 92 3069 126
rect 3013 58 3024 92
rect 3058 58 3069 92
rect 3013 50 3069 58
rect 3099 172 3180 180
rect 3099 138 3135 172
rect 3169 138 3180 172
rect 3099 101 3180 138
rect 3099 67 3135 101
rect 3169 67 3180 101
rect 3099 50 3180 67
rect 3210 160 3266 180
rect 3210 126 3221 160
rect 3255 126 3266 160
rect 3210 92 3266 126
rect 3210 58 3221 92
rect 3255 58 3266 92
rect 3210 50 3266 58
rect 3296 160 3353 180
rect 3296 126 3307 160
rect 3341 126 3353 160
rect 3296 92 3353 126
rect 3296 58 3307 92
rect 3341 58 3353 92
rect 3296 50 3353 58
<< pdiff >>
rect 145 469 223 494
rect 145 435 153 469
rect 187 435 223 469
rect 145 410 223 435
rect 253 469 309 494
rect 253 435 264 469
rect 298 435 309 469
rect 253 410 309 435
rect 339 469 417 494
rect 339 435 375 469
rect 409 435 417 469
rect 339 410 417 435
rect 789 469 867 494
rect 789 435 797 469
rect 831 435 867 469
rect 789 410 867 435
rect 897 469 953 494
rect 897 435 908 469
rect 942 435 953 469
rect 897 410 953 435
rect 983 469 1061 494
rect 983 435 1019 469
rect 1053 435 1061 469
rect 983 410 1061 435
rect 1433 469 1511 494
rect 1433 435 1441 469
rect 1475 435 1511 469
rect 1433 410 1511 435
rect 1541 469 1597 494
rect 1541 435 1552 469
rect 1586 435 1597 469
rect 1541 410 1597 435
rect 1627 469 1705 494
rect 1627 435 1663 469
rect 1697 435 1705 469
rect 1627 410 1705 435
rect 2261 469 2339 494
rect 2261 435 2269 469
rect 2303 435 2339 469
rect 2261 410 2339 435
rect 2369 469 2425 494
rect 2369 435 2380 469
rect 2414 435 2425 469
rect 2369 410 2425 435
rect 2455 469 2533 494
rect 2455 435 2491 469
rect 2525 435 2533 469
rect 2455 410 2533 435
rect 2905 469 2983 494
rect 2905 435 2913 469
rect 2947 435 2983 469
rect 2905 410 2983 435
rect 3013 469 3069 494
rect 3013 435 3024 469
rect 3058 435 3069 469
rect 3013 410 3069 435
rect 3099 469 3177 494
rect 3099 435 3135 469
rect 3169 435 3177 469
rect 3099 410 3177 435
<< ndiffc >>
rect 67 126 101 160
rect 67 58 101 92
rect 153 138 187 172
rect 153 67 187 101
rect 264 126 298 160
rect 264 58 298 92
rect 375 138 409 172
rect 375 67 409 101
rect 461 126 495 160
rect 461 58 495 92
rect 547 126 581 160
rect 547 58 581 92
rect 711 126 745 160
rect 711 58 745 92
rect 797 138 831 172
rect 797 67 831 101
rect 908 126 942 160
rect 908 58 942 92
rect 1019 138 1053 172
rect 1019 67 1053 101
rect 1105 126 1139 160
rect 1105 58 1139 92
rect 1191 126 1225 160
rect 1191 58 1225 92
rect 1355 126 1389 160
rect 1355 58 1389 92
rect 1441 138 1475 172
rect 1441 67 1475 101
rect 1552 126 1586 160
rect 1552 58 1586 92
rect 1663 138 1697 172
rect 1663 67 1697 101
rect 1749 126 1783 160
rect 1749 58 1783 92
rect 1835 126 1869 160
rect 1835 58 1869 92
rect 2183 126 2217 160
rect 2183 58 2217 92
rect 2269 138 2303 172
rect 2269 67 2303 101
rect 2380 126 2414 160
rect 2380 58 2414 92
rect 2491 138 2525 172
rect 2491 67 2525 101
rect 2577 126 2611 160
rect 2577 58 2611 92
rect 2663 126 2697 160
rect 2663 58 2697 92
rect 2827 126 2861 160
rect 2827 58 2861 92
rect 2913 138 2947 172
rect 2913 67 2947 101
rect 3024 126 3058 160
rect 3024 58 3058 92
rect 3135 138 3169 172
rect 3135 67 3169 101
rect 3221 126 3255 160
rect 3221 58 3255 92
rect 3307 126 3341 160
rect 3307 58 3341 92
<< pdiffc >>
rect 153 435 187 469
rect 264 435 298 469
rect 375 435 409 469
rect 797 435 831 469
rect 908 435 942 469
rect 1019 435 1053 469
rect 1441 435 1475 469
rect 1552 435 1586 469
rect 1663 435 1697 469
rect 2269 435 2303 469
rect 2380 435 2414 469
rect 2491 435 2525 469
rect 2913 435 2947 469
rect 3024 435 3058 469
rect 3135 435 3169 469
<< psubdiff >>
rect 2007 135 2041 170
rect 2007 66 2041 101
<< nsubdiff >>
rect 2007 386 2041 410
rect 2007 320 2041 352
<< psubdiffcont >>
rect 2007 101 2041 135
<< nsubdiffcont >>
rect 2007 352 2041 386
<< poly >>
rect 223 494 253 520
rect 309 494 339 520
rect 867 494 897 520
rect 953 494 983 520
rect 1511 494 1541 520
rect 1597 494 1627 520
rect 2339 494 2369 520
rect 2425 494 2455 520
rect 2983 494 3013 520
rect 3069 494 3099 520
rect 223 268 253 410
rect 309 376 339 410
rect 297 360 351 376
rect 297 326 307 360
rect 341 326 351 360
rect 297 310 351 326
rect 420 360 487 376
rect 420 326 443 360
rect 477 326 487 360
rect 420 310 487 326
rect 75 252 142 268
rect 75 218 85 252
rect 119 218 142 252
rect 75 202 142 218
rect 211 252 265 268
rect 211 218 221 252
rect 255 218 265 252
rect 211 202 265 218
rect 112 180 142 202
rect 223 180 253 202
rect 309 180 339 310
rect 420 180 450 310
rect 867 268 897 410
rect 953 376 983 410
rect 941 360 995 376
rect 941 326 951 360
rect 985 326 995 360
rect 941 310 995 326
rect 1064 360 1131 376
rect 1064 326 1087 360
rect 1121 326 1131 360
rect 1064 310 1131 326
rect 494 255 560 265
rect 494 221 510 255
rect 544 221 560 255
rect 494 211 560 221
rect 719 252 786 268
rect 719 218 729 252
rect 763 218 786 252
rect 506 180 536 211
rect 719 202 786 218
rect 855 252 909 268
rect 855 218 865 252
rect 899 218 909 252
rect 855 202 909 218
rect 756 180 786 202
rect 867 180 897 202
rect 953 180 983 310
rect 1064 180 1094 310
rect 1511 268 1541 410
rect 1597 376 1627 410
rect 1585 360 1639 376
rect 1585 326 1595 360
rect 1629 326 1639 360
rect 1585 310 1639 326
rect 1708 360 1775 376
rect 1708 326 1731 360
rect 1765 326 1775 360
rect 1708 310 1775 326
rect 1138 255 1204 265
rect 1138 221 1154 255
rect 1188 221 1204 255
rect 1138 211 1204 221
rect 1363 252 1430 268
rect 1363 218 1373 252
rect 1407 218 1430 252
rect 1150 180 1180 211
rect 1363 202 1430 218
rect 1499 252 1553 268
rect 1499 218 1509 252
rect 1543 218 1553 252
rect 1499 202 1553 218
rect 1400 180 1430 202
rect 1511 180 1541 202
rect 1597 180 1627 310
rect 1708 180 1738 310
rect 2339 268 2369 410
rect 2425 376 2455 410
rect 2413 360 2467 376
rect 2413 326 2423 360
rect 2457 326 2467 360
rect 2413 310 2467 326
rect 2536 360 2603 376
rect 2536 326 2559 360
rect 2593 326 2603 360
rect 2536 310 2603 326
rect 1782 255 1848 265
rect 1782 221 1798 255
rect 1832 221 1848 255
rect 1782 211 1848 221
rect 2191 252 2258 268
rect 2191 218 2201 252
rect 2235 218 2258 252
rect 1794 180 1824 211
rect 2191 202 2258 218
rect 2327 252 2381 268
rect 2327 218 2337 252
rect 2371 218 2381 252
rect 2327 202 2381 218
rect 2228 180 2258 202
rect 2339 180 2369 202
rect 2425 180 2455 310
rect 2536 180 2566 310
rect 2983 268 3013 410
rect 3069 376 3099 410
rect 3057 360 3111 376
rect 3057 326 3067 360
rect 3101 326 3111 360
rect 3057 310 3111 326
rect 3180 360 3247 376
rect 3180 326 3203 360
rect 3237 326 3247 360
rect 3180 310 3247 326
rect 2610 255 2676 265
rect 2610 221 2626 255
rect 2660 221 2676 255
rect 2610 211 2676 221
rect 2835 252 2902 268
rect 2835 218 2845 252
rect 2879 218 2902 252
rect 2622 180 2652 211
rect 2835 202 2902 218
rect 2971 252 3025 268
rect 2971 218 2981 252
rect 3015 218 3025 252
rect 2971 202 3025 218
rect 2872 180 2902 202
rect 2983 180 3013 202
rect 3069 180 3099 310
rect 3180 180 3210 310
rect 3254 255 3320 265
rect 3254 221 3270 255
rect 3304 221 3320 255
rect 3254 211 3320 221
rect 3266 180 3296 211
rect 112 24 142 50
rect 223 24 253 50
rect 309 24 339 50
rect 420 24 450 50
rect 506 24 536 50
rect 756 24 786 50
rect 867 24 897 50
rect 953 24 983 50
rect 1064 24 1094 50
rect 1150 24 1180 50
rect 1400 24 1430 50
rect 1511 24 1541 50
rect 1597 24 1627 50
rect 1708 24 1738 50
rect 1794 24 1824 50
rect 2228 24 2258 50
rect 2339 24 2369 50
rect 2425 24 2455 50
rect 2536 24 2566 50
rect 2622 24 2652 50
rect 2872 24 2902 50
rect 2983 24 3013 50
rect 3069 24 3099 50
rect 3180 24 3210 50
rect 3266 24 3296 50
<< polycont >>
rect 307 326 341 360
rect 443 326 477 360
rect 85 218 119 252
rect 221 218 255 252
rect 951 326 985 360
rect 1087 326 1121 360
rect 510 221 544 255
rect 729 218 763 252
rect 865 218 899 252
rect 1595 326 1629 360
rect 1731 326 1765 360
rect 1154 221 1188 255
rect 1373 218 1407 252
rect 1509 218 1543 252
rect 2423 326 2457 360
rect 2559 326 2593 360
rect 1798 221 1832 255
rect 2201 218 2235 252
rect 2337 218 2371 252
rect 3067 326 3101 360
rect 3203 326 3237 360
rect 2626 221 2660 255
rect 2845 218 2879 252
rect 2981 218 3015 252
rect 3270 221 3304 255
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
rect 1903 527 1961 561
rect 1995 527 2053 561
rect 2087 527 2145 561
rect 2179 527 2237 561
rect 2271 527 2329 561
rect 2363 527 2421 561
rect 2455 527 2513 561
rect 2547 527 2605 561
rect 2639 527 2697 561
rect 2731 527 2789 561
rect 2823 527 2881 561
rect 2915 527 2973 561
rect 3007 527 3065 561
rect 3099 527 3157 561
rect 3191 527 3249 561
rect 3283 527 3341 561
rect 3375 527 3404 561
rect 153 469 187 485
rect 85 252 119 460
rect 85 202 119 218
rect 153 360 187 435
rect 264 469 298 527
rect 264 419 298 435
rect 375 469 763 493
rect 409 451 763 469
rect 307 360 341 376
rect 153 326 307 360
rect 153 287 187 326
rect 307 310 341 326
rect 153 172 187 253
rect 221 256 255 268
rect 375 256 409 435
rect 443 360 527 391
rect 477 357 527 360
rect 443 310 477 326
rect 221 252 409 256
rect 255 218 409 252
rect 493 221 510 255
rect 544 221 560 255
rect 729 252 763 451
rect 221 202 255 218
rect 51 160 117 168
rect 51 126 67 160
rect 101 126 117 160
rect 51 116 117 126
rect 51 58 67 116
rect 101 58 117 116
rect 51 51 117 58
rect 375 172 409 218
rect 729 202 763 218
rect 797 469 831 485
rect 797 373 831 435
rect 908 469 942 527
rect 908 419 942 435
rect 1019 469 1407 493
rect 1053 451 1407 469
rect 951 360 985 376
rect 831 339 951 360
rect 797 326 951 339
rect 153 101 187 138
rect 153 51 187 67
rect 248 126 264 160
rect 298 126 314 160
rect 248 92 314 126
rect 248 58 264 92
rect 298 58 314 92
rect 248 51 314 58
rect 375 101 409 138
rect 375 51 409 67
rect 445 160 511 168
rect 445 126 461 160
rect 495 126 511 160
rect 445 116 511 126
rect 445 58 461 116
rect 495 58 511 116
rect 445 51 511 58
rect 547 160 581 176
rect 797 172 831 326
rect 951 310 985 326
rect 865 256 899 268
rect 1019 256 1053 435
rect 1087 360 1304 391
rect 1121 357 1304 360
rect 1087 310 1121 326
rect 865 252 1053 256
rect 1246 287 1304 357
rect 899 218 1053 252
rect 1105 221 1154 255
rect 1188 221 1204 255
rect 1246 253 1258 287
rect 1292 253 1304 287
rect 1246 236 1304 253
rect 1373 252 1407 451
rect 865 202 899 218
rect 547 92 581 126
rect 264 17 298 51
rect 547 17 581 58
rect 695 160 761 168
rect 695 126 711 160
rect 745 126 761 160
rect 695 116 761 126
rect 695 58 711 116
rect 745 58 761 116
rect 695 51 761 58
rect 1019 172 1053 218
rect 1373 202 1407 218
rect 1441 469 1475 485
rect 1441 360 1475 435
rect 1552 469 1586 527
rect 1552 419 1586 435
rect 1663 469 2235 493
rect 1697 451 2235 469
rect 1595 360 1629 376
rect 1441 326 1595 360
rect 1441 287 1475 326
rect 1595 310 1629 326
rect 797 101 831 138
rect 797 51 831 67
rect 892 126 908 160
rect 942 126 958 160
rect 892 92 958 126
rect 892 58 908 92
rect 942 58 958 92
rect 892 51 958 58
rect 1019 101 1053 138
rect 1019 51 1053 67
rect 1089 160 1155 168
rect 1089 126 1105 160
rect 1139 126 1155 160
rect 1089 116 1155 126
rect 1089 58 1105 116
rect 1139 58 1155 116
rect 1089 51 1155 58
rect 1191 160 1225 176
rect 1441 172 1475 253
rect 1509 256 1543 268
rect 1663 256 1697 435
rect 1731 373 1815 391
rect 1765 357 1815 373
rect 2007 386 2041 402
rect 2007 336 2041 352
rect 1731 310 1765 326
rect 1509 252 1697 256
rect 1543 218 1697 252
rect 1781 221 1798 255
rect 1832 221 1848 255
rect 2201 252 2235 451
rect 1509 202 1543 218
rect 1191 92 1225 126
rect 908 17 942 51
rect 1191 17 1225 58
rect 1339 160 1405 168
rect 1339 126 1355 160
rect 1389 126 1405 160
rect 1339 116 1405 126
rect 1339 58 1355 116
rect 1389 58 1405 116
rect 1339 51 1405 58
rect 1663 172 1697 218
rect 2201 202 2235 218
rect 2269 469 2303 485
rect 2269 373 2303 435
rect 2380 469 2414 527
rect 2380 419 2414 435
rect 2491 469 2879 493
rect 2525 451 2879 469
rect 2423 360 2457 376
rect 2303 339 2423 360
rect 2269 326 2423 339
rect 1441 101 1475 138
rect 1441 51 1475 67
rect 1536 126 1552 160
rect 1586 126 1602 160
rect 1536 92 1602 126
rect 1536 58 1552 92
rect 1586 58 1602 92
rect 1536 51 1602 58
rect 1663 101 1697 138
rect 1663 51 1697 67
rect 1733 160 1799 168
rect 1733 126 1749 160
rect 1783 126 1799 160
rect 1733 116 1799 126
rect 1733 58 1749 116
rect 1783 58 1799 116
rect 1733 51 1799 58
rect 1835 160 1869 176
rect 2269 172 2303 326
rect 2423 310 2457 326
rect 2337 256 2371 268
rect 2491 256 2525 435
rect 2559 360 2776 391
rect 2593 357 2776 360
rect 2559 310 2593 326
rect 2337 252 2525 256
rect 2718 287 2776 357
rect 2371 218 2525 252
rect 2601 221 2626 255
rect 2660 221 2676 255
rect 2718 253 2730 287
rect 2764 253 2776 287
rect 2718 236 2776 253
rect 2845 252 2879 451
rect 2337 202 2371 218
rect 2167 160 2233 168
rect 1835 92 1869 126
rect 1552 17 1586 51
rect 1835 17 1869 58
rect 2007 135 2041 151
rect 2007 17 2041 101
rect 2167 126 2183 160
rect 2217 126 2233 160
rect 2167 116 2233 126
rect 2167 58 2183 116
rect 2217 58 2233 116
rect 2167 51 2233 58
rect 2491 172 2525 218
rect 2845 202 2879 218
rect 2913 469 2947 485
rect 3024 469 3058 527
rect 2947 435 2975 460
rect 2913 360 2975 435
rect 3024 419 3058 435
rect 3135 469 3169 485
rect 3067 360 3101 376
rect 2913 326 3067 360
rect 2269 101 2303 138
rect 2269 51 2303 67
rect 2364 126 2380 160
rect 2414 126 2430 160
rect 2364 92 2430 126
rect 2364 58 2380 92
rect 2414 58 2430 92
rect 2364 51 2430 58
rect 2491 101 2525 138
rect 2491 51 2525 67
rect 2561 160 2627 168
rect 2561 126 2577 160
rect 2611 126 2627 160
rect 2561 116 2627 126
rect 2561 58 2577 116
rect 2611 58 2627 116
rect 2561 51 2627 58
rect 2663 160 2697 176
rect 2913 172 2947 326
rect 3067 310 3101 326
rect 2981 256 3015 268
rect 3135 256 3169 435
rect 3203 373 3287 391
rect 3237 357 3287 373
rect 3203 310 3237 326
rect 2981 252 3169 256
rect 3015 218 3169 252
rect 3253 221 3270 255
rect 3304 221 3320 255
rect 2981 202 3015 218
rect 2663 92 2697 126
rect 2380 17 2414 51
rect 2663 17 2697 58
rect 2811 160 2877 168
rect 2811 126 2827 160
rect 2861 126 2877 160
rect 2811 116 2877 126
rect 2811 58 2827 116
rect 2861 58 2877 116
rect 2811 51 2877 58
rect 3135 172 3169 218
rect 2913 101 2947 138
rect 2913 51 2947 67
rect 3008 126 3024 160
rect 3058 126 3074 160
rect 3008 92 3074 126
rect 3008 58 3024 92
rect 3058 58 3074 92
rect 3008 51 3074 58
rect 3135 101 3169 138
rect 3135 51 3169 67
rect 3205 160 3271 168
rect 3205 126 3221 160
rect 3255 126 3271 160
rect 3205 116 3271 126
rect 3205 58 3221 116
rect 3255 58 3271 116
rect 3205 51 3271 58
rect 3307 160 3341 176
rect 3307 92 3341 126
rect 3024 17 3058 51
rect 3307 17 3341 58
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
rect 1903 -17 1961 17
rect 1995 -17 2053 17
rect 2087 -17 2145 17
rect 2179 -17 2237 17
rect 2271 -17 2329 17
rect 2363 -17 2421 17
rect 2455 -17 2513 17
rect 2547 -17 2605 17
rect 2639 -17 2697 17
rect 2731 -17 2789 17
rect 2823 -17 2881 17
rect 2915 -17 2973 17
rect 3007 -17 3065 17
rect 3099 -17 3157 17
rect 3191 -17 3249 17
rect 3283 -17 3341 17
rect 3375 -17 3404 17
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
rect 1961 527 1995 561
rect 2053 527 2087 561
rect 2145 527 2179 561
rect 2237 527 2271 561
rect 2329 527 2363 561
rect 2421 527 2455 561
rect 2513 527 2547 561
rect 2605 527 2639 561
rect 2697 527 2731 561
rect 2789 527 2823 561
rect 2881 527 2915 561
rect 2973 527 3007 561
rect 3065 527 3099 561
rect 3157 527 3191 561
rect 3249 527 3283 561
rect 3341 527 3375 561
rect 153 253 187 287
rect 67 92 101 116
rect 67 82 101 92
rect 797 339 831 373
rect 461 92 495 116
rect 461 82 495 92
rect 1258 253 1292 287
rect 711 92 745 116
rect 711 82 745 92
rect 1441 253 1475 287
rect 1105 92 1139 116
rect 1105 82 1139 92
rect 1731 360 1765 373
rect 1731 339 1765 360
rect 2007 352 2041 386
rect 1355 92 1389 116
rect 1355 82 1389 92
rect 2269 339 2303 373
rect 1749 92 1783 116
rect 1749 82 1783 92
rect 2730 253 2764 287
rect 2183 92 2217 116
rect 2183 82 2217 92
rect 2577 92 2611 116
rect 2577 82 2611 92
rect 3203 360 3237 373
rect 3203 339 3237 360
rect 2827 92 2861 116
rect 2827 82 2861 92
rect 3221 92 3255 116
rect 3221 82 3255 92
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
rect 1961 -17 1995 17
rect 2053 -17 2087 17
rect 2145 -17 2179 17
rect 2237 -17 2271 17
rect 2329 -17 2363 17
rect 2421 -17 2455 17
rect 2513 -17 2547 17
rect 2605 -17 2639 17
rect 2697 -17 2731 17
rect 2789 -17 2823 17
rect 2881 -17 2915 17
rect 2973 -17 3007 17
rect 3065 -17 3099 17
rect 3157 -17 3191 17
rect 3249 -17 3283 17
rect 3341 -17 3375 17
<< metal1 >>
rect 0 561 3404 592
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
rect 1903 527 1961 561
rect 1995 527 2053 561
rect 2087 527 2145 561
rect 2179 527 2237 561
rect 2271 527 2329 561
rect 2363 527 2421 561
rect 2455 527 2513 561
rect 2547 527 2605 561
rect 2639 527 2697 561
rect 2731 527 2789 561
rect 2823 527 2881 561
rect 2915 527 2973 561
rect 3007 527 3065 561
rect 3099 527 3157 561
rect 3191 527 3249 561
rect 3283 527 3341 561
rect 3375 527 3404 561
rect 0 496 3404 527
rect 782 382 846 388
rect 782 330 788 382
rect 840 330 846 382
rect 782 324 846 330
rect 1716 382 1780 388
rect 1716 330 1722 382
rect 1774 330 1780 382
rect 2001 386 2047 496
rect 2001 352 2007 386
rect 2041 352 2047 386
rect 2001 340 2047 352
rect 2254 382 2318 388
rect 1716 324 1780 330
rect 2254 330 2260 382
rect 2312 330 2318 382
rect 2254 324 2318 330
rect 3188 382 3252 388
rect 3188 330 3194 382
rect 3246 330 3252 382
rect 3188 324 3252 330
rect 138 296 202 302
rect 138 244 144 296
rect 196 244 202 296
rect 138 238 202 244
rect 1243 296 1307 302
rect 1243 244 1249 296
rect 1301 244 1307 296
rect 1243 238 1307 244
rect 1426 296 1490 302
rect 1426 244 1432 296
rect 1484 244 1490 296
rect 1426 238 1490 244
rect 2715 296 2779 302
rect 2715 244 2721 296
rect 2773 244 2779 296
rect 2715 238 2779 244
rect 55 116 507 122
rect 55 82 67 116
rect 101 82 461 116
rect 495 82 507 116
rect 55 76 507 82
rect 699 116 1151 122
rect 699 82 711 116
rect 745 82 1105 116
rect 1139 82 1151 116
rect 699 76 1151 82
rect 1343 116 1795 122
rect 1343 82 1355 116
rect 1389 82 1749 116
rect 1783 82 1795 116
rect 1343 76 1795 82
rect 2171 116 2623 122
rect 2171 82 2183 116
rect 2217 82 2577 116
rect 2611 82 2623 116
rect 2171 76 2623 82
rect 2815 116 3267 122
rect 2815 82 2827 116
rect 2861 82 3221 116
rect 3255 82 3267 116
rect 2815 76 3267 82
rect 0 17 3404 48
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
rect 1903 -17 1961 17
rect 1995 -17 2053 17
rect 2087 -17 2145 17
rect 2179 -17 2237 17
rect 2271 -17 2329 17
rect 2363 -17 2421 17
rect 2455 -17 2513 17
rect 2547 -17 2605 17
rect 2639 -17 2697 17
rect 2731 -17 2789 17
rect 2823 -17 2881 17
rect 2915 -17 2973 17
rect 3007 -17 3065 17
rect 3099 -17 3157 17
rect 3191 -17 3249 17
rect 3283 -17 3341 17
rect 3375 -17 3404 17
rect 0 -48 3404 -17
<< via1 >>
rect 788 373 840 382
rect 788 339 797 373
rect 797 339 831 373
rect 831 339 840 373
rect 788 330 840 339
rect 1722 373 1774 382
rect 1722 339 1731 373
rect 1731 339 1765 373
rect 1765 339 1774 373
rect 1722 330 1774 339
rect 2260 373 2312 382
rect 2260 339 2269 373
rect 2269 339 2303 373
rect 2303 339 2312 373
rect 2260 330 2312 339
rect 3194 373 3246 382
rect 3194 339 3203 373
rect 3203 339 3237 373
rect 3237 339 3246 373
rect 3194 330 3246 339
rect 144 287 196 296
rect 144 253 153 287
rect 153 253 187 287
rect 187 253 196 287
rect 144 244 196 253
rect 1249 287 1301 296
rect 1249 253 1258 287
rect 1258 253 1292 287
rect 1292 253 1301 287
rect 1249 244 1301 253
rect 1432 287 1484 296
rect 1432 253 1441 287
rect 1441 253 1475 287
rect 1475 253 1484 287
rect 1432 244 1484 253
rect 2721 287 2773 296
rect 2721 253 2730 287
rect 2730 253 2764 287
rect 2764 253 2773 287
rect 2721 244 2773 253
<< metal2 >>
rect 782 330 788 382
rect 840 330 1722 382
rect 1774 330 1780 382
rect 2254 330 2260 382
rect 2312 330 3194 382
rect 3246 330 3252 382
rect 138 244 144 296
rect 196 244 1249 296
rect 1301 244 1307 296
rect 1426 244 1432 296
rect 1484 244 2721 296
rect 2773 244 2779 296
<< labels >>
flabel locali 493 221 560 255 0 FreeSans 320 0 0 0 CK1
port 6 nsew clock input
flabel locali 1105 221 1204 255 0 FreeSans 320 0 0 0 CK2
port 7 nsew clock input
flabel locali 1781 221 1848 255 0 FreeSans 320 0 0 0 CK3
port 8 nsew clock input
flabel locali 2601 221 2676 255 0 FreeSans 320 0 0 0 CK4
port 9 nsew clock input
flabel locali 3253 221 3320 255 0 FreeSans 320 0 0 0 CKT
port 10 nsew clock input
flabel locali 85 202 119 460 0 FreeSans 320 0 0 0 IN
port 11 nsew signal input
flabel locali 443 357 527 391 0 FreeSans 320 0 0 0 INB
port 12 nsew signal input
flabel locali 221 218 409 256 0 FreeSans 320 0 0 0 Q1
port 13 nsew signal output
flabel locali 865 218 1053 256 0 FreeSans 320 0 0 0 Q2
port 14 nsew signal output
flabel locali 1509 218 1697 256 0 FreeSans 320 0 0 0 Q3
port 15 nsew signal output
flabel locali 2337 218 2525 256 0 FreeSans 320 0 0 0 Q4
port 16 nsew signal output
flabel locali 2981 218 3169 256 0 FreeSans 320 0 0 0 T
port 17 nsew signal output
flabel locali 2913 326 2975 460 0 FreeSans 320 0 0 0 TB
port 18 nsew signal output
flabel metal1 0 -48 3404 48 0 FreeSans 320 0 0 0 VGND
port 1 nsew ground bidirectional
flabel metal1 0 496 3404 592 0 FreeSans 320 0 0 0 VPWR
port 2 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 3404 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_HVTP 0 250 3404 544
string MASKHINTS_PSDM 0 271 1932 582 1932 38 2116 195 1932 506 2116 582 2116 271 3404 582
string MASKHINTS_NSDM 0 -38 1932 203 1932 -38 2116 38 1932 279 2116 506 2116 -38 3404 203
string MASKHINTS_STDCELL 0 0 3404 544
<< end >>
