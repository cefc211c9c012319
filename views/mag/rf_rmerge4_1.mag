magic
tech sky130A
magscale 1 2
timestamp 1766102400
<< nwell >>
rect -38 261 2154 582
<< pwell >>
rect 0 0 2116 261
<< scnmos >>
rect 92 47 122 151
rect 188 47 218 151
rect 365 47 395 151
rect 484 47 514 151
rect 580 47 610 151
rect 676 47 706 131
rect 908 47 938 131
rect 1140 47 1170 131
rect 1236 47 1266 131
rect 1468 47 1498 131
rect 1564 47 1594 131
<< scpmoshvt >>
rect 1468 369 1498 497
rect 1564 369 1594 497
rect 1660 369 1690 497
rect 1756 369 1786 497
rect 1852 369 1882 497
rect 1948 369 1978 497
rect 188 379 218 497
rect 330 413 430 497
rect 676 413 706 497
rect 908 413 938 497
rect 1140 413 1170 497
rect 1236 413 1266 497
<< ndiff >>
rect 30 47 92 85
rect 122 47 188 85
rect 218 47 365 85
rect 395 47 484 85
rect 514 47 580 85
rect 610 47 676 85
rect 706 47 768 85
rect 846 47 908 85
rect 938 47 1000 85
rect 1078 47 1140 85
rect 1170 47 1236 131
rect 1266 47 1328 85
rect 1406 47 1468 85
rect 1498 47 1564 85
rect 1594 47 1656 85
rect 30 85 42 119
rect 76 85 92 119
rect 122 85 138 119
rect 172 85 188 119
rect 218 85 274 119
rect 308 85 365 119
rect 395 85 422 119
rect 456 85 484 119
rect 514 85 530 119
rect 564 85 580 119
rect 610 85 626 119
rect 660 85 676 119
rect 706 85 722 119
rect 756 85 768 119
rect 846 85 858 119
rect 892 85 908 119
rect 938 85 954 119
rect 988 85 1000 119
rect 1078 85 1090 119
rect 1124 85 1140 119
rect 1266 85 1282 119
rect 1316 85 1328 119
rect 1406 85 1418 119
rect 1452 85 1468 119
rect 1498 85 1514 119
rect 1548 85 1564 119
rect 1594 85 1610 119
rect 1644 85 1656 119
rect 30 119 92 151
rect 122 119 188 151
rect 218 119 365 151
rect 395 119 484 151
rect 514 119 580 151
rect 610 119 676 131
rect 706 119 768 131
rect 846 119 908 131
rect 938 119 1000 131
rect 1078 119 1140 131
rect 1266 119 1328 131
rect 1406 119 1468 131
rect 1498 119 1564 131
rect 1594 119 1656 131
rect 610 131 661 151
<< pdiff >>
rect 1406 369 1468 425
rect 1498 369 1564 497
rect 1594 369 1660 425
rect 1690 369 1756 497
rect 1786 369 1852 425
rect 1882 369 1948 497
rect 1978 369 2040 425
rect 126 379 188 425
rect 218 379 315 413
rect 218 413 330 425
rect 430 413 492 425
rect 614 413 676 425
rect 706 413 768 425
rect 846 413 908 425
rect 938 413 1000 425
rect 1078 413 1140 425
rect 1170 413 1236 425
rect 1266 413 1328 425
rect 126 425 138 459
rect 172 425 188 459
rect 218 425 257 459
rect 291 425 330 459
rect 430 425 446 459
rect 480 425 492 459
rect 614 425 626 459
rect 660 425 676 459
rect 706 425 722 459
rect 756 425 768 459
rect 846 425 858 459
rect 892 425 908 459
rect 938 425 954 459
rect 988 425 1000 459
rect 1078 425 1090 459
rect 1124 425 1140 459
rect 1170 425 1186 459
rect 1220 425 1236 459
rect 1266 425 1282 459
rect 1316 425 1328 459
rect 1406 425 1418 459
rect 1452 425 1468 459
rect 1594 425 1610 459
rect 1644 425 1660 459
rect 1786 425 1802 459
rect 1836 425 1852 459
rect 1978 425 1994 459
rect 2028 425 2040 459
rect 126 459 188 497
rect 218 459 330 497
rect 430 459 492 497
rect 614 459 676 497
rect 706 459 768 497
rect 846 459 908 497
rect 938 459 1000 497
rect 1078 459 1140 497
rect 1170 459 1236 497
rect 1266 459 1328 497
rect 1406 459 1468 497
rect 1594 459 1660 497
rect 1786 459 1852 497
rect 1978 459 2040 497
<< ndiffc >>
rect 42 85 76 119
rect 138 85 172 119
rect 274 85 308 119
rect 422 85 456 119
rect 530 85 564 119
rect 626 85 660 119
rect 722 85 756 119
rect 858 85 892 119
rect 954 85 988 119
rect 1090 85 1124 119
rect 1282 85 1316 119
rect 1418 85 1452 119
rect 1514 85 1548 119
rect 1610 85 1644 119
<< pdiffc >>
rect 138 425 172 459
rect 257 425 291 459
rect 446 425 480 459
rect 626 425 660 459
rect 722 425 756 459
rect 858 425 892 459
rect 954 425 988 459
rect 1090 425 1124 459
rect 1186 425 1220 459
rect 1282 425 1316 459
rect 1418 425 1452 459
rect 1610 425 1644 459
rect 1802 425 1836 459
rect 1994 425 2028 459
<< poly >>
rect 92 21 122 47
rect 188 21 218 47
rect 365 21 395 47
rect 484 21 514 47
rect 580 21 610 47
rect 676 21 706 47
rect 908 21 938 47
rect 1140 21 1170 47
rect 1236 21 1266 47
rect 1468 21 1498 47
rect 1564 21 1594 47
rect 676 131 706 173
rect 908 131 938 173
rect 1140 131 1170 187
rect 1236 131 1266 173
rect 1468 131 1498 187
rect 1564 131 1594 257
rect 92 151 122 173
rect 188 151 218 173
rect 365 151 395 173
rect 484 151 514 173
rect 580 151 610 173
rect 80 173 134 189
rect 176 173 230 189
rect 330 173 430 189
rect 472 173 526 189
rect 568 173 622 189
rect 664 173 718 189
rect 896 173 950 189
rect 1224 173 1278 189
rect 1128 187 1182 203
rect 1456 187 1510 203
rect 1744 187 1798 203
rect 1840 187 1894 203
rect 80 189 90 223
rect 124 189 134 223
rect 176 189 186 223
rect 220 189 230 223
rect 330 189 363 223
rect 397 189 430 223
rect 472 189 482 223
rect 516 189 526 223
rect 568 189 578 223
rect 612 189 622 223
rect 664 189 674 223
rect 708 189 718 223
rect 896 189 906 223
rect 940 189 950 223
rect 1224 189 1234 223
rect 1268 189 1278 223
rect 1128 203 1138 237
rect 1172 203 1182 237
rect 1456 203 1466 237
rect 1500 203 1510 237
rect 1744 203 1754 237
rect 1788 203 1798 237
rect 1840 203 1850 237
rect 1884 203 1894 237
rect 80 223 134 239
rect 176 223 230 239
rect 330 223 430 239
rect 472 223 526 239
rect 568 223 622 239
rect 664 223 718 239
rect 896 223 950 239
rect 1224 223 1278 239
rect 1128 237 1182 253
rect 1456 237 1510 253
rect 1744 237 1798 253
rect 1840 237 1894 253
rect 676 239 706 413
rect 908 239 938 413
rect 1236 239 1266 413
rect 1140 253 1170 413
rect 1468 253 1498 369
rect 1756 253 1786 369
rect 1852 253 1882 369
rect 1552 257 1606 273
rect 1648 257 1702 273
rect 1936 257 1990 273
rect 1552 273 1562 307
rect 1596 273 1606 307
rect 1648 273 1658 307
rect 1692 273 1702 307
rect 1936 273 1946 307
rect 1980 273 1990 307
rect 176 282 230 298
rect 330 282 430 298
rect 176 298 186 332
rect 220 298 230 332
rect 330 298 363 332
rect 397 298 430 332
rect 1552 307 1606 323
rect 1648 307 1702 323
rect 1936 307 1990 323
rect 1564 323 1594 369
rect 1660 323 1690 369
rect 1948 323 1978 369
rect 176 332 230 348
rect 330 332 430 413
rect 188 348 218 379
rect 188 497 218 523
rect 330 497 430 523
rect 676 497 706 523
rect 908 497 938 523
rect 1140 497 1170 523
rect 1236 497 1266 523
rect 1468 497 1498 523
rect 1564 497 1594 523
rect 1660 497 1690 523
rect 1756 497 1786 523
rect 1852 497 1882 523
rect 1948 497 1978 523
<< polycont >>
rect 90 189 124 223
rect 186 189 220 223
rect 363 189 397 223
rect 482 189 516 223
rect 578 189 612 223
rect 674 189 708 223
rect 906 189 940 223
rect 1234 189 1268 223
rect 1138 203 1172 237
rect 1466 203 1500 237
rect 1754 203 1788 237
rect 1850 203 1884 237
rect 1562 273 1596 307
rect 1658 273 1692 307
rect 1946 273 1980 307
rect 186 298 220 332
rect 363 298 397 332
<< locali >>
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
rect 2087 -17 2116 17
rect 138 17 172 85
rect 422 17 456 85
rect 626 17 660 85
rect 858 17 892 85
rect 1090 17 1124 85
rect 1514 17 1548 85
rect 42 69 76 85
rect 274 69 308 85
rect 530 69 564 85
rect 722 69 756 85
rect 954 69 988 85
rect 1282 69 1316 85
rect 1418 69 1452 85
rect 1610 69 1644 85
rect 257 85 274 119
rect 756 85 824 119
rect 988 85 1056 119
rect 1316 85 1384 119
rect 1644 85 2096 119
rect 42 119 76 135
rect 138 119 172 135
rect 257 119 308 135
rect 422 119 456 135
rect 530 119 564 135
rect 626 119 660 135
rect 722 119 756 135
rect 790 119 824 323
rect 858 119 892 135
rect 954 119 988 135
rect 1022 119 1056 187
rect 1090 119 1124 135
rect 1282 119 1316 135
rect 1350 119 1384 187
rect 1418 119 1452 135
rect 1514 119 1548 135
rect 1610 119 1644 135
rect 2062 119 2096 391
rect 257 135 291 255
rect 90 172 124 189
rect 186 172 220 189
rect 363 172 397 189
rect 482 172 516 189
rect 578 172 612 189
rect 674 172 708 189
rect 906 172 940 189
rect 1234 172 1268 189
rect 1138 186 1172 187
rect 1466 186 1500 187
rect 1754 186 1788 187
rect 1850 186 1884 203
rect 1022 187 1172 203
rect 1350 187 1788 203
rect 1022 203 1138 221
rect 1350 203 1466 221
rect 1500 203 1754 221
rect 1788 203 1850 237
rect 1022 221 1056 289
rect 1350 221 1384 289
rect 90 223 124 240
rect 186 223 220 240
rect 363 223 397 240
rect 482 223 516 240
rect 578 223 612 240
rect 674 223 708 255
rect 906 223 940 240
rect 1234 223 1268 240
rect 1138 237 1172 254
rect 1466 237 1500 254
rect 1754 237 1788 254
rect 1850 237 1884 254
rect 257 255 274 289
rect 1562 256 1596 273
rect 1658 256 1692 273
rect 1946 256 1980 273
rect 1596 273 1658 307
rect 186 281 220 298
rect 363 281 397 298
rect 257 289 291 425
rect 954 289 1056 323
rect 1282 289 1384 323
rect 1692 289 1946 307
rect 1562 307 1596 324
rect 1658 307 1980 323
rect 397 323 422 332
rect 722 323 824 357
rect 954 323 988 425
rect 1282 323 1316 425
rect 1658 323 1692 324
rect 1946 323 1980 324
rect 186 332 220 349
rect 363 332 422 357
rect 722 391 756 425
rect 1994 391 2096 425
rect 138 409 172 425
rect 446 409 480 425
rect 626 409 660 425
rect 858 409 892 425
rect 1090 409 1124 425
rect 1186 409 1220 425
rect 1418 409 1452 425
rect 1610 409 1644 425
rect 1802 409 1836 425
rect 138 459 172 527
rect 257 459 291 475
rect 446 459 480 527
rect 626 459 660 527
rect 722 459 756 475
rect 858 459 892 527
rect 954 459 988 475
rect 1090 459 1124 475
rect 1186 459 1220 527
rect 1282 459 1316 475
rect 1418 459 1452 527
rect 1610 459 1644 475
rect 1802 459 1836 527
rect 1994 459 2028 475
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
rect 2087 527 2116 561
<< viali >>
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
rect 42 85 76 119
rect 274 85 308 119
rect 530 85 564 119
rect 1418 85 1452 119
rect 1610 85 1644 119
rect 274 255 308 289
rect 674 255 708 289
rect 1562 273 1596 307
rect 422 323 456 357
rect 722 357 756 391
rect 1090 425 1124 459
rect 1282 425 1316 459
rect 1610 425 1644 459
rect 1994 425 2028 459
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
<< metal1 >>
rect 0 -48 2116 -17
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
rect 2087 -17 2116 17
rect 0 17 2116 48
rect 30 79 88 85
rect 262 79 320 85
rect 518 79 576 85
rect 1406 79 1464 85
rect 1598 79 1656 85
rect 30 85 42 119
rect 76 85 88 88
rect 262 85 274 88
rect 308 85 320 88
rect 518 85 530 88
rect 564 85 576 119
rect 1406 85 1418 119
rect 1452 85 1464 88
rect 1598 85 1610 88
rect 1644 85 1656 119
rect 76 88 274 116
rect 308 88 530 116
rect 1452 88 1610 116
rect 76 116 88 119
rect 262 116 274 119
rect 308 116 320 119
rect 518 116 530 119
rect 1452 116 1464 119
rect 1598 116 1610 119
rect 30 119 88 125
rect 262 119 320 125
rect 518 119 576 125
rect 1406 119 1464 125
rect 1598 119 1656 125
rect 262 249 320 255
rect 662 249 720 255
rect 262 255 274 289
rect 308 255 320 258
rect 662 255 674 258
rect 708 255 720 258
rect 308 258 674 286
rect 708 258 1593 267
rect 708 267 1608 273
rect 708 273 1562 286
rect 1596 273 1608 307
rect 308 286 320 289
rect 662 286 674 289
rect 708 286 720 289
rect 1550 286 1562 307
rect 262 289 320 295
rect 662 289 720 295
rect 1550 307 1608 313
rect 410 317 468 323
rect 410 323 422 357
rect 456 323 468 326
rect 456 326 753 351
rect 456 351 768 354
rect 456 354 468 357
rect 710 354 768 357
rect 410 357 468 363
rect 710 357 722 391
rect 756 357 768 391
rect 710 391 768 419
rect 1078 419 1136 425
rect 1270 419 1328 425
rect 1598 419 1656 425
rect 1982 419 2040 425
rect 1078 425 1090 459
rect 1124 425 1136 428
rect 1270 425 1282 428
rect 1316 425 1328 459
rect 1598 425 1610 459
rect 1644 425 1656 428
rect 1982 425 1994 428
rect 2028 425 2040 459
rect 1124 428 1282 456
rect 1644 428 1994 456
rect 1124 456 1136 459
rect 1270 456 1282 459
rect 1644 456 1656 459
rect 1982 456 1994 459
rect 1078 459 1136 465
rect 1270 459 1328 465
rect 1598 459 1656 465
rect 1982 459 2040 465
rect 0 496 2116 527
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
rect 2087 527 2116 561
rect 0 561 2116 592
<< labels >>
flabel locali s 186 172 220 206 0 FreeSans 200 0 0 0 N
port 1 nsew signal input
flabel locali s 363 172 397 206 0 FreeSans 200 0 0 0 E
port 2 nsew signal input
flabel locali s 482 172 516 206 0 FreeSans 200 0 0 0 W
port 3 nsew signal input
flabel locali s 578 172 612 206 0 FreeSans 200 0 0 0 S
port 4 nsew signal input
flabel locali s 90 172 124 206 0 FreeSans 200 0 0 0 M
port 5 nsew signal input
flabel locali s 1234 172 1268 206 0 FreeSans 200 0 0 0 U
port 6 nsew signal input
flabel locali s 186 281 220 315 0 FreeSans 200 0 0 0 PCHB
port 7 nsew signal input
flabel locali s 906 172 940 206 0 FreeSans 200 0 0 0 EVALB
port 8 nsew signal input
flabel metal1 s 0 -48 2116 48 0 FreeSans 200 0 0 0 VGND
port 9 nsew ground bidirectional abutment
flabel pwell s 29 0 63 17 0 FreeSans 200 0 0 0 VNB
port 10 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 11 nsew power bidirectional
flabel metal1 s 0 496 2116 592 0 FreeSans 200 0 0 0 VPWR
port 12 nsew power bidirectional abutment
flabel locali s 1418 83 1452 117 0 FreeSans 200 0 0 0 Y
port 13 nsew signal output
rlabel locali s 42 69 76 135 0 x
<< properties >>
string FIXED_BBOX 0 0 2116 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 2116 203
string MASKHINTS_PSDM 0 271 2116 582
string MASKHINTS_HVTP 0 250 2116 544
<< end >>
