magic
tech sky130A
magscale 1 2
timestamp 1797397879
<< checkpaint >>
rect -1149 1752 7881 1753
rect -1149 -1213 8843 1752
<< nwell >>
rect -38 261 7766 582
<< scnmos >>
rect 111 47 141 177
rect 199 47 229 177
rect 431 47 461 177
rect 519 47 549 177
rect 607 47 637 177
rect 799 47 829 131
rect 1161 47 1191 131
rect 1353 47 1383 131
rect 1811 47 1841 177
rect 1899 47 1929 177
rect 2131 47 2161 177
rect 2219 47 2249 177
rect 2307 47 2337 177
rect 2499 47 2529 131
rect 2861 47 2891 131
rect 3053 47 3083 131
rect 3307 47 3337 177
rect 3395 47 3425 177
rect 3627 47 3657 177
rect 3715 47 3745 177
rect 3803 47 3833 177
rect 3995 47 4025 131
rect 4357 47 4387 131
rect 4549 47 4579 131
rect 4803 47 4833 177
rect 4891 47 4921 177
rect 5123 47 5153 177
rect 5211 47 5241 177
rect 5299 47 5329 177
rect 5491 47 5521 131
rect 5853 47 5883 131
rect 6045 47 6075 131
rect 6503 47 6533 177
rect 6591 47 6621 177
rect 6823 47 6853 177
rect 6911 47 6941 177
rect 6999 47 7029 177
rect 7191 47 7221 131
rect 7553 47 7583 131
<< scpmoshvt >>
rect 111 313 141 493
rect 199 313 229 493
rect 431 408 461 492
rect 519 408 549 492
rect 607 408 637 492
rect 799 408 999 492
rect 1161 408 1191 492
rect 1353 408 1433 492
rect 1811 313 1841 493
rect 1899 313 1929 493
rect 2131 408 2161 492
rect 2219 408 2249 492
rect 2307 408 2337 492
rect 2499 408 2699 492
rect 2861 408 2891 492
rect 3053 408 3133 492
rect 3307 313 3337 493
rect 3395 313 3425 493
rect 3627 408 3657 492
rect 3715 408 3745 492
rect 3803 408 3833 492
rect 3995 408 4195 492
rect 4357 408 4387 492
rect 4549 408 4629 492
rect 4803 313 4833 493
rect 4891 313 4921 493
rect 5123 408 5153 492
rect 5211 408 5241 492
rect 5299 408 5329 492
rect 5491 408 5691 492
rect 5853 408 5883 492
rect 6045 408 6125 492
rect 6503 313 6533 493
rect 6591 313 6621 493
rect 6823 408 6853 492
rect 6911 408 6941 492
rect 6999 408 7029 492
rect 7191 408 7391 492
rect 7553 408 7583 492
<< ndiff >>
rect 53 169 111 177
rect 53 135 65 169
rect 99 135 111 169
rect 53 101 111 135
rect 53 67 65 101
rect 99 67 111 101
rect 53 47 111 67
rect 141 169 199 177
rect 141 135 153 169
rect 187 135 199 169
rect 141 101 199 135
rect 141 67 153 101
rect 187 67 199 101
rect 141 47 199 67
rect 229 101 283 177
rect 229 67 241 101
rect 275 67 283 101
rect 229 47 283 67
rect 373 169 431 177
rect 373 135 385 169
rect 419 135 431 169
rect 373 101 431 135
rect 373 67 385 101
rect 419 67 431 101
rect 373 47 431 67
rect 461 47 519 177
rect 549 169 607 177
rect 549 135 561 169
rect 595 135 607 169
rect 549 101 607 135
rect 549 67 561 101
rect 595 67 607 101
rect 549 47 607 67
rect 637 101 691 177
rect 637 67 649 101
rect 683 67 691 101
rect 637 47 691 67
rect 745 106 799 131
rect 745 72 753 106
rect 787 72 799 106
rect 745 47 799 72
rect 829 106 1053 131
rect 829 72 1011 106
rect 1045 72 1053 106
rect 829 47 1053 72
rect 1107 106 1161 131
rect 1107 72 1115 106
rect 1149 72 1161 106
rect 1107 47 1161 72
rect 1191 106 1245 131
rect 1191 72 1203 106
rect 1237 72 1245 106
rect 1191 47 1245 72
rect 1299 106 1353 131
rect 1299 72 1307 106
rect 1341 72 1353 106
rect 1299 47 1353 72
rect 1383 106 1487 131
rect 1383 72 1445 106
rect 1479 72 1487 106
rect 1383 47 1487 72
rect 1753 169 1811 177
rect 1753 135 1765 169
rect 1799 135 1811 169
rect 1753 101 1811 135
rect 1753 67 1765 101
rect 1799 67 1811 101
rect 1753 47 1811 67
rect 1841 169 1899 177
rect 1841 135 1853 169
rect 1887 135 1899 169
rect 1841 101 1899 135
rect 1841 67 1853 101
rect 1887 67 1899 101
rect 1841 47 1899 67
rect 1929 101 1983 177
rect 1929 67 1941 101
rect 1975 67 1983 101
rect 1929 47 1983 67
rect 2073 169 2131 177
rect 2073 135 2085 169
rect 2119 135 2131 169
rect 2073 101 2131 135
rect 2073 67 2085 101
rect 2119 67 2131 101
rect 2073 47 2131 67
rect 2161 47 2219 177
rect 2249 169 2307 177
rect 2249 135 2261 169
rect 2295 135 2307 169
rect 2249 101 2307 135
rect 2249 67 2261 101
rect 2295 67 2307 101
rect 2249 47 2307 67
rect 2337 101 2391 177
rect 3249 169 3307 177
rect 3249 135 3261 169
rect 3295 135 3307 169
rect 2337 67 2349 101
rect 2383 67 2391 101
rect 2337 47 2391 67
rect 2445 106 2499 131
rect 2445 72 2453 106
rect 2487 72 2499 106
rect 2445 47 2499 72
rect 2529 106 2753 131
rect 2529 72 2711 106
rect 2745 72 2753 106
rect 2529 47 2753 72
rect 2807 106 2861 131
rect 2807 72 2815 106
rect 2849 72 2861 106
rect 2807 47 2861 72
rect 2891 106 2945 131
rect 2891 72 2903 106
rect 2937 72 2945 106
rect 2891 47 2945 72
rect 2999 106 3053 131
rect 2999 72 3007 106
rect 3041 72 3053 106
rect 2999 47 3053 72
rect 3083 106 3187 131
rect 3083 72 3145 106
rect 3179 72 3187 106
rect 3083 47 3187 72
rect 3249 101 3307 135
rect 3249 67 3261 101
rect 3295 67 3307 101
rect 3249 47 3307 67
rect 3337 169 3395 177
rect 3337 135 3349 169
rect 3383 135 3395 169
rect 3337 101 3395 135
rect 3337 67 3349 101
rect 3383 67 3395 101
rect 3337 47 3395 67
rect 3425 101 3479 177
rect 3425 67 3437 101
rect 3471 67 3479 101
rect 3425 47 3479 67
rect 3569 169 3627 177
rect 3569 135 3581 169
rect 3615 135 3627 169
rect 3569 101 3627 135
rect 3569 67 3581 101
rect 3615 67 3627 101
rect 3569 47 3627 67
rect 3657 47 3715 177
rect 3745 169 3803 177
rect 3745 135 3757 169
rect 3791 135 3803 169
rect 3745 101 3803 135
rect 3745 67 3757 101
rect 3791 67 3803 101
rect 3745 47 3803 67
rect 3833 101 3887 177
rect 4745 169 4803 177
rect 4745 135 4757 169
rect 4791 135 4803 169
rect 3833 67 3845 101
rect 3879 67 3887 101
rect 3833 47 3887 67
rect 3941 106 3995 131
rect 3941 72 3949 106
rect 3983 72 3995 106
rect 3941 47 3995 72
rect 4025 106 4249 131
rect 4025 72 4207 106
rect 4241 72 4249 106
rect 4025 47 4249 72
rect 4303 106 4357 131
rect 4303 72 4311 106
rect 4345 72 4357 106
rect 4303 47 4357 72
rect 4387 106 4441 131
rect 4387 72 4399 106
rect 4433 72 4441 106
rect 4387 47 4441 72
rect 4495 106 4549 131
rect 4495 72 4503 106
rect 4537 72 4549 106
rect 4495 47 4549 72
rect 4579 106 4683 131
rect 4579 72 4641 106
rect 4675 72 4683 106
rect 4579 47 4683 72
rect 4745 101 4803 135
rect 4745 67 4757 101
rect 4791 67 4803 101
rect 4745 47 4803 67
rect 4833 169 4891 177
rect 4833 135 4845 169
rect 4879 135 4891 169
rect 4833 101 4891 135
rect 4833 67 4845 101
rect 4879 67 4891 101
rect 4833 47 4891 67
rect 4921 101 4975 177
rect 4921 67 4933 101
rect 4967 67 4975 101
rect 4921 47 4975 67
rect 5065 169 5123 177
rect 5065 135 5077 169
rect 5111 135 5123 169
rect 5065 101 5123 135
rect 5065 67 5077 101
rect 5111 67 5123 101
rect 5065 47 5123 67
rect 5153 47 5211 177
rect 5241 169 5299 177
rect 5241 135 5253 169
rect 5287 135 5299 169
rect 5241 101 5299 135
rect 5241 67 5253 101
rect 5287 67 5299 101
rect 5241 47 5299 67
rect 5329 101 5383 177
rect 5329 67 5341 101
rect 5375 67 5383 101
rect 5329 47 5383 67
rect 5437 106 5491 131
rect 5437 72 5445 106
rect 5479 72 5491 106
rect 5437 47 5491 72
rect 5521 106 5745 131
rect 5521 72 5703 106
rect 5737 72 5745 106
rect 5521 47 5745 72
rect 5799 106 5853 131
rect 5799 72 5807 106
rect 5841 72 5853 106
rect 5799 47 5853 72
rect 5883 106 5937 131
rect 5883 72 5895 106
rect 5929 72 5937 106
rect 5883 47 5937 72
rect 5991 106 6045 131
rect 5991 72 5999 106
rect 6033 72 6045 106
rect 5991 47 6045 72
rect 6075 106 6179 131
rect 6075 72 6137 106
rect 6171 72 6179 106
rect 6075 47 6179 72
rect 6445 169 6503 177
rect 6445 135 6457 169
rect 6491 135 6503 169
rect 6445 101 6503 135
rect 6445 67 6457 101
rect 6491 67 6503 101
rect 6445 47 6503 67
rect 6533 169 6591 177
rect 6533 135 6545 169
rect 6579 135 6591 169
rect 6533 101 6591 135
rect 6533 67 6545 101
rect 6579 67 6591 101
rect 6533 47 6591 67
rect 6621 101 6675 177
rect 6621 67 6633 101
rect 6667 67 6675 101
rect 6621 47 6675 67
rect 6765 169 6823 177
rect 6765 135 6777 169
rect 6811 135 6823 169
rect 6765 101 6823 135
rect 6765 67 6777 101
rect 6811 67 6823 101
rect 6765 47 6823 67
rect 6853 47 6911 177
rect 6941 169 6999 177
rect 6941 135 6953 169
rect 6987 135 6999 169
rect 6941 101 6999 135
rect 6941 67 6953 101
rect 6987 67 6999 101
rect 6941 47 6999 67
rect 7029 101 7083 177
rect 7029 67 7041 101
rect 7075 67 7083 101
rect 7029 47 7083 67
rect 7137 106 7191 131
rect 7137 72 7145 106
rect 7179 72 7191 106
rect 7137 47 7191 72
rect 7221 106 7445 131
rect 7221 72 7403 106
rect 7437 72 7445 106
rect 7221 47 7445 72
rect 7499 106 7553 131
rect 7499 72 7507 106
rect 7541 72 7553 106
rect 7499 47 7553 72
rect 7583 106 7637 131
rect 7583 72 7595 106
rect 7629 72 7637 106
rect 7583 47 7637 72
<< pdiff >>
rect 53 454 111 493
rect 53 420 65 454
rect 99 420 111 454
rect 53 374 111 420
rect 53 340 65 374
rect 99 340 111 374
rect 53 313 111 340
rect 141 454 199 493
rect 141 420 153 454
rect 187 420 199 454
rect 141 374 199 420
rect 141 340 153 374
rect 187 340 199 374
rect 141 313 199 340
rect 229 454 283 493
rect 229 420 241 454
rect 275 420 283 454
rect 229 374 283 420
rect 373 467 431 492
rect 373 433 385 467
rect 419 433 431 467
rect 373 408 431 433
rect 461 467 519 492
rect 461 433 473 467
rect 507 433 519 467
rect 461 408 519 433
rect 549 467 607 492
rect 549 433 561 467
rect 595 433 607 467
rect 549 408 607 433
rect 637 467 691 492
rect 637 433 649 467
rect 683 433 691 467
rect 637 408 691 433
rect 745 467 799 492
rect 745 433 753 467
rect 787 433 799 467
rect 745 408 799 433
rect 999 467 1053 492
rect 999 433 1011 467
rect 1045 433 1053 467
rect 999 408 1053 433
rect 1107 467 1161 492
rect 1107 433 1115 467
rect 1149 433 1161 467
rect 1107 408 1161 433
rect 1191 467 1245 492
rect 1191 433 1203 467
rect 1237 433 1245 467
rect 1191 408 1245 433
rect 1299 467 1353 492
rect 1299 433 1307 467
rect 1341 433 1353 467
rect 1299 408 1353 433
rect 1433 467 1487 492
rect 1433 433 1445 467
rect 1479 433 1487 467
rect 1433 408 1487 433
rect 229 340 241 374
rect 275 340 283 374
rect 229 313 283 340
rect 1753 454 1811 493
rect 1753 420 1765 454
rect 1799 420 1811 454
rect 1753 374 1811 420
rect 1753 340 1765 374
rect 1799 340 1811 374
rect 1753 313 1811 340
rect 1841 454 1899 493
rect 1841 420 1853 454
rect 1887 420 1899 454
rect 1841 374 1899 420
rect 1841 340 1853 374
rect 1887 340 1899 374
rect 1841 313 1899 340
rect 1929 454 1983 493
rect 1929 420 1941 454
rect 1975 420 1983 454
rect 1929 374 1983 420
rect 2073 467 2131 492
rect 2073 433 2085 467
rect 2119 433 2131 467
rect 2073 408 2131 433
rect 2161 467 2219 492
rect 2161 433 2173 467
rect 2207 433 2219 467
rect 2161 408 2219 433
rect 2249 467 2307 492
rect 2249 433 2261 467
rect 2295 433 2307 467
rect 2249 408 2307 433
rect 2337 467 2391 492
rect 2337 433 2349 467
rect 2383 433 2391 467
rect 2337 408 2391 433
rect 2445 467 2499 492
rect 2445 433 2453 467
rect 2487 433 2499 467
rect 2445 408 2499 433
rect 2699 467 2753 492
rect 2699 433 2711 467
rect 2745 433 2753 467
rect 2699 408 2753 433
rect 2807 467 2861 492
rect 2807 433 2815 467
rect 2849 433 2861 467
rect 2807 408 2861 433
rect 2891 467 2945 492
rect 2891 433 2903 467
rect 2937 433 2945 467
rect 2891 408 2945 433
rect 2999 467 3053 492
rect 2999 433 3007 467
rect 3041 433 3053 467
rect 2999 408 3053 433
rect 3133 467 3187 492
rect 3133 433 3145 467
rect 3179 433 3187 467
rect 3133 408 3187 433
rect 3249 454 3307 493
rect 3249 420 3261 454
rect 3295 420 3307 454
rect 1929 340 1941 374
rect 1975 340 1983 374
rect 1929 313 1983 340
rect 3249 374 3307 420
rect 3249 340 3261 374
rect 3295 340 3307 374
rect 3249 313 3307 340
rect 3337 454 3395 493
rect 3337 420 3349 454
rect 3383 420 3395 454
rect 3337 374 3395 420
rect 3337 340 3349 374
rect 3383 340 3395 374
rect 3337 313 3395 340
rect 3425 454 3479 493
rect 3425 420 3437 454
rect 3471 420 3479 454
rect 3425 374 3479 420
rect 3569 467 3627 492
rect 3569 433 3581 467
rect 3615 433 3627 467
rect 3569 408 3627 433
rect 3657 467 3715 492
rect 3657 433 3669 467
rect 3703 433 3715 467
rect 3657 408 3715 433
rect 3745 467 3803 492
rect 3745 433 3757 467
rect 3791 433 3803 467
rect 3745 408 3803 433
rect 3833 467 3887 492
rect 3833 433 3845 467
rect 3879 433 3887 467
rect 3833 408 3887 433
rect 3941 467 3995 492
rect 3941 433 3949 467
rect 3983 433 3995 467
rect 3941 408 3995 433
rect 4195 467 4249 492
rect 4195 433 4207 467
rect 4241 433 4249 467
rect 4195 408 4249 433
rect 4303 467 4357 492
rect 4303 433 4311 467
rect 4345 433 4357 467
rect 4303 408 4357 433
rect 4387 467 4441 492
rect 4387 433 4399 467
rect 4433 433 4441 467
rect 4387 408 4441 433
rect 4495 467 4549 492
rect 4495 433 4503 467
rect 4537 433 4549 467
rect 4495 408 4549 433
rect 4629 467 4683 492
rect 4629 433 4641 467
rect 4675 433 4683 467
rect 4629 408 4683 433
rect 4745 454 4803 493
rect 4745 420 4757 454
rect 4791 420 4803 454
rect 3425 340 3437 374
rect 3471 340 3479 374
rect 3425 313 3479 340
rect 4745 374 4803 420
rect 4745 340 4757 374
rect 4791 340 4803 374
rect 4745 313 4803 340
rect 4833 454 4891 493
rect 4833 420 4845 454
rect 4879 420 4891 454
rect 4833 374 4891 420
rect 4833 340 4845 374
rect 4879 340 4891 374
rect 4833 313 4891 340
rect 4921 454 4975 493
rect 4921 420 4933 454
rect 4967 420 4975 454
rect 4921 374 4975 420
rect 5065 467 5123 492
rect 5065 433 5077 467
rect 5111 433 5123 467
rect 5065 408 5123 433
rect 5153 467 5211 492
rect 5153 433 5165 467
rect 5199 433 5211 467
rect 5153 408 5211 433
rect 5241 467 5299 492
rect 5241 433 5253 467
rect 5287 433 5299 467
rect 5241 408 5299 433
rect 5329 467 5383 492
rect 5329 433 5341 467
rect 5375 433 5383 467
rect 5329 408 5383 433
rect 5437 467 5491 492
rect 5437 433 5445 467
rect 5479 433 5491 467
rect 5437 408 5491 433
rect 5691 467 5745 492
rect 5691 433 5703 467
rect 5737 433 5745 467
rect 5691 408 5745 433
rect 5799 467 5853 492
rect 5799 433 5807 467
rect 5841 433 5853 467
rect 5799 408 5853 433
rect 5883 467 5937 492
rect 5883 433 5895 467
rect 5929 433 5937 467
rect 5883 408 5937 433
rect 5991 467 6045 492
rect 5991 433 5999 467
rect 6033 433 6045 467
rect 5991 408 6045 433
rect 6125 467 6179 492
rect 6125 433 6137 467
rect 6171 433 6179 467
rect 6125 408 6179 433
rect 4921 340 4933 374
rect 4967 340 4975 374
rect 4921 313 4975 340
rect 6445 454 6503 493
rect 6445 420 6457 454
rect 6491 420 6503 454
rect 6445 374 6503 420
rect 6445 340 6457 374
rect 6491 340 6503 374
rect 6445 313 6503 340
rect 6533 454 6591 493
rect 6533 420 6545 454
rect 6579 420 6591 454
rect 6533 374 6591 420
rect 6533 340 6545 374
rect 6579 340 6591 374
rect 6533 313 6591 340
rect 6621 454 6675 493
rect 6621 420 6633 454
rect 6667 420 6675 454
rect 6621 374 6675 420
rect 6765 467 6823 492
rect 6765 433 6777 467
rect 6811 433 6823 467
rect 6765 408 6823 433
rect 6853 467 6911 492
rect 6853 433 6865 467
rect 6899 433 6911 467
rect 6853 408 6911 433
rect 6941 467 6999 492
rect 6941 433 6953 467
rect 6987 433 6999 467
rect 6941 408 6999 433
rect 7029 467 7083 492
rect 7029 433 7041 467
rect 7075 433 7083 467
rect 7029 408 7083 433
rect 7137 467 7191 492
rect 7137 433 7145 467
rect 7179 433 7191 467
rect 7137 408 7191 433
rect 7391 467 7445 492
rect 7391 433 7403 467
rect 7437 433 7445 467
rect 7391 408 7445 433
rect 7499 467 7553 492
rect 7499 433 7507 467
rect 7541 433 7553 467
rect 7499 408 7553 433
rect 7583 467 7637 492
rect 7583 433 7595 467
rect 7629 433 7637 467
rect 7583 408 7637 433
rect 6621 340 6633 374
rect 6667 340 6675 374
rect 6621 313 6675 340
<< ndiffc >>
rect 65 135 99 169
rect 65 67 99 101
rect 153 135 187 169
rect 153 67 187 101
rect 241 67 275 101
rect 385 135 419 169
rect 385 67 419 101
rect 561 135 595 169
rect 561 67 595 101
rect 649 67 683 101
rect 753 72 787 106
rect 1011 72 1045 106
rect 1115 72 1149 106
rect 1203 72 1237 106
rect 1307 72 1341 106
rect 1445 72 1479 106
rect 1765 135 1799 169
rect 1765 67 1799 101
rect 1853 135 1887 169
rect 1853 67 1887 101
rect 1941 67 1975 101
rect 2085 135 2119 169
rect 2085 67 2119 101
rect 2261 135 2295 169
rect 2261 67 2295 101
rect 3261 135 3295 169
rect 2349 67 2383 101
rect 2453 72 2487 106
rect 2711 72 2745 106
rect 2815 72 2849 106
rect 2903 72 2937 106
rect 3007 72 3041 106
rect 3145 72 3179 106
rect 3261 67 3295 101
rect 3349 135 3383 169
rect 3349 67 3383 101
rect 3437 67 3471 101
rect 3581 135 3615 169
rect 3581 67 3615 101
rect 3757 135 3791 169
rect 3757 67 3791 101
rect 4757 135 4791 169
rect 3845 67 3879 101
rect 3949 72 3983 106
rect 4207 72 4241 106
rect 4311 72 4345 106
rect 4399 72 4433 106
rect 4503 72 4537 106
rect 4641 72 4675 106
rect 4757 67 4791 101
rect 4845 135 4879 169
rect 4845 67 4879 101
rect 4933 67 4967 101
rect 5077 135 5111 169
rect 5077 67 5111 101
rect 5253 135 5287 169
rect 5253 67 5287 101
rect 5341 67 5375 101
rect 5445 72 5479 106
rect 5703 72 5737 106
rect 5807 72 5841 106
rect 5895 72 5929 106
rect 5999 72 6033 106
rect 6137 72 6171 106
rect 6457 135 6491 169
rect 6457 67 6491 101
rect 6545 135 6579 169
rect 6545 67 6579 101
rect 6633 67 6667 101
rect 6777 135 6811 169
rect 6777 67 6811 101
rect 6953 135 6987 169
rect 6953 67 6987 101
rect 7041 67 7075 101
rect 7145 72 7179 106
rect 7403 72 7437 106
rect 7507 72 7541 106
rect 7595 72 7629 106
<< pdiffc >>
rect 65 420 99 454
rect 65 340 99 374
rect 153 420 187 454
rect 153 340 187 374
rect 241 420 275 454
rect 385 433 419 467
rect 473 433 507 467
rect 561 433 595 467
rect 649 433 683 467
rect 753 433 787 467
rect 1011 433 1045 467
rect 1115 433 1149 467
rect 1203 433 1237 467
rect 1307 433 1341 467
rect 1445 433 1479 467
rect 241 340 275 374
rect 1765 420 1799 454
rect 1765 340 1799 374
rect 1853 420 1887 454
rect 1853 340 1887 374
rect 1941 420 1975 454
rect 2085 433 2119 467
rect 2173 433 2207 467
rect 2261 433 2295 467
rect 2349 433 2383 467
rect 2453 433 2487 467
rect 2711 433 2745 467
rect 2815 433 2849 467
rect 2903 433 2937 467
rect 3007 433 3041 467
rect 3145 433 3179 467
rect 3261 420 3295 454
rect 1941 340 1975 374
rect 3261 340 3295 374
rect 3349 420 3383 454
rect 3349 340 3383 374
rect 3437 420 3471 454
rect 3581 433 3615 467
rect 3669 433 3703 467
rect 3757 433 3791 467
rect 3845 433 3879 467
rect 3949 433 3983 467
rect 4207 433 4241 467
rect 4311 433 4345 467
rect 4399 433 4433 467
rect 4503 433 4537 467
rect 4641 433 4675 467
rect 4757 420 4791 454
rect 3437 340 3471 374
rect 4757 340 4791 374
rect 4845 420 4879 454
rect 4845 340 4879 374
rect 4933 420 4967 454
rect 5077 433 5111 467
rect 5165 433 5199 467
rect 5253 433 5287 467
rect 5341 433 5375 467
rect 5445 433 5479 467
rect 5703 433 5737 467
rect 5807 433 5841 467
rect 5895 433 5929 467
rect 5999 433 6033 467
rect 6137 433 6171 467
rect 4933 340 4967 374
rect 6457 420 6491 454
rect 6457 340 6491 374
rect 6545 420 6579 454
rect 6545 340 6579 374
rect 6633 420 6667 454
rect 6777 433 6811 467
rect 6865 433 6899 467
rect 6953 433 6987 467
rect 7041 433 7075 467
rect 7145 433 7179 467
rect 7403 433 7437 467
rect 7507 433 7541 467
rect 7595 433 7629 467
rect 6633 340 6667 374
<< psubdiff >>
rect 1603 135 1637 170
rect 1603 66 1637 101
rect 6295 135 6329 170
rect 6295 66 6329 101
<< nsubdiff >>
rect 1603 454 1637 480
rect 1603 386 1637 420
rect 1603 320 1637 352
rect 6295 454 6329 480
rect 6295 386 6329 420
rect 6295 320 6329 352
<< psubdiffcont >>
rect 1603 101 1637 135
rect 6295 101 6329 135
<< nsubdiffcont >>
rect 1603 420 1637 454
rect 1603 352 1637 386
rect 6295 420 6329 454
rect 6295 352 6329 386
<< poly >>
rect 111 493 141 519
rect 199 493 229 519
rect 431 492 461 518
rect 519 492 549 518
rect 607 492 637 518
rect 799 492 999 518
rect 1161 492 1191 518
rect 1353 492 1433 518
rect 1811 493 1841 519
rect 1899 493 1929 519
rect 431 377 461 408
rect 387 361 461 377
rect 387 327 397 361
rect 431 327 461 361
rect 111 271 141 313
rect 199 271 229 313
rect 387 311 461 327
rect 111 255 265 271
rect 111 221 221 255
rect 255 221 265 255
rect 111 205 265 221
rect 111 177 141 205
rect 199 177 229 205
rect 431 177 461 311
rect 519 271 549 408
rect 607 271 637 408
rect 799 382 999 408
rect 799 271 829 382
rect 1161 271 1191 408
rect 1353 382 1433 408
rect 1353 271 1383 382
rect 2131 492 2161 518
rect 2219 492 2249 518
rect 2307 492 2337 518
rect 2499 492 2699 518
rect 2861 492 2891 518
rect 3053 492 3133 518
rect 3307 493 3337 519
rect 3395 493 3425 519
rect 2131 377 2161 408
rect 2087 361 2161 377
rect 2087 327 2097 361
rect 2131 327 2161 361
rect 1811 271 1841 313
rect 1899 271 1929 313
rect 2087 311 2161 327
rect 519 255 637 271
rect 519 221 561 255
rect 595 221 637 255
rect 519 205 637 221
rect 787 255 841 271
rect 787 221 797 255
rect 831 221 841 255
rect 787 205 841 221
rect 1125 255 1191 271
rect 1125 221 1135 255
rect 1169 221 1191 255
rect 1125 205 1191 221
rect 1341 255 1395 271
rect 1341 221 1351 255
rect 1385 221 1395 255
rect 1341 205 1395 221
rect 1811 255 1965 271
rect 1811 221 1921 255
rect 1955 221 1965 255
rect 1811 205 1965 221
rect 519 177 549 205
rect 607 177 637 205
rect 799 131 829 205
rect 1161 131 1191 205
rect 1353 131 1383 205
rect 1811 177 1841 205
rect 1899 177 1929 205
rect 2131 177 2161 311
rect 2219 271 2249 408
rect 2307 271 2337 408
rect 2499 382 2699 408
rect 2499 271 2529 382
rect 2861 271 2891 408
rect 3053 382 3133 408
rect 3053 271 3083 382
rect 3627 492 3657 518
rect 3715 492 3745 518
rect 3803 492 3833 518
rect 3995 492 4195 518
rect 4357 492 4387 518
rect 4549 492 4629 518
rect 4803 493 4833 519
rect 4891 493 4921 519
rect 3627 377 3657 408
rect 3583 361 3657 377
rect 3583 327 3593 361
rect 3627 327 3657 361
rect 3307 271 3337 313
rect 3395 271 3425 313
rect 3583 311 3657 327
rect 2219 255 2337 271
rect 2219 221 2261 255
rect 2295 221 2337 255
rect 2219 205 2337 221
rect 2487 255 2541 271
rect 2487 221 2497 255
rect 2531 221 2541 255
rect 2487 205 2541 221
rect 2825 255 2891 271
rect 2825 221 2835 255
rect 2869 221 2891 255
rect 2825 205 2891 221
rect 3041 255 3095 271
rect 3041 221 3051 255
rect 3085 221 3095 255
rect 3041 205 3095 221
rect 3307 255 3461 271
rect 3307 221 3417 255
rect 3451 221 3461 255
rect 3307 205 3461 221
rect 2219 177 2249 205
rect 2307 177 2337 205
rect 2499 131 2529 205
rect 2861 131 2891 205
rect 3053 131 3083 205
rect 3307 177 3337 205
rect 3395 177 3425 205
rect 3627 177 3657 311
rect 3715 271 3745 408
rect 3803 271 3833 408
rect 3995 382 4195 408
rect 3995 271 4025 382
rect 4357 271 4387 408
rect 4549 382 4629 408
rect 4549 271 4579 382
rect 5123 492 5153 518
rect 5211 492 5241 518
rect 5299 492 5329 518
rect 5491 492 5691 518
rect 5853 492 5883 518
rect 6045 492 6125 518
rect 6503 493 6533 519
rect 6591 493 6621 519
rect 5123 377 5153 408
rect 5079 361 5153 377
rect 5079 327 5089 361
rect 5123 327 5153 361
rect 4803 271 4833 313
rect 4891 271 4921 313
rect 5079 311 5153 327
rect 3715 255 3833 271
rect 3715 221 3757 255
rect 3791 221 3833 255
rect 3715 205 3833 221
rect 3983 255 4037 271
rect 3983 221 3993 255
rect 4027 221 4037 255
rect 3983 205 4037 221
rect 4321 255 4387 271
rect 4321 221 4331 255
rect 4365 221 4387 255
rect 4321 205 4387 221
rect 4537 255 4591 271
rect 4537 221 4547 255
rect 4581 221 4591 255
rect 4537 205 4591 221
rect 4803 255 4957 271
rect 4803 221 4913 255
rect 4947 221 4957 255
rect 4803 205 4957 221
rect 3715 177 3745 205
rect 3803 177 3833 205
rect 3995 131 4025 205
rect 4357 131 4387 205
rect 4549 131 4579 205
rect 4803 177 4833 205
rect 4891 177 4921 205
rect 5123 177 5153 311
rect 5211 271 5241 408
rect 5299 271 5329 408
rect 5491 382 5691 408
rect 5491 271 5521 382
rect 5853 271 5883 408
rect 6045 382 6125 408
rect 6045 271 6075 382
rect 6823 492 6853 518
rect 6911 492 6941 518
rect 6999 492 7029 518
rect 7191 492 7391 518
rect 7553 492 7583 518
rect 6823 377 6853 408
rect 6779 361 6853 377
rect 6779 327 6789 361
rect 6823 327 6853 361
rect 6503 271 6533 313
rect 6591 271 6621 313
rect 6779 311 6853 327
rect 5211 255 5329 271
rect 5211 221 5253 255
rect 5287 221 5329 255
rect 5211 205 5329 221
rect 5479 255 5533 271
rect 5479 221 5489 255
rect 5523 221 5533 255
rect 5479 205 5533 221
rect 5817 255 5883 271
rect 5817 221 5827 255
rect 5861 221 5883 255
rect 5817 205 5883 221
rect 6033 255 6087 271
rect 6033 221 6043 255
rect 6077 221 6087 255
rect 6033 205 6087 221
rect 6503 255 6657 271
rect 6503 221 6613 255
rect 6647 221 6657 255
rect 6503 205 6657 221
rect 5211 177 5241 205
rect 5299 177 5329 205
rect 5491 131 5521 205
rect 5853 131 5883 205
rect 6045 131 6075 205
rect 6503 177 6533 205
rect 6591 177 6621 205
rect 6823 177 6853 311
rect 6911 271 6941 408
rect 6999 271 7029 408
rect 7191 382 7391 408
rect 7191 271 7221 382
rect 7553 271 7583 408
rect 6911 255 7029 271
rect 6911 221 6953 255
rect 6987 221 7029 255
rect 6911 205 7029 221
rect 7179 255 7233 271
rect 7179 221 7189 255
rect 7223 221 7233 255
rect 7179 205 7233 221
rect 7517 255 7583 271
rect 7517 221 7527 255
rect 7561 221 7583 255
rect 7517 205 7583 221
rect 6911 177 6941 205
rect 6999 177 7029 205
rect 7191 131 7221 205
rect 7553 131 7583 205
rect 111 21 141 47
rect 199 21 229 47
rect 431 21 461 47
rect 519 21 549 47
rect 607 21 637 47
rect 799 21 829 47
rect 1161 21 1191 47
rect 1353 21 1383 47
rect 1811 21 1841 47
rect 1899 21 1929 47
rect 2131 21 2161 47
rect 2219 21 2249 47
rect 2307 21 2337 47
rect 2499 21 2529 47
rect 2861 21 2891 47
rect 3053 21 3083 47
rect 3307 21 3337 47
rect 3395 21 3425 47
rect 3627 21 3657 47
rect 3715 21 3745 47
rect 3803 21 3833 47
rect 3995 21 4025 47
rect 4357 21 4387 47
rect 4549 21 4579 47
rect 4803 21 4833 47
rect 4891 21 4921 47
rect 5123 21 5153 47
rect 5211 21 5241 47
rect 5299 21 5329 47
rect 5491 21 5521 47
rect 5853 21 5883 47
rect 6045 21 6075 47
rect 6503 21 6533 47
rect 6591 21 6621 47
rect 6823 21 6853 47
rect 6911 21 6941 47
rect 6999 21 7029 47
rect 7191 21 7221 47
rect 7553 21 7583 47
<< polycont >>
rect 397 327 431 361
rect 221 221 255 255
rect 2097 327 2131 361
rect 561 221 595 255
rect 797 221 831 255
rect 1135 221 1169 255
rect 1351 221 1385 255
rect 1921 221 1955 255
rect 3593 327 3627 361
rect 2261 221 2295 255
rect 2497 221 2531 255
rect 2835 221 2869 255
rect 3051 221 3085 255
rect 3417 221 3451 255
rect 5089 327 5123 361
rect 3757 221 3791 255
rect 3993 221 4027 255
rect 4331 221 4365 255
rect 4547 221 4581 255
rect 4913 221 4947 255
rect 6789 327 6823 361
rect 5253 221 5287 255
rect 5489 221 5523 255
rect 5827 221 5861 255
rect 6043 221 6077 255
rect 6613 221 6647 255
rect 6953 221 6987 255
rect 7189 221 7223 255
rect 7527 221 7561 255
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
rect 3375 527 3433 561
rect 3467 527 3525 561
rect 3559 527 3617 561
rect 3651 527 3709 561
rect 3743 527 3801 561
rect 3835 527 3893 561
rect 3927 527 3985 561
rect 4019 527 4077 561
rect 4111 527 4169 561
rect 4203 527 4261 561
rect 4295 527 4353 561
rect 4387 527 4445 561
rect 4479 527 4537 561
rect 4571 527 4629 561
rect 4663 527 4721 561
rect 4755 527 4813 561
rect 4847 527 4905 561
rect 4939 527 4997 561
rect 5031 527 5089 561
rect 5123 527 5181 561
rect 5215 527 5273 561
rect 5307 527 5365 561
rect 5399 527 5457 561
rect 5491 527 5549 561
rect 5583 527 5641 561
rect 5675 527 5733 561
rect 5767 527 5825 561
rect 5859 527 5917 561
rect 5951 527 6009 561
rect 6043 527 6101 561
rect 6135 527 6193 561
rect 6227 527 6285 561
rect 6319 527 6377 561
rect 6411 527 6469 561
rect 6503 527 6561 561
rect 6595 527 6653 561
rect 6687 527 6745 561
rect 6779 527 6837 561
rect 6871 527 6929 561
rect 6963 527 7021 561
rect 7055 527 7113 561
rect 7147 527 7205 561
rect 7239 527 7297 561
rect 7331 527 7389 561
rect 7423 527 7481 561
rect 7515 527 7573 561
rect 7607 527 7665 561
rect 7699 527 7728 561
rect 65 454 99 527
rect 65 374 99 420
rect 65 324 99 340
rect 153 454 187 470
rect 153 374 187 420
rect 65 169 99 185
rect 65 101 99 135
rect 65 17 99 67
rect 153 169 187 340
rect 241 454 275 527
rect 241 374 275 420
rect 385 467 419 527
rect 385 417 419 433
rect 473 467 507 483
rect 241 324 275 340
rect 397 361 431 377
rect 397 311 431 327
rect 221 255 255 271
rect 473 255 507 433
rect 561 467 595 527
rect 561 417 595 433
rect 649 467 683 483
rect 649 255 683 433
rect 753 467 787 527
rect 753 417 787 433
rect 1011 467 1045 483
rect 1011 255 1045 433
rect 1115 467 1149 527
rect 1115 417 1149 433
rect 1203 467 1237 483
rect 1203 361 1237 433
rect 1307 467 1341 527
rect 1307 417 1341 433
rect 1445 467 1479 483
rect 1135 255 1169 271
rect 255 221 507 255
rect 545 221 561 255
rect 595 221 611 255
rect 649 221 797 255
rect 831 221 847 255
rect 1011 221 1135 255
rect 221 205 255 221
rect 153 101 187 135
rect 385 169 419 221
rect 153 51 187 67
rect 241 101 275 117
rect 241 17 275 67
rect 385 101 419 135
rect 385 51 419 67
rect 561 169 595 185
rect 561 101 595 135
rect 561 17 595 67
rect 649 101 683 221
rect 649 51 683 67
rect 753 106 787 122
rect 753 17 787 72
rect 1011 106 1045 221
rect 1135 205 1169 221
rect 1203 255 1237 327
rect 1351 255 1385 271
rect 1203 221 1351 255
rect 1011 56 1045 72
rect 1115 106 1149 122
rect 1115 17 1149 72
rect 1203 106 1237 221
rect 1351 205 1385 221
rect 1445 255 1479 433
rect 1603 454 1637 527
rect 1603 386 1637 420
rect 1603 336 1637 352
rect 1765 454 1799 527
rect 1765 374 1799 420
rect 1765 324 1799 340
rect 1853 454 1887 470
rect 1853 374 1887 420
rect 1203 56 1237 72
rect 1307 106 1341 122
rect 1307 17 1341 72
rect 1445 106 1479 221
rect 1765 169 1799 185
rect 1445 56 1479 72
rect 1603 135 1637 151
rect 1603 17 1637 101
rect 1765 101 1799 135
rect 1765 17 1799 67
rect 1853 169 1887 340
rect 1941 454 1975 527
rect 1941 374 1975 420
rect 2085 467 2119 527
rect 2085 417 2119 433
rect 2173 467 2207 483
rect 1941 324 1975 340
rect 2097 361 2131 377
rect 2097 311 2131 327
rect 1921 255 1955 271
rect 2173 255 2207 433
rect 2261 467 2295 527
rect 2261 417 2295 433
rect 2349 467 2383 483
rect 2349 255 2383 433
rect 2453 467 2487 527
rect 2453 417 2487 433
rect 2711 467 2745 483
rect 2711 255 2745 433
rect 2815 467 2849 527
rect 2815 417 2849 433
rect 2903 467 2937 483
rect 2903 361 2937 433
rect 3007 467 3041 527
rect 3007 417 3041 433
rect 3145 467 3179 483
rect 2835 255 2869 271
rect 1955 221 2207 255
rect 2245 221 2261 255
rect 2295 221 2311 255
rect 2349 221 2497 255
rect 2531 221 2547 255
rect 2711 221 2835 255
rect 1921 205 1955 221
rect 1853 101 1887 135
rect 2085 169 2119 221
rect 1853 51 1887 67
rect 1941 101 1975 117
rect 1941 17 1975 67
rect 2085 101 2119 135
rect 2085 51 2119 67
rect 2261 169 2295 185
rect 2261 101 2295 135
rect 2261 17 2295 67
rect 2349 101 2383 221
rect 2349 51 2383 67
rect 2453 106 2487 122
rect 2453 17 2487 72
rect 2711 106 2745 221
rect 2835 205 2869 221
rect 2903 255 2937 327
rect 3051 255 3085 271
rect 2903 221 3051 255
rect 2711 56 2745 72
rect 2815 106 2849 122
rect 2815 17 2849 72
rect 2903 106 2937 221
rect 3051 205 3085 221
rect 3145 255 3179 433
rect 3261 454 3295 527
rect 3261 374 3295 420
rect 3261 324 3295 340
rect 3349 454 3383 470
rect 3349 374 3383 420
rect 2903 56 2937 72
rect 3007 106 3041 122
rect 3007 17 3041 72
rect 3145 106 3179 221
rect 3145 56 3179 72
rect 3261 169 3295 185
rect 3261 101 3295 135
rect 3261 17 3295 67
rect 3349 169 3383 340
rect 3437 454 3471 527
rect 3437 374 3471 420
rect 3581 467 3615 527
rect 3581 417 3615 433
rect 3669 467 3703 483
rect 3437 324 3471 340
rect 3593 361 3627 377
rect 3593 311 3627 327
rect 3417 255 3451 271
rect 3669 255 3703 433
rect 3757 467 3791 527
rect 3757 417 3791 433
rect 3845 467 3879 483
rect 3845 255 3879 433
rect 3949 467 3983 527
rect 3949 417 3983 433
rect 4207 467 4241 483
rect 4207 255 4241 433
rect 4311 467 4345 527
rect 4311 417 4345 433
rect 4399 467 4433 483
rect 4399 361 4433 433
rect 4503 467 4537 527
rect 4503 417 4537 433
rect 4641 467 4675 483
rect 4331 255 4365 271
rect 3451 221 3703 255
rect 3741 221 3757 255
rect 3791 221 3807 255
rect 3845 221 3993 255
rect 4027 221 4043 255
rect 4207 221 4331 255
rect 3417 205 3451 221
rect 3349 101 3383 135
rect 3581 169 3615 221
rect 3349 51 3383 67
rect 3437 101 3471 117
rect 3437 17 3471 67
rect 3581 101 3615 135
rect 3581 51 3615 67
rect 3757 169 3791 185
rect 3757 101 3791 135
rect 3757 17 3791 67
rect 3845 101 3879 221
rect 3845 51 3879 67
rect 3949 106 3983 122
rect 3949 17 3983 72
rect 4207 106 4241 221
rect 4331 205 4365 221
rect 4399 255 4433 327
rect 4547 255 4581 271
rect 4399 221 4547 255
rect 4207 56 4241 72
rect 4311 106 4345 122
rect 4311 17 4345 72
rect 4399 106 4433 221
rect 4547 205 4581 221
rect 4641 255 4675 433
rect 4757 454 4791 527
rect 4757 374 4791 420
rect 4757 324 4791 340
rect 4845 454 4879 470
rect 4845 374 4879 420
rect 4399 56 4433 72
rect 4503 106 4537 122
rect 4503 17 4537 72
rect 4641 106 4675 221
rect 4641 56 4675 72
rect 4757 169 4791 185
rect 4757 101 4791 135
rect 4757 17 4791 67
rect 4845 169 4879 340
rect 4933 454 4967 527
rect 4933 374 4967 420
rect 5077 467 5111 527
rect 5077 417 5111 433
rect 5165 467 5199 483
rect 4933 324 4967 340
rect 5089 361 5123 377
rect 5089 311 5123 327
rect 4913 255 4947 271
rect 5165 255 5199 433
rect 5253 467 5287 527
rect 5253 417 5287 433
rect 5341 467 5375 483
rect 5341 255 5375 433
rect 5445 467 5479 527
rect 5445 417 5479 433
rect 5703 467 5737 483
rect 5703 255 5737 433
rect 5807 467 5841 527
rect 5807 417 5841 433
rect 5895 467 5929 483
rect 5895 361 5929 433
rect 5999 467 6033 527
rect 5999 417 6033 433
rect 6137 467 6171 483
rect 5827 255 5861 271
rect 4947 221 5199 255
rect 5237 221 5253 255
rect 5287 221 5303 255
rect 5341 221 5489 255
rect 5523 221 5539 255
rect 5703 221 5827 255
rect 4913 205 4947 221
rect 4845 101 4879 135
rect 5077 169 5111 221
rect 4845 51 4879 67
rect 4933 101 4967 117
rect 4933 17 4967 67
rect 5077 101 5111 135
rect 5077 51 5111 67
rect 5253 169 5287 185
rect 5253 101 5287 135
rect 5253 17 5287 67
rect 5341 101 5375 221
rect 5341 51 5375 67
rect 5445 106 5479 122
rect 5445 17 5479 72
rect 5703 106 5737 221
rect 5827 205 5861 221
rect 5895 255 5929 327
rect 6043 255 6077 271
rect 5895 221 6043 255
rect 5703 56 5737 72
rect 5807 106 5841 122
rect 5807 17 5841 72
rect 5895 106 5929 221
rect 6043 205 6077 221
rect 6137 255 6171 433
rect 6295 454 6329 527
rect 6295 386 6329 420
rect 6295 336 6329 352
rect 6457 454 6491 527
rect 6457 374 6491 420
rect 6457 324 6491 340
rect 6545 454 6579 470
rect 6545 374 6579 420
rect 5895 56 5929 72
rect 5999 106 6033 122
rect 5999 17 6033 72
rect 6137 106 6171 221
rect 6457 169 6491 185
rect 6137 56 6171 72
rect 6295 135 6329 151
rect 6295 17 6329 101
rect 6457 101 6491 135
rect 6457 17 6491 67
rect 6545 169 6579 340
rect 6633 454 6667 527
rect 6633 374 6667 420
rect 6777 467 6811 527
rect 6777 417 6811 433
rect 6865 467 6899 483
rect 6633 324 6667 340
rect 6789 361 6823 377
rect 6789 311 6823 327
rect 6613 255 6647 271
rect 6865 255 6899 433
rect 6953 467 6987 527
rect 6953 417 6987 433
rect 7041 467 7075 483
rect 7041 255 7075 433
rect 7145 467 7179 527
rect 7145 417 7179 433
rect 7403 467 7437 483
rect 7403 255 7437 433
rect 7507 467 7541 527
rect 7507 417 7541 433
rect 7595 467 7629 483
rect 7595 361 7629 433
rect 7527 255 7561 271
rect 6647 221 6899 255
rect 6937 221 6953 255
rect 6987 221 7003 255
rect 7041 221 7189 255
rect 7223 221 7239 255
rect 7403 221 7527 255
rect 6613 205 6647 221
rect 6545 101 6579 135
rect 6777 169 6811 221
rect 6545 51 6579 67
rect 6633 101 6667 117
rect 6633 17 6667 67
rect 6777 101 6811 135
rect 6777 51 6811 67
rect 6953 169 6987 185
rect 6953 101 6987 135
rect 6953 17 6987 67
rect 7041 101 7075 221
rect 7041 51 7075 67
rect 7145 106 7179 122
rect 7145 17 7179 72
rect 7403 106 7437 221
rect 7527 205 7561 221
rect 7403 56 7437 72
rect 7507 106 7541 122
rect 7507 17 7541 72
rect 7595 106 7629 327
rect 7595 56 7629 72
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
rect 3375 -17 3433 17
rect 3467 -17 3525 17
rect 3559 -17 3617 17
rect 3651 -17 3709 17
rect 3743 -17 3801 17
rect 3835 -17 3893 17
rect 3927 -17 3985 17
rect 4019 -17 4077 17
rect 4111 -17 4169 17
rect 4203 -17 4261 17
rect 4295 -17 4353 17
rect 4387 -17 4445 17
rect 4479 -17 4537 17
rect 4571 -17 4629 17
rect 4663 -17 4721 17
rect 4755 -17 4813 17
rect 4847 -17 4905 17
rect 4939 -17 4997 17
rect 5031 -17 5089 17
rect 5123 -17 5181 17
rect 5215 -17 5273 17
rect 5307 -17 5365 17
rect 5399 -17 5457 17
rect 5491 -17 5549 17
rect 5583 -17 5641 17
rect 5675 -17 5733 17
rect 5767 -17 5825 17
rect 5859 -17 5917 17
rect 5951 -17 6009 17
rect 6043 -17 6101 17
rect 6135 -17 6193 17
rect 6227 -17 6285 17
rect 6319 -17 6377 17
rect 6411 -17 6469 17
rect 6503 -17 6561 17
rect 6595 -17 6653 17
rect 6687 -17 6745 17
rect 6779 -17 6837 17
rect 6871 -17 6929 17
rect 6963 -17 7021 17
rect 7055 -17 7113 17
rect 7147 -17 7205 17
rect 7239 -17 7297 17
rect 7331 -17 7389 17
rect 7423 -17 7481 17
rect 7515 -17 7573 17
rect 7607 -17 7665 17
rect 7699 -17 7728 17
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
rect 3433 527 3467 561
rect 3525 527 3559 561
rect 3617 527 3651 561
rect 3709 527 3743 561
rect 3801 527 3835 561
rect 3893 527 3927 561
rect 3985 527 4019 561
rect 4077 527 4111 561
rect 4169 527 4203 561
rect 4261 527 4295 561
rect 4353 527 4387 561
rect 4445 527 4479 561
rect 4537 527 4571 561
rect 4629 527 4663 561
rect 4721 527 4755 561
rect 4813 527 4847 561
rect 4905 527 4939 561
rect 4997 527 5031 561
rect 5089 527 5123 561
rect 5181 527 5215 561
rect 5273 527 5307 561
rect 5365 527 5399 561
rect 5457 527 5491 561
rect 5549 527 5583 561
rect 5641 527 5675 561
rect 5733 527 5767 561
rect 5825 527 5859 561
rect 5917 527 5951 561
rect 6009 527 6043 561
rect 6101 527 6135 561
rect 6193 527 6227 561
rect 6285 527 6319 561
rect 6377 527 6411 561
rect 6469 527 6503 561
rect 6561 527 6595 561
rect 6653 527 6687 561
rect 6745 527 6779 561
rect 6837 527 6871 561
rect 6929 527 6963 561
rect 7021 527 7055 561
rect 7113 527 7147 561
rect 7205 527 7239 561
rect 7297 527 7331 561
rect 7389 527 7423 561
rect 7481 527 7515 561
rect 7573 527 7607 561
rect 7665 527 7699 561
rect 397 327 431 361
rect 1203 327 1237 361
rect 1445 221 1479 255
rect 2097 327 2131 361
rect 2903 327 2937 361
rect 2261 221 2295 255
rect 3145 221 3179 255
rect 3593 327 3627 361
rect 4399 327 4433 361
rect 3757 221 3791 255
rect 4641 221 4675 255
rect 5089 327 5123 361
rect 5895 327 5929 361
rect 5253 221 5287 255
rect 6137 221 6171 255
rect 6789 327 6823 361
rect 7595 327 7629 361
rect 6953 221 6987 255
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
rect 3433 -17 3467 17
rect 3525 -17 3559 17
rect 3617 -17 3651 17
rect 3709 -17 3743 17
rect 3801 -17 3835 17
rect 3893 -17 3927 17
rect 3985 -17 4019 17
rect 4077 -17 4111 17
rect 4169 -17 4203 17
rect 4261 -17 4295 17
rect 4353 -17 4387 17
rect 4445 -17 4479 17
rect 4537 -17 4571 17
rect 4629 -17 4663 17
rect 4721 -17 4755 17
rect 4813 -17 4847 17
rect 4905 -17 4939 17
rect 4997 -17 5031 17
rect 5089 -17 5123 17
rect 5181 -17 5215 17
rect 5273 -17 5307 17
rect 5365 -17 5399 17
rect 5457 -17 5491 17
rect 5549 -17 5583 17
rect 5641 -17 5675 17
rect 5733 -17 5767 17
rect 5825 -17 5859 17
rect 5917 -17 5951 17
rect 6009 -17 6043 17
rect 6101 -17 6135 17
rect 6193 -17 6227 17
rect 6285 -17 6319 17
rect 6377 -17 6411 17
rect 6469 -17 6503 17
rect 6561 -17 6595 17
rect 6653 -17 6687 17
rect 6745 -17 6779 17
rect 6837 -17 6871 17
rect 6929 -17 6963 17
rect 7021 -17 7055 17
rect 7113 -17 7147 17
rect 7205 -17 7239 17
rect 7297 -17 7331 17
rect 7389 -17 7423 17
rect 7481 -17 7515 17
rect 7573 -17 7607 17
rect 7665 -17 7699 17
<< metal1 >>
rect 0 561 7728 592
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
rect 3375 527 3433 561
rect 3467 527 3525 561
rect 3559 527 3617 561
rect 3651 527 3709 561
rect 3743 527 3801 561
rect 3835 527 3893 561
rect 3927 527 3985 561
rect 4019 527 4077 561
rect 4111 527 4169 561
rect 4203 527 4261 561
rect 4295 527 4353 561
rect 4387 527 4445 561
rect 4479 527 4537 561
rect 4571 527 4629 561
rect 4663 527 4721 561
rect 4755 527 4813 561
rect 4847 527 4905 561
rect 4939 527 4997 561
rect 5031 527 5089 561
rect 5123 527 5181 561
rect 5215 527 5273 561
rect 5307 527 5365 561
rect 5399 527 5457 561
rect 5491 527 5549 561
rect 5583 527 5641 561
rect 5675 527 5733 561
rect 5767 527 5825 561
rect 5859 527 5917 561
rect 5951 527 6009 561
rect 6043 527 6101 561
rect 6135 527 6193 561
rect 6227 527 6285 561
rect 6319 527 6377 561
rect 6411 527 6469 561
rect 6503 527 6561 561
rect 6595 527 6653 561
rect 6687 527 6745 561
rect 6779 527 6837 561
rect 6871 527 6929 561
rect 6963 527 7021 561
rect 7055 527 7113 561
rect 7147 527 7205 561
rect 7239 527 7297 561
rect 7331 527 7389 561
rect 7423 527 7481 561
rect 7515 527 7573 561
rect 7607 527 7665 561
rect 7699 527 7728 561
rect 0 496 7728 527
rect 385 361 1249 367
rect 385 327 397 361
rect 431 327 1203 361
rect 1237 327 1249 361
rect 385 321 1249 327
rect 2085 361 2949 367
rect 2085 327 2097 361
rect 2131 327 2903 361
rect 2937 327 2949 361
rect 2085 321 2949 327
rect 3581 361 4445 367
rect 3581 327 3593 361
rect 3627 327 4399 361
rect 4433 327 4445 361
rect 3581 321 4445 327
rect 5077 361 5941 367
rect 5077 327 5089 361
rect 5123 327 5895 361
rect 5929 327 5941 361
rect 5077 321 5941 327
rect 6777 361 7641 367
rect 6777 327 6789 361
rect 6823 327 7595 361
rect 7629 327 7641 361
rect 6777 321 7641 327
rect 1433 255 2307 261
rect 1433 221 1445 255
rect 1479 221 2261 255
rect 2295 221 2307 255
rect 1433 215 2307 221
rect 3133 255 3803 261
rect 3133 221 3145 255
rect 3179 221 3757 255
rect 3791 221 3803 255
rect 3133 215 3803 221
rect 4629 255 5299 261
rect 4629 221 4641 255
rect 4675 221 5253 255
rect 5287 221 5299 255
rect 4629 215 5299 221
rect 6125 255 6999 261
rect 6125 221 6137 255
rect 6171 221 6953 255
rect 6987 221 6999 255
rect 6125 215 6999 221
rect 0 17 7728 48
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
rect 3375 -17 3433 17
rect 3467 -17 3525 17
rect 3559 -17 3617 17
rect 3651 -17 3709 17
rect 3743 -17 3801 17
rect 3835 -17 3893 17
rect 3927 -17 3985 17
rect 4019 -17 4077 17
rect 4111 -17 4169 17
rect 4203 -17 4261 17
rect 4295 -17 4353 17
rect 4387 -17 4445 17
rect 4479 -17 4537 17
rect 4571 -17 4629 17
rect 4663 -17 4721 17
rect 4755 -17 4813 17
rect 4847 -17 4905 17
rect 4939 -17 4997 17
rect 5031 -17 5089 17
rect 5123 -17 5181 17
rect 5215 -17 5273 17
rect 5307 -17 5365 17
rect 5399 -17 5457 17
rect 5491 -17 5549 17
rect 5583 -17 5641 17
rect 5675 -17 5733 17
rect 5767 -17 5825 17
rect 5859 -17 5917 17
rect 5951 -17 6009 17
rect 6043 -17 6101 17
rect 6135 -17 6193 17
rect 6227 -17 6285 17
rect 6319 -17 6377 17
rect 6411 -17 6469 17
rect 6503 -17 6561 17
rect 6595 -17 6653 17
rect 6687 -17 6745 17
rect 6779 -17 6837 17
rect 6871 -17 6929 17
rect 6963 -17 7021 17
rect 7055 -17 7113 17
rect 7147 -17 7205 17
rect 7239 -17 7297 17
rect 7331 -17 7389 17
rect 7423 -17 7481 17
rect 7515 -17 7573 17
rect 7607 -17 7665 17
rect 7699 -17 7728 17
rect 0 -48 7728 -17
<< labels >>
flabel locali 545 221 611 255 0 FreeSans 320 0 0 0 CLK
port 5 nsew clock input
flabel locali 153 51 187 470 0 FreeSans 320 0 0 0 CKT
port 6 nsew clock output
flabel locali 1853 51 1887 470 0 FreeSans 320 0 0 0 CK4
port 7 nsew clock output
flabel locali 3349 51 3383 470 0 FreeSans 320 0 0 0 CK3
port 8 nsew clock output
flabel locali 4845 51 4879 470 0 FreeSans 320 0 0 0 CK2
port 9 nsew clock output
flabel locali 6545 51 6579 470 0 FreeSans 320 0 0 0 CK1
port 10 nsew clock output
flabel metal1 0 -48 7728 48 0 FreeSans 320 0 0 0 VGND
port 1 nsew ground bidirectional
flabel metal1 0 496 7728 592 0 FreeSans 320 0 0 0 VPWR
port 2 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 7728 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_HVTP 0 250 7728 544
string MASKHINTS_PSDM 0 271 1574 582 1574 38 1666 195 1574 506 1666 582 1666 271 6266 582 6266 38 6358 195 6266 506 6358 582 6358 271 7728 582
string MASKHINTS_NSDM 0 -38 1574 203 1574 -38 1666 38 1574 279 1666 506 1666 -38 6266 203 6266 -38 6358 38 6266 279 6358 506 6358 -38 7728 203
string MASKHINTS_STDCELL 0 0 7728 544
<< end >>
