magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect -36 438 3684 913
<< pwell >>
rect 0 107 3648 352
<< mvnmos >>
rect 172 107 272 285
rect 766 107 866 285
rect 958 107 1058 285
rect 1114 107 1214 285
rect 1270 107 1370 285
rect 1438 107 1538 285
rect 1630 107 1730 285
rect 1786 107 1886 285
rect 1942 107 2042 285
rect 2098 107 2198 285
rect 2254 107 2354 285
rect 2410 107 2510 285
rect 2566 107 2666 285
rect 2722 107 2822 285
rect 2878 107 2978 285
rect 3034 107 3134 285
rect 3190 107 3290 285
rect 3346 107 3446 285
<< mvpmos >>
rect 172 592 272 727
rect 340 560 440 727
rect 606 560 706 727
rect 3346 592 3446 727
<< mvndiff >>
rect 30 247 172 285
rect 30 213 127 247
rect 161 213 172 247
rect 30 179 172 213
rect 30 145 127 179
rect 161 145 172 179
rect 30 107 172 145
rect 272 247 766 285
rect 272 213 516 247
rect 550 213 766 247
rect 272 179 766 213
rect 272 145 516 179
rect 550 145 766 179
rect 272 107 766 145
rect 866 247 958 285
rect 866 213 877 247
rect 911 213 958 247
rect 866 179 958 213
rect 866 145 877 179
rect 911 145 958 179
rect 866 107 958 145
rect 1058 247 1114 285
rect 1058 213 1069 247
rect 1103 213 1114 247
rect 1058 179 1114 213
rect 1058 145 1069 179
rect 1103 145 1114 179
rect 1058 107 1114 145
rect 1214 247 1270 285
rect 1214 213 1225 247
rect 1259 213 1270 247
rect 1214 179 1270 213
rect 1214 145 1225 179
rect 1259 145 1270 179
rect 1214 107 1270 145
rect 1370 247 1438 285
rect 1370 213 1381 247
rect 1415 213 1438 247
rect 1370 179 1438 213
rect 1370 145 1381 179
rect 1415 145 1438 179
rect 1370 107 1438 145
rect 1538 247 1630 285
rect 1538 213 1549 247
rect 1583 213 1630 247
rect 1538 179 1630 213
rect 1538 145 1549 179
rect 1583 145 1630 179
rect 1538 107 1630 145
rect 1730 247 1786 285
rect 1730 213 1741 247
rect 1775 213 1786 247
rect 1730 179 1786 213
rect 1730 145 1741 179
rect 1775 145 1786 179
rect 1730 107 1786 145
rect 1886 247 1942 285
rect 1886 213 1897 247
rect 1931 213 1942 247
rect 1886 179 1942 213
rect 1886 145 1897 179
rect 1931 145 1942 179
rect 1886 107 1942 145
rect 2042 247 2098 285
rect 2042 213 2053 247
rect 2087 213 2098 247
rect 2042 179 2098 213
rect 2042 145 2053 179
rect 2087 145 2098 179
rect 2042 107 2098 145
rect 2198 247 2254 285
rect 2198 213 2209 247
rect 2243 213 2254 247
rect 2198 179 2254 213
rect 2198 145 2209 179
rect 2243 145 2254 179
rect 2198 107 2254 145
rect 2354 247 2410 285
rect 2354 213 2365 247
rect 2399 213 2410 247
rect 2354 179 2410 213
rect 2354 145 2365 179
rect 2399 145 2410 179
rect 2354 107 2410 145
rect 2510 247 2566 285
rect 2510 213 2521 247
rect 2555 213 2566 247
rect 2510 179 2566 213
rect 2510 145 2521 179
rect 2555 145 2566 179
rect 2510 107 2566 145
rect 2666 247 2722 285
rect 2666 213 2677 247
rect 2711 213 2722 247
rect 2666 179 2722 213
rect 2666 145 2677 179
rect 2711 145 2722 179
rect 2666 107 2722 145
rect 2822 247 2878 285
rect 2822 213 2833 247
rect 2867 213 2878 247
rect 2822 179 2878 213
rect 2822 145 2833 179
rect 2867 145 2878 179
rect 2822 107 2878 145
rect 2978 247 3034 285
rect 2978 213 2989 247
rect 3023 213 3034 247
rect 2978 179 3034 213
rect 2978 145 2989 179
rect 3023 145 3034 179
rect 2978 107 3034 145
rect 3134 247 3190 285
rect 3134 213 3145 247
rect 3179 213 3190 247
rect 3134 179 3190 213
rect 3134 145 3145 179
rect 3179 145 3190 179
rect 3134 107 3190 145
rect 3290 247 3346 285
rect 3290 213 3301 247
rect 3335 213 3346 247
rect 3290 179 3346 213
rect 3290 145 3301 179
rect 3335 145 3346 179
rect 3290 107 3346 145
rect 3446 247 3529 285
rect 3446 213 3487 247
rect 3521 213 3529 247
rect 3446 179 3529 213
rect 3446 145 3487 179
rect 3521 145 3529 179
rect 3446 107 3529 145
<< mvpdiff >>
rect 30 711 172 727
rect 30 677 127 711
rect 161 677 172 711
rect 30 643 172 677
rect 30 609 127 643
rect 161 609 172 643
rect 30 592 172 609
rect 272 711 340 727
rect 272 677 295 711
rect 329 677 340 711
rect 272 643 340 677
rect 272 609 295 643
rect 329 609 340 643
rect 272 592 340 609
rect 287 560 340 592
rect 440 695 493 727
rect 440 661 451 695
rect 485 661 493 695
rect 440 627 493 661
rect 440 593 451 627
rect 485 593 493 627
rect 440 560 493 593
rect 553 695 606 727
rect 553 661 561 695
rect 595 661 606 695
rect 553 627 606 661
rect 553 593 561 627
rect 595 593 606 627
rect 553 560 606 593
rect 706 695 759 727
rect 706 661 717 695
rect 751 661 759 695
rect 706 627 759 661
rect 706 593 717 627
rect 751 593 759 627
rect 706 560 759 593
rect 819 711 3346 727
rect 819 677 2667 711
rect 2701 677 3346 711
rect 819 643 3346 677
rect 819 609 2667 643
rect 2701 609 3346 643
rect 819 592 3346 609
rect 3446 711 3529 727
rect 3446 677 3487 711
rect 3521 677 3529 711
rect 3446 643 3529 677
rect 3446 609 3487 643
rect 3521 609 3529 643
rect 3446 592 3529 609
<< mvndiffc >>
rect 127 213 161 247
rect 127 145 161 179
rect 516 213 550 247
rect 516 145 550 179
rect 877 213 911 247
rect 877 145 911 179
rect 1069 213 1103 247
rect 1069 145 1103 179
rect 1225 213 1259 247
rect 1225 145 1259 179
rect 1381 213 1415 247
rect 1381 145 1415 179
rect 1549 213 1583 247
rect 1549 145 1583 179
rect 1741 213 1775 247
rect 1741 145 1775 179
rect 1897 213 1931 247
rect 1897 145 1931 179
rect 2053 213 2087 247
rect 2053 145 2087 179
rect 2209 213 2243 247
rect 2209 145 2243 179
rect 2365 213 2399 247
rect 2365 145 2399 179
rect 2521 213 2555 247
rect 2521 145 2555 179
rect 2677 213 2711 247
rect 2677 145 2711 179
rect 2833 213 2867 247
rect 2833 145 2867 179
rect 2989 213 3023 247
rect 2989 145 3023 179
rect 3145 213 3179 247
rect 3145 145 3179 179
rect 3301 213 3335 247
rect 3301 145 3335 179
rect 3487 213 3521 247
rect 3487 145 3521 179
<< mvpdiffc >>
rect 127 677 161 711
rect 127 609 161 643
rect 295 677 329 711
rect 295 609 329 643
rect 451 661 485 695
rect 451 593 485 627
rect 561 661 595 695
rect 561 593 595 627
rect 717 661 751 695
rect 717 593 751 627
rect 2667 677 2701 711
rect 2667 609 2701 643
rect 3487 677 3521 711
rect 3487 609 3521 643
<< poly >>
rect 172 727 272 753
rect 340 727 440 753
rect 606 727 706 753
rect 3346 727 3446 753
rect 172 424 272 592
rect 172 390 205 424
rect 239 390 272 424
rect 172 285 272 390
rect 340 424 440 560
rect 340 390 373 424
rect 407 390 440 424
rect 340 374 440 390
rect 606 424 706 560
rect 606 390 639 424
rect 673 390 706 424
rect 606 374 706 390
rect 766 424 866 440
rect 766 390 799 424
rect 833 390 866 424
rect 766 285 866 390
rect 958 424 1058 440
rect 958 390 991 424
rect 1025 390 1058 424
rect 958 285 1058 390
rect 1114 424 1214 440
rect 1114 390 1147 424
rect 1181 390 1214 424
rect 1114 285 1214 390
rect 1270 424 1370 440
rect 1270 390 1303 424
rect 1337 390 1370 424
rect 1270 285 1370 390
rect 1438 424 1538 440
rect 1438 390 1471 424
rect 1505 390 1538 424
rect 1438 285 1538 390
rect 1630 424 1730 440
rect 1630 390 1663 424
rect 1697 390 1730 424
rect 1630 285 1730 390
rect 1786 424 1886 440
rect 1786 390 1819 424
rect 1853 390 1886 424
rect 1786 285 1886 390
rect 1942 424 2042 440
rect 1942 390 1975 424
rect 2009 390 2042 424
rect 1942 285 2042 390
rect 2098 424 2198 440
rect 2098 390 2131 424
rect 2165 390 2198 424
rect 2098 285 2198 390
rect 2254 424 2354 440
rect 2254 390 2287 424
rect 2321 390 2354 424
rect 2254 285 2354 390
rect 2410 424 2510 440
rect 2410 390 2443 424
rect 2477 390 2510 424
rect 2410 285 2510 390
rect 2566 424 2666 440
rect 2566 390 2599 424
rect 2633 390 2666 424
rect 2566 285 2666 390
rect 2722 424 2822 440
rect 2722 390 2755 424
rect 2789 390 2822 424
rect 2722 285 2822 390
rect 2878 424 2978 440
rect 2878 390 2911 424
rect 2945 390 2978 424
rect 2878 285 2978 390
rect 3034 424 3134 440
rect 3034 390 3067 424
rect 3101 390 3134 424
rect 3034 285 3134 390
rect 3190 424 3290 440
rect 3190 390 3223 424
rect 3257 390 3290 424
rect 3190 285 3290 390
rect 3346 424 3446 592
rect 3346 390 3379 424
rect 3413 390 3446 424
rect 3346 285 3446 390
rect 172 81 272 107
rect 766 81 866 107
rect 958 81 1058 107
rect 1114 81 1214 107
rect 1270 81 1370 107
rect 1438 81 1538 107
rect 1630 81 1730 107
rect 1786 81 1886 107
rect 1942 81 2042 107
rect 2098 81 2198 107
rect 2254 81 2354 107
rect 2410 81 2510 107
rect 2566 81 2666 107
rect 2722 81 2822 107
rect 2878 81 2978 107
rect 3034 81 3134 107
rect 3190 81 3290 107
rect 3346 81 3446 107
<< polycont >>
rect 205 390 239 424
rect 373 390 407 424
rect 639 390 673 424
rect 799 390 833 424
rect 991 390 1025 424
rect 1147 390 1181 424
rect 1303 390 1337 424
rect 1471 390 1505 424
rect 1663 390 1697 424
rect 1819 390 1853 424
rect 1975 390 2009 424
rect 2131 390 2165 424
rect 2287 390 2321 424
rect 2443 390 2477 424
rect 2599 390 2633 424
rect 2755 390 2789 424
rect 2911 390 2945 424
rect 3067 390 3101 424
rect 3223 390 3257 424
rect 3379 390 3413 424
<< locali >>
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 319 831
rect 353 797 415 831
rect 449 797 511 831
rect 545 797 607 831
rect 641 797 703 831
rect 737 797 799 831
rect 833 797 895 831
rect 929 797 991 831
rect 1025 797 1087 831
rect 1121 797 1183 831
rect 1217 797 1279 831
rect 1313 797 1375 831
rect 1409 797 1471 831
rect 1505 797 1567 831
rect 1601 797 1663 831
rect 1697 797 1759 831
rect 1793 797 1855 831
rect 1889 797 1951 831
rect 1985 797 2047 831
rect 2081 797 2143 831
rect 2177 797 2239 831
rect 2273 797 2335 831
rect 2369 797 2431 831
rect 2465 797 2527 831
rect 2561 797 2623 831
rect 2657 797 2719 831
rect 2753 797 2815 831
rect 2849 797 2911 831
rect 2945 797 3007 831
rect 3041 797 3103 831
rect 3137 797 3199 831
rect 3233 797 3295 831
rect 3329 797 3391 831
rect 3425 797 3487 831
rect 3521 797 3583 831
rect 3617 797 3648 831
rect 127 711 161 743
rect 127 643 161 677
rect 127 247 161 609
rect 295 711 329 797
rect 295 643 329 677
rect 295 576 329 609
rect 451 695 485 743
rect 451 627 485 661
rect 205 424 239 440
rect 205 276 239 390
rect 373 424 407 440
rect 373 276 407 390
rect 451 350 485 593
rect 561 695 595 797
rect 561 627 595 661
rect 561 544 595 593
rect 717 695 751 743
rect 717 627 751 661
rect 2667 711 2701 797
rect 639 424 673 440
rect 639 350 673 390
rect 516 247 550 301
rect 127 179 161 213
rect 127 91 161 145
rect 717 276 751 593
rect 799 424 833 440
rect 799 374 833 390
rect 991 424 1025 538
rect 991 374 1025 390
rect 1147 424 1181 538
rect 1147 374 1181 390
rect 1303 424 1337 440
rect 1303 374 1337 390
rect 1471 424 1505 612
rect 1471 374 1505 390
rect 1663 424 1697 464
rect 1663 374 1697 390
rect 1819 424 1853 464
rect 1819 374 1853 390
rect 1975 424 2009 612
rect 1975 374 2009 390
rect 2131 424 2165 612
rect 2131 374 2165 390
rect 2287 424 2321 538
rect 2287 374 2321 390
rect 2443 424 2477 538
rect 2443 374 2477 390
rect 2599 424 2633 612
rect 2667 643 2701 677
rect 2667 576 2701 609
rect 3487 711 3521 743
rect 3487 643 3521 677
rect 2599 374 2633 390
rect 2755 424 2789 440
rect 2755 374 2789 390
rect 2911 424 2945 464
rect 2911 374 2945 390
rect 3067 424 3101 464
rect 3067 374 3101 390
rect 3223 424 3257 440
rect 3223 374 3257 390
rect 3379 424 3413 440
rect 3379 350 3413 390
rect 877 247 911 301
rect 516 179 550 213
rect 516 17 550 145
rect 877 202 911 213
rect 877 91 911 145
rect 1069 276 1103 301
rect 1069 179 1103 213
rect 1069 91 1103 145
rect 1225 247 1259 301
rect 1225 202 1259 213
rect 1225 91 1259 145
rect 1381 247 1415 301
rect 1381 179 1415 213
rect 1381 17 1415 145
rect 1549 247 1583 301
rect 1549 202 1583 213
rect 1549 91 1583 145
rect 1741 276 1775 301
rect 1741 179 1775 213
rect 1741 91 1775 145
rect 1897 247 1931 301
rect 1897 202 1931 213
rect 1897 91 1931 145
rect 2053 247 2087 301
rect 2053 179 2087 213
rect 2053 17 2087 145
rect 2209 247 2243 301
rect 2209 202 2243 213
rect 2209 91 2243 145
rect 2365 247 2399 316
rect 2365 179 2399 213
rect 2365 91 2399 145
rect 2521 247 2555 301
rect 2521 202 2555 213
rect 2521 91 2555 145
rect 2677 247 2711 301
rect 2677 179 2711 213
rect 2677 17 2711 145
rect 2833 247 2867 301
rect 2833 202 2867 213
rect 2833 91 2867 145
rect 2989 247 3023 316
rect 2989 179 3023 213
rect 2989 91 3023 145
rect 3145 247 3179 301
rect 3145 202 3179 213
rect 3145 91 3179 145
rect 3301 247 3335 301
rect 3301 179 3335 213
rect 3301 17 3335 145
rect 3487 247 3521 609
rect 3487 179 3521 213
rect 3487 91 3521 145
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 703 17
rect 737 -17 799 17
rect 833 -17 895 17
rect 929 -17 991 17
rect 1025 -17 1087 17
rect 1121 -17 1183 17
rect 1217 -17 1279 17
rect 1313 -17 1375 17
rect 1409 -17 1471 17
rect 1505 -17 1567 17
rect 1601 -17 1663 17
rect 1697 -17 1759 17
rect 1793 -17 1855 17
rect 1889 -17 1951 17
rect 1985 -17 2047 17
rect 2081 -17 2143 17
rect 2177 -17 2239 17
rect 2273 -17 2335 17
rect 2369 -17 2431 17
rect 2465 -17 2527 17
rect 2561 -17 2623 17
rect 2657 -17 2719 17
rect 2753 -17 2815 17
rect 2849 -17 2911 17
rect 2945 -17 3007 17
rect 3041 -17 3103 17
rect 3137 -17 3199 17
rect 3233 -17 3295 17
rect 3329 -17 3391 17
rect 3425 -17 3487 17
rect 3521 -17 3583 17
rect 3617 -17 3648 17
<< viali >>
rect 31 797 65 831
rect 127 797 161 831
rect 223 797 257 831
rect 319 797 353 831
rect 415 797 449 831
rect 511 797 545 831
rect 607 797 641 831
rect 703 797 737 831
rect 799 797 833 831
rect 895 797 929 831
rect 991 797 1025 831
rect 1087 797 1121 831
rect 1183 797 1217 831
rect 1279 797 1313 831
rect 1375 797 1409 831
rect 1471 797 1505 831
rect 1567 797 1601 831
rect 1663 797 1697 831
rect 1759 797 1793 831
rect 1855 797 1889 831
rect 1951 797 1985 831
rect 2047 797 2081 831
rect 2143 797 2177 831
rect 2239 797 2273 831
rect 2335 797 2369 831
rect 2431 797 2465 831
rect 2527 797 2561 831
rect 2623 797 2657 831
rect 2719 797 2753 831
rect 2815 797 2849 831
rect 2911 797 2945 831
rect 3007 797 3041 831
rect 3103 797 3137 831
rect 3199 797 3233 831
rect 3295 797 3329 831
rect 3391 797 3425 831
rect 3487 797 3521 831
rect 3583 797 3617 831
rect 205 242 239 276
rect 451 316 485 350
rect 639 316 673 350
rect 373 242 407 276
rect 1471 612 1505 646
rect 991 538 1025 572
rect 799 390 833 424
rect 1147 538 1181 572
rect 1303 390 1337 424
rect 1975 612 2009 646
rect 1663 464 1697 498
rect 1819 464 1853 498
rect 2131 612 2165 646
rect 2599 612 2633 646
rect 2287 538 2321 572
rect 2443 538 2477 572
rect 2911 464 2945 498
rect 2755 390 2789 424
rect 3067 464 3101 498
rect 3223 390 3257 424
rect 2365 316 2399 350
rect 717 242 751 276
rect 877 179 911 202
rect 877 168 911 179
rect 1069 247 1103 276
rect 1069 242 1103 247
rect 1225 179 1259 202
rect 1225 168 1259 179
rect 1549 179 1583 202
rect 1549 168 1583 179
rect 1741 247 1775 276
rect 1741 242 1775 247
rect 1897 179 1931 202
rect 1897 168 1931 179
rect 2209 179 2243 202
rect 2209 168 2243 179
rect 2989 316 3023 350
rect 3379 316 3413 350
rect 2521 179 2555 202
rect 2521 168 2555 179
rect 2833 179 2867 202
rect 2833 168 2867 179
rect 3145 179 3179 202
rect 3145 168 3179 179
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
rect 415 -17 449 17
rect 511 -17 545 17
rect 607 -17 641 17
rect 703 -17 737 17
rect 799 -17 833 17
rect 895 -17 929 17
rect 991 -17 1025 17
rect 1087 -17 1121 17
rect 1183 -17 1217 17
rect 1279 -17 1313 17
rect 1375 -17 1409 17
rect 1471 -17 1505 17
rect 1567 -17 1601 17
rect 1663 -17 1697 17
rect 1759 -17 1793 17
rect 1855 -17 1889 17
rect 1951 -17 1985 17
rect 2047 -17 2081 17
rect 2143 -17 2177 17
rect 2239 -17 2273 17
rect 2335 -17 2369 17
rect 2431 -17 2465 17
rect 2527 -17 2561 17
rect 2623 -17 2657 17
rect 2719 -17 2753 17
rect 2815 -17 2849 17
rect 2911 -17 2945 17
rect 3007 -17 3041 17
rect 3103 -17 3137 17
rect 3199 -17 3233 17
rect 3295 -17 3329 17
rect 3391 -17 3425 17
rect 3487 -17 3521 17
rect 3583 -17 3617 17
<< metal1 >>
rect 0 831 3648 862
rect 0 797 31 831
rect 65 797 127 831
rect 161 797 223 831
rect 257 797 319 831
rect 353 797 415 831
rect 449 797 511 831
rect 545 797 607 831
rect 641 797 703 831
rect 737 797 799 831
rect 833 797 895 831
rect 929 797 991 831
rect 1025 797 1087 831
rect 1121 797 1183 831
rect 1217 797 1279 831
rect 1313 797 1375 831
rect 1409 797 1471 831
rect 1505 797 1567 831
rect 1601 797 1663 831
rect 1697 797 1759 831
rect 1793 797 1855 831
rect 1889 797 1951 831
rect 1985 797 2047 831
rect 2081 797 2143 831
rect 2177 797 2239 831
rect 2273 797 2335 831
rect 2369 797 2431 831
rect 2465 797 2527 831
rect 2561 797 2623 831
rect 2657 797 2719 831
rect 2753 797 2815 831
rect 2849 797 2911 831
rect 2945 797 3007 831
rect 3041 797 3103 831
rect 3137 797 3199 831
rect 3233 797 3295 831
rect 3329 797 3391 831
rect 3425 797 3487 831
rect 3521 797 3583 831
rect 3617 797 3648 831
rect 0 766 3648 797
rect 14 646 2645 652
rect 14 612 1471 646
rect 1505 612 1975 646
rect 2009 612 2131 646
rect 2165 612 2599 646
rect 2633 612 2645 646
rect 14 606 2645 612
rect 14 572 2489 578
rect 14 538 991 572
rect 1025 538 1147 572
rect 1181 538 2287 572
rect 2321 538 2443 572
rect 2477 538 2489 572
rect 14 532 2489 538
rect 14 498 3113 504
rect 14 464 1663 498
rect 1697 464 1819 498
rect 1853 464 2911 498
rect 2945 464 3067 498
rect 3101 464 3113 498
rect 14 458 3113 464
rect 14 424 3269 430
rect 14 390 799 424
rect 833 390 1303 424
rect 1337 390 2755 424
rect 2789 390 3223 424
rect 3257 390 3269 424
rect 14 384 3269 390
rect 14 350 3425 356
rect 14 316 451 350
rect 485 316 639 350
rect 673 316 2365 350
rect 2399 316 2989 350
rect 3023 316 3379 350
rect 3413 316 3425 350
rect 14 310 3425 316
rect 14 276 1787 282
rect 14 242 205 276
rect 239 242 373 276
rect 407 242 717 276
rect 751 242 1069 276
rect 1103 242 1741 276
rect 1775 242 1787 276
rect 14 236 1787 242
rect 14 202 1271 208
rect 14 168 877 202
rect 911 168 1225 202
rect 1259 168 1271 202
rect 14 162 1271 168
rect 1299 202 1943 208
rect 1299 168 1549 202
rect 1583 168 1897 202
rect 1931 168 1943 202
rect 1299 162 1943 168
rect 1971 202 2567 208
rect 1971 168 2209 202
rect 2243 168 2521 202
rect 2555 168 2567 202
rect 1971 162 2567 168
rect 2595 202 3191 208
rect 2595 168 2833 202
rect 2867 168 3145 202
rect 3179 168 3191 202
rect 2595 162 3191 168
rect 0 17 3648 48
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 703 17
rect 737 -17 799 17
rect 833 -17 895 17
rect 929 -17 991 17
rect 1025 -17 1087 17
rect 1121 -17 1183 17
rect 1217 -17 1279 17
rect 1313 -17 1375 17
rect 1409 -17 1471 17
rect 1505 -17 1567 17
rect 1601 -17 1663 17
rect 1697 -17 1759 17
rect 1793 -17 1855 17
rect 1889 -17 1951 17
rect 1985 -17 2047 17
rect 2081 -17 2143 17
rect 2177 -17 2239 17
rect 2273 -17 2335 17
rect 2369 -17 2431 17
rect 2465 -17 2527 17
rect 2561 -17 2623 17
rect 2657 -17 2719 17
rect 2753 -17 2815 17
rect 2849 -17 2911 17
rect 2945 -17 3007 17
rect 3041 -17 3103 17
rect 3137 -17 3199 17
rect 3233 -17 3295 17
rect 3329 -17 3391 17
rect 3425 -17 3487 17
rect 3521 -17 3583 17
rect 3617 -17 3648 17
rect 0 -48 3648 -17
<< labels >>
flabel locali s 991 374 1025 440 0 FreeSans 200 0 0 0 A
port 1 nsew
flabel locali s 1663 374 1697 440 0 FreeSans 200 0 0 0 A_N
port 2 nsew
flabel locali s 1471 374 1505 440 0 FreeSans 200 0 0 0 B
port 3 nsew
flabel locali s 799 374 833 390 0 FreeSans 200 0 0 0 B_N
port 4 nsew
flabel metal1 s 0 -48 3648 48 0 FreeSans 200 0 0 0 VGND
port 5 nsew ground bidirectional abutment
flabel pwell s 20 107 60 147 0 FreeSans 200 0 0 0 VNB
port 6 nsew ground bidirectional
flabel nwell s 20 813 60 853 0 FreeSans 200 0 0 0 VPB
port 7 nsew power bidirectional
flabel metal1 s 0 766 3648 862 0 FreeSans 200 0 0 0 VPWR
port 8 nsew
flabel locali s 127 91 161 301 0 FreeSans 200 0 0 0 X
port 9 nsew
flabel locali s 3487 91 3521 301 0 FreeSans 200 0 0 0 X_N
port 10 nsew
<< properties >>
string FIXED_BBOX 0 0 3648 814
string LEFclass CORE
string LEFsite abtrack_hv_site
string LEFsymmetry X Y
string MASKHINTS_HVI -36 -70 3684 913
string MASKHINTS_HVNTM 0 70 3648 389
string MASKHINTS_NPC 0 370 3648 486
string MASKHINTS_NSDM 0 756 3648 872 0 82 3648 377
string MASKHINTS_PSDM 0 479 3648 752 0 -58 3648 58
<< end >>
