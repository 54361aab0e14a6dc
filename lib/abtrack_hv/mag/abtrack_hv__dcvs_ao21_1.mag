magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< nwell >>
rect -36 438 3492 913
<< pwell >>
rect 0 107 3456 352
<< mvnmos >>
rect 172 107 272 285
rect 766 107 866 285
rect 922 107 1022 285
rect 1246 107 1346 285
rect 1402 107 1502 285
rect 1630 107 1730 285
rect 1786 107 1886 285
rect 2110 107 2210 285
rect 2302 107 2402 285
rect 2458 107 2558 285
rect 2614 107 2714 285
rect 2782 107 2882 285
rect 2938 107 3038 285
rect 3094 107 3194 285
<< mvpmos >>
rect 172 592 272 727
rect 340 586 440 727
rect 606 586 706 727
rect 3094 592 3194 727
<< mvndiff >>
rect 30 247 172 285
rect 30 213 127 247
rect 161 213 172 247
rect 30 179 172 213
rect 30 145 127 179
rect 161 145 172 179
rect 30 107 172 145
rect 272 247 766 285
rect 272 213 438 247
rect 472 213 766 247
rect 272 179 766 213
rect 272 145 438 179
rect 472 145 766 179
rect 272 107 766 145
rect 866 247 922 285
rect 866 213 877 247
rect 911 213 922 247
rect 866 179 922 213
rect 866 145 877 179
rect 911 145 922 179
rect 866 107 922 145
rect 1022 247 1075 285
rect 1022 213 1033 247
rect 1067 213 1075 247
rect 1022 179 1075 213
rect 1022 145 1033 179
rect 1067 145 1075 179
rect 1022 107 1075 145
rect 1135 247 1246 285
rect 1135 213 1143 247
rect 1177 213 1246 247
rect 1135 179 1246 213
rect 1135 145 1143 179
rect 1177 145 1246 179
rect 1135 107 1246 145
rect 1346 247 1402 285
rect 1346 213 1357 247
rect 1391 213 1402 247
rect 1346 179 1402 213
rect 1346 145 1357 179
rect 1391 145 1402 179
rect 1346 107 1402 145
rect 1502 247 1630 285
rect 1502 213 1513 247
rect 1547 213 1630 247
rect 1502 179 1630 213
rect 1502 145 1513 179
rect 1547 145 1630 179
rect 1502 107 1630 145
rect 1730 247 1786 285
rect 1730 213 1741 247
rect 1775 213 1786 247
rect 1730 179 1786 213
rect 1730 145 1741 179
rect 1775 145 1786 179
rect 1730 107 1786 145
rect 1886 247 1939 285
rect 1886 213 1897 247
rect 1931 213 1939 247
rect 1886 179 1939 213
rect 1886 145 1897 179
rect 1931 145 1939 179
rect 1886 107 1939 145
rect 1999 247 2110 285
rect 1999 213 2007 247
rect 2041 213 2110 247
rect 1999 179 2110 213
rect 1999 145 2007 179
rect 2041 145 2110 179
rect 1999 107 2110 145
rect 2210 247 2302 285
rect 2210 213 2221 247
rect 2255 213 2302 247
rect 2210 179 2302 213
rect 2210 145 2221 179
rect 2255 145 2302 179
rect 2210 107 2302 145
rect 2402 247 2458 285
rect 2402 213 2413 247
rect 2447 213 2458 247
rect 2402 179 2458 213
rect 2402 145 2413 179
rect 2447 145 2458 179
rect 2402 107 2458 145
rect 2558 247 2614 285
rect 2558 213 2569 247
rect 2603 213 2614 247
rect 2558 179 2614 213
rect 2558 145 2569 179
rect 2603 145 2614 179
rect 2558 107 2614 145
rect 2714 247 2782 285
rect 2714 213 2725 247
rect 2759 213 2782 247
rect 2714 179 2782 213
rect 2714 145 2725 179
rect 2759 145 2782 179
rect 2714 107 2782 145
rect 2882 247 2938 285
rect 2882 213 2893 247
rect 2927 213 2938 247
rect 2882 179 2938 213
rect 2882 145 2893 179
rect 2927 145 2938 179
rect 2882 107 2938 145
rect 3038 247 3094 285
rect 3038 213 3049 247
rect 3083 213 3094 247
rect 3038 179 3094 213
rect 3038 145 3049 179
rect 3083 145 3094 179
rect 3038 107 3094 145
rect 3194 247 3337 285
rect 3194 213 3295 247
rect 3329 213 3337 247
rect 3194 179 3337 213
rect 3194 145 3295 179
rect 3329 145 3337 179
rect 3194 107 3337 145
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
rect 287 586 340 592
rect 440 708 493 727
rect 440 674 451 708
rect 485 674 493 708
rect 440 640 493 674
rect 440 606 451 640
rect 485 606 493 640
rect 440 586 493 606
rect 553 708 606 727
rect 553 674 561 708
rect 595 674 606 708
rect 553 640 606 674
rect 553 606 561 640
rect 595 606 606 640
rect 553 586 606 606
rect 706 708 759 727
rect 706 674 717 708
rect 751 674 759 708
rect 706 640 759 674
rect 706 606 717 640
rect 751 606 759 640
rect 706 586 759 606
rect 819 711 3094 727
rect 819 677 827 711
rect 861 677 3094 711
rect 819 643 3094 677
rect 819 609 827 643
rect 861 609 3094 643
rect 819 592 3094 609
rect 3194 711 3337 727
rect 3194 677 3295 711
rect 3329 677 3337 711
rect 3194 643 3337 677
rect 3194 609 3295 643
rect 3329 609 3337 643
rect 3194 592 3337 609
<< mvndiffc >>
rect 127 213 161 247
rect 127 145 161 179
rect 438 213 472 247
rect 438 145 472 179
rect 877 213 911 247
rect 877 145 911 179
rect 1033 213 1067 247
rect 1033 145 1067 179
rect 1143 213 1177 247
rect 1143 145 1177 179
rect 1357 213 1391 247
rect 1357 145 1391 179
rect 1513 213 1547 247
rect 1513 145 1547 179
rect 1741 213 1775 247
rect 1741 145 1775 179
rect 1897 213 1931 247
rect 1897 145 1931 179
rect 2007 213 2041 247
rect 2007 145 2041 179
rect 2221 213 2255 247
rect 2221 145 2255 179
rect 2413 213 2447 247
rect 2413 145 2447 179
rect 2569 213 2603 247
rect 2569 145 2603 179
rect 2725 213 2759 247
rect 2725 145 2759 179
rect 2893 213 2927 247
rect 2893 145 2927 179
rect 3049 213 3083 247
rect 3049 145 3083 179
rect 3295 213 3329 247
rect 3295 145 3329 179
<< mvpdiffc >>
rect 127 677 161 711
rect 127 609 161 643
rect 295 677 329 711
rect 295 609 329 643
rect 451 674 485 708
rect 451 606 485 640
rect 561 674 595 708
rect 561 606 595 640
rect 717 674 751 708
rect 717 606 751 640
rect 827 677 861 711
rect 827 609 861 643
rect 3295 677 3329 711
rect 3295 609 3329 643
<< poly >>
rect 172 727 272 753
rect 340 727 440 753
rect 606 727 706 753
rect 3094 727 3194 753
rect 172 424 272 592
rect 172 390 205 424
rect 239 390 272 424
rect 172 285 272 390
rect 340 424 440 586
rect 340 390 373 424
rect 407 390 440 424
rect 340 374 440 390
rect 606 424 706 586
rect 606 390 639 424
rect 673 390 706 424
rect 606 374 706 390
rect 766 424 866 440
rect 766 390 799 424
rect 833 390 866 424
rect 766 285 866 390
rect 922 424 1022 440
rect 922 390 955 424
rect 989 390 1022 424
rect 922 285 1022 390
rect 1246 424 1346 440
rect 1246 390 1279 424
rect 1313 390 1346 424
rect 1246 285 1346 390
rect 1402 424 1502 440
rect 1402 390 1435 424
rect 1469 390 1502 424
rect 1402 285 1502 390
rect 1630 424 1730 440
rect 1630 390 1663 424
rect 1697 390 1730 424
rect 1630 285 1730 390
rect 1786 424 1886 440
rect 1786 390 1819 424
rect 1853 390 1886 424
rect 1786 285 1886 390
rect 2110 424 2210 440
rect 2110 390 2143 424
rect 2177 390 2210 424
rect 2110 285 2210 390
rect 2302 424 2402 440
rect 2302 390 2335 424
rect 2369 390 2402 424
rect 2302 285 2402 390
rect 2458 424 2558 440
rect 2458 390 2491 424
rect 2525 390 2558 424
rect 2458 285 2558 390
rect 2614 424 2714 440
rect 2614 390 2647 424
rect 2681 390 2714 424
rect 2614 285 2714 390
rect 2782 424 2882 440
rect 2782 390 2815 424
rect 2849 390 2882 424
rect 2782 285 2882 390
rect 2938 424 3038 440
rect 2938 390 2971 424
rect 3005 390 3038 424
rect 2938 285 3038 390
rect 3094 424 3194 592
rect 3094 390 3127 424
rect 3161 390 3194 424
rect 3094 285 3194 390
rect 172 81 272 107
rect 766 81 866 107
rect 922 81 1022 107
rect 1246 81 1346 107
rect 1402 81 1502 107
rect 1630 81 1730 107
rect 1786 81 1886 107
rect 2110 81 2210 107
rect 2302 81 2402 107
rect 2458 81 2558 107
rect 2614 81 2714 107
rect 2782 81 2882 107
rect 2938 81 3038 107
rect 3094 81 3194 107
<< polycont >>
rect 205 390 239 424
rect 373 390 407 424
rect 639 390 673 424
rect 799 390 833 424
rect 955 390 989 424
rect 1279 390 1313 424
rect 1435 390 1469 424
rect 1663 390 1697 424
rect 1819 390 1853 424
rect 2143 390 2177 424
rect 2335 390 2369 424
rect 2491 390 2525 424
rect 2647 390 2681 424
rect 2815 390 2849 424
rect 2971 390 3005 424
rect 3127 390 3161 424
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
rect 3425 797 3456 831
rect 127 711 161 743
rect 127 643 161 677
rect 127 247 161 609
rect 295 711 329 797
rect 295 643 329 677
rect 295 576 329 609
rect 451 708 485 743
rect 451 640 485 674
rect 205 424 239 440
rect 205 350 239 390
rect 373 424 407 440
rect 451 424 485 606
rect 561 708 595 797
rect 561 640 595 674
rect 561 570 595 606
rect 717 708 751 743
rect 717 640 751 674
rect 639 424 673 440
rect 373 350 407 390
rect 639 374 673 390
rect 717 350 751 606
rect 827 711 861 797
rect 827 643 861 677
rect 827 576 861 609
rect 3295 711 3329 743
rect 3295 643 3329 677
rect 799 424 833 464
rect 799 374 833 390
rect 955 424 989 464
rect 955 374 989 390
rect 1279 424 1313 464
rect 1279 374 1313 390
rect 1435 424 1469 464
rect 1435 374 1469 390
rect 1663 424 1697 464
rect 1663 374 1697 390
rect 1819 424 1853 464
rect 1819 374 1853 390
rect 2143 424 2177 464
rect 2143 374 2177 390
rect 2335 424 2369 440
rect 2491 424 2525 440
rect 2335 350 2369 390
rect 127 179 161 213
rect 127 91 161 145
rect 438 247 472 301
rect 438 179 472 213
rect 438 17 472 145
rect 877 247 911 301
rect 877 202 911 213
rect 877 91 911 145
rect 1033 247 1067 301
rect 1033 179 1067 213
rect 1033 17 1067 145
rect 1143 247 1177 301
rect 1143 202 1177 213
rect 1143 91 1177 145
rect 1357 247 1391 316
rect 1357 179 1391 213
rect 1357 91 1391 145
rect 1513 247 1547 301
rect 1513 202 1547 213
rect 1513 91 1547 145
rect 1741 247 1775 316
rect 1741 179 1775 213
rect 1741 91 1775 145
rect 1897 247 1931 301
rect 1897 202 1931 213
rect 1897 91 1931 145
rect 2007 247 2041 301
rect 2007 179 2041 213
rect 2007 17 2041 145
rect 2221 247 2255 301
rect 2221 202 2255 213
rect 2221 91 2255 145
rect 2413 247 2447 390
rect 2491 350 2525 390
rect 2647 424 2681 464
rect 2647 374 2681 390
rect 2815 424 2849 464
rect 2971 424 3005 464
rect 2815 374 2849 390
rect 2413 179 2447 213
rect 2413 91 2447 145
rect 2569 247 2603 301
rect 2569 202 2603 213
rect 2569 91 2603 145
rect 2725 247 2759 301
rect 2725 179 2759 213
rect 2725 17 2759 145
rect 2893 247 2927 390
rect 2971 374 3005 390
rect 3127 424 3161 440
rect 3127 374 3161 390
rect 2893 179 2927 213
rect 2893 91 2927 145
rect 3049 247 3083 301
rect 3049 179 3083 213
rect 3049 17 3083 145
rect 3295 247 3329 609
rect 3295 179 3329 213
rect 3295 91 3329 145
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
rect 3425 -17 3456 17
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
rect 205 316 239 350
rect 451 390 485 424
rect 639 390 673 424
rect 373 316 407 350
rect 799 464 833 498
rect 955 464 989 498
rect 1279 464 1313 498
rect 1435 464 1469 498
rect 1663 464 1697 498
rect 1819 464 1853 498
rect 2143 464 2177 498
rect 2647 464 2681 498
rect 717 316 751 350
rect 1357 316 1391 350
rect 877 179 911 202
rect 877 168 911 179
rect 1143 179 1177 202
rect 1143 168 1177 179
rect 1741 316 1775 350
rect 2335 316 2369 350
rect 2413 390 2447 424
rect 1513 179 1547 202
rect 1513 168 1547 179
rect 1897 179 1931 202
rect 1897 168 1931 179
rect 2221 179 2255 202
rect 2221 168 2255 179
rect 2815 464 2849 498
rect 2971 464 3005 498
rect 2893 390 2927 424
rect 2491 316 2525 350
rect 2569 179 2603 202
rect 2569 168 2603 179
rect 3127 390 3161 424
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
<< metal1 >>
rect 0 831 3456 862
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
rect 3425 797 3456 831
rect 0 766 3456 797
rect 14 498 1001 504
rect 14 464 799 498
rect 833 464 955 498
rect 989 464 1001 498
rect 14 458 1001 464
rect 1029 498 1481 504
rect 1029 464 1279 498
rect 1313 464 1435 498
rect 1469 464 1481 498
rect 1029 458 1481 464
rect 1509 498 1865 504
rect 1509 464 1663 498
rect 1697 464 1819 498
rect 1853 464 1865 498
rect 1509 458 1865 464
rect 1893 498 2693 504
rect 1893 464 2143 498
rect 2177 464 2647 498
rect 2681 464 2693 498
rect 1893 458 2693 464
rect 2721 498 3017 504
rect 2721 464 2815 498
rect 2849 464 2971 498
rect 3005 464 3017 498
rect 2721 458 3017 464
rect 14 424 3173 430
rect 14 390 451 424
rect 485 390 639 424
rect 673 390 2413 424
rect 2447 390 2893 424
rect 2927 390 3127 424
rect 3161 390 3173 424
rect 14 384 3173 390
rect 14 350 1787 356
rect 14 316 205 350
rect 239 316 373 350
rect 407 316 717 350
rect 751 316 1357 350
rect 1391 316 1741 350
rect 1775 316 1787 350
rect 14 310 1787 316
rect 1815 350 2537 356
rect 1815 316 2335 350
rect 2369 316 2491 350
rect 2525 316 2537 350
rect 1815 310 2537 316
rect 14 202 1943 208
rect 14 168 877 202
rect 911 168 1143 202
rect 1177 168 1513 202
rect 1547 168 1897 202
rect 1931 168 1943 202
rect 14 162 1943 168
rect 1971 202 2615 208
rect 1971 168 2221 202
rect 2255 168 2569 202
rect 2603 168 2615 202
rect 1971 162 2615 168
rect 0 17 3456 48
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
rect 3425 -17 3456 17
rect 0 -48 3456 -17
<< labels >>
flabel locali s 2335 374 2369 440 0 FreeSans 200 0 0 0 A1
port 1 nsew
flabel locali s 1279 374 1313 440 0 FreeSans 200 0 0 0 A1_N
port 2 nsew
flabel locali s 2143 374 2177 440 0 FreeSans 200 0 0 0 A2
port 3 nsew
flabel locali s 1663 374 1697 440 0 FreeSans 200 0 0 0 A2_N
port 4 nsew
flabel locali s 2815 374 2849 440 0 FreeSans 200 0 0 0 B1
port 5 nsew
flabel locali s 799 374 833 440 0 FreeSans 200 0 0 0 B1_N
port 6 nsew
flabel metal1 s 0 -48 3456 48 0 FreeSans 200 0 0 0 VGND
port 7 nsew ground bidirectional abutment
flabel pwell s 20 107 60 147 0 FreeSans 200 0 0 0 VNB
port 8 nsew ground bidirectional
flabel nwell s 20 813 60 853 0 FreeSans 200 0 0 0 VPB
port 9 nsew power bidirectional
flabel metal1 s 0 766 3456 862 0 FreeSans 200 0 0 0 VPWR
port 10 nsew
flabel locali s 3295 91 3329 301 0 FreeSans 200 0 0 0 X
port 11 nsew
flabel locali s 127 91 161 301 0 FreeSans 200 0 0 0 X_N
port 12 nsew
<< properties >>
string FIXED_BBOX 0 0 3456 814
string LEFclass CORE
string LEFsite abtrack_hv_site
string LEFsymmetry X Y
string MASKHINTS_HVI -36 -70 3492 913
string MASKHINTS_HVNTM 0 70 3456 389
string MASKHINTS_NPC 0 370 3456 486
string MASKHINTS_NSDM 0 756 3456 872 0 82 3456 377
string MASKHINTS_PSDM 0 479 3456 752 0 -58 3456 58
<< end >>
