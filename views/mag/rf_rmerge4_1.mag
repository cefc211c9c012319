magic
tech sky130A
magscale 1 2
timestamp 1766102400
<< nwell >>
rect -38 261 2154 582
<< pwell >>
rect 0 0 2116 261
<< scnmos >>
rect 129 47 159 131
rect 251 47 281 131
rect 335 47 365 131
rect 651 47 681 131
rect 787 47 817 131
rect 871 47 901 131
rect 1103 47 1133 177
rect 1187 47 1217 177
rect 1271 47 1301 177
rect 1355 47 1385 177
rect 1587 47 1617 177
rect 1903 47 1933 131
<< scpmoshvt >>
rect 1671 405 1701 497
rect 129 413 159 497
rect 251 413 281 497
rect 335 413 365 497
rect 1587 413 1617 497
rect 1903 413 1933 497
<< scpmos >>
rect 567 305 597 497
rect 651 305 681 497
rect 787 305 817 497
rect 871 305 901 497
<< ndiff >>
rect 27 47 129 85
rect 159 47 251 64
rect 281 47 335 131
rect 365 47 421 85
rect 595 47 651 64
rect 681 47 787 85
rect 817 47 871 64
rect 901 47 957 85
rect 1047 47 1103 85
rect 1133 47 1187 64
rect 1217 47 1271 85
rect 1301 47 1355 64
rect 1385 47 1441 85
rect 1531 47 1587 64
rect 1617 47 1673 85
rect 1847 47 1903 64
rect 1933 47 2035 85
rect 159 64 188 98
rect 222 64 251 98
rect 595 64 607 98
rect 641 64 651 98
rect 817 64 827 98
rect 861 64 871 98
rect 1133 64 1143 98
rect 1177 64 1187 98
rect 1301 64 1311 98
rect 1345 64 1355 98
rect 1531 64 1543 98
rect 1577 64 1587 98
rect 1847 64 1859 98
rect 1893 64 1903 98
rect 27 85 39 119
rect 73 85 129 119
rect 365 85 375 119
rect 409 85 421 119
rect 681 85 717 119
rect 751 85 787 119
rect 901 85 911 119
rect 945 85 957 119
rect 1047 85 1059 119
rect 1093 85 1103 119
rect 1217 85 1227 119
rect 1261 85 1271 119
rect 1385 85 1395 119
rect 1429 85 1441 119
rect 1617 85 1627 119
rect 1661 85 1673 119
rect 1933 85 1989 119
rect 2023 85 2035 119
rect 159 98 251 131
rect 595 98 651 131
rect 817 98 871 131
rect 1133 98 1187 177
rect 1301 98 1355 177
rect 1531 98 1587 177
rect 1847 98 1903 131
rect 27 119 129 131
rect 365 119 421 131
rect 681 119 787 131
rect 901 119 957 131
rect 1047 119 1103 177
rect 1217 119 1271 177
rect 1385 119 1441 177
rect 1617 119 1673 177
rect 1933 119 2035 131
<< pdiff >>
rect 511 305 567 446
rect 597 305 651 497
rect 681 305 787 357
rect 817 305 871 497
rect 901 305 957 446
rect 681 357 717 391
rect 751 357 787 391
rect 681 391 787 425
rect 1632 405 1671 413
rect 1701 405 1757 446
rect 27 413 129 425
rect 159 413 251 446
rect 281 413 335 425
rect 365 413 421 446
rect 1531 413 1587 446
rect 1617 413 1671 425
rect 1847 413 1903 446
rect 1933 413 2035 425
rect 27 425 39 459
rect 73 425 129 459
rect 281 425 291 459
rect 325 425 335 459
rect 681 425 717 459
rect 751 425 787 459
rect 1617 425 1627 459
rect 1661 425 1671 459
rect 1933 425 1989 459
rect 2023 425 2035 459
rect 159 446 188 480
rect 222 446 251 480
rect 365 446 375 480
rect 409 446 421 480
rect 511 446 523 480
rect 557 446 567 480
rect 901 446 911 480
rect 945 446 957 480
rect 1531 446 1543 480
rect 1577 446 1587 480
rect 1701 446 1711 480
rect 1745 446 1757 480
rect 1847 446 1859 480
rect 1893 446 1903 480
rect 27 459 129 497
rect 281 459 335 497
rect 681 459 787 497
rect 1617 459 1671 497
rect 1933 459 2035 497
rect 159 480 251 497
rect 365 480 421 497
rect 511 480 567 497
rect 901 480 957 497
rect 1531 480 1587 497
rect 1701 480 1757 497
rect 1847 480 1903 497
<< ndiffc >>
rect 188 64 222 98
rect 607 64 641 98
rect 827 64 861 98
rect 1143 64 1177 98
rect 1311 64 1345 98
rect 1543 64 1577 98
rect 1859 64 1893 98
rect 39 85 73 119
rect 375 85 409 119
rect 717 85 751 119
rect 911 85 945 119
rect 1059 85 1093 119
rect 1227 85 1261 119
rect 1395 85 1429 119
rect 1627 85 1661 119
rect 1989 85 2023 119
<< pdiffc >>
rect 717 357 751 391
rect 39 425 73 459
rect 291 425 325 459
rect 717 425 751 459
rect 1627 425 1661 459
rect 1989 425 2023 459
rect 188 446 222 480
rect 375 446 409 480
rect 523 446 557 480
rect 911 446 945 480
rect 1543 446 1577 480
rect 1711 446 1745 480
rect 1859 446 1893 480
<< poly >>
rect 129 21 159 47
rect 251 21 281 47
rect 335 21 365 47
rect 651 21 681 47
rect 787 21 817 47
rect 871 21 901 47
rect 1103 21 1133 47
rect 1187 21 1217 47
rect 1271 21 1301 47
rect 1355 21 1385 47
rect 1587 21 1617 47
rect 1903 21 1933 47
rect 129 131 159 205
rect 251 131 281 170
rect 335 131 365 205
rect 651 131 681 170
rect 787 131 817 170
rect 871 131 901 170
rect 1903 131 1933 170
rect 213 170 281 186
rect 543 170 597 186
rect 639 170 829 186
rect 871 170 925 186
rect 1891 170 1945 186
rect 1103 177 1133 199
rect 1187 177 1217 199
rect 1271 177 1301 341
rect 1355 177 1385 199
rect 1587 177 1617 199
rect 213 186 223 220
rect 257 186 281 220
rect 543 186 553 220
rect 587 186 597 220
rect 639 186 649 220
rect 683 186 785 220
rect 819 186 829 220
rect 871 186 881 220
rect 915 186 925 220
rect 1891 186 1901 220
rect 1935 186 1945 220
rect 1065 199 1133 215
rect 1175 199 1229 215
rect 1343 199 1397 215
rect 1563 199 1617 215
rect 1659 199 1713 215
rect 117 205 171 221
rect 335 205 403 221
rect 1065 215 1075 249
rect 1109 215 1133 249
rect 1175 215 1185 249
rect 1219 215 1229 249
rect 1343 215 1353 249
rect 1387 215 1397 249
rect 1563 215 1573 249
rect 1607 215 1617 249
rect 1659 215 1669 249
rect 1703 215 1713 249
rect 213 220 281 236
rect 543 220 597 236
rect 639 220 829 236
rect 871 220 925 236
rect 1891 220 1945 236
rect 117 221 127 255
rect 161 221 171 255
rect 335 221 359 255
rect 393 221 403 255
rect 251 236 281 413
rect 567 236 597 305
rect 651 236 681 305
rect 787 236 817 305
rect 871 236 901 305
rect 1903 236 1933 413
rect 1065 249 1133 265
rect 1175 249 1229 265
rect 1343 249 1397 265
rect 1563 249 1617 265
rect 1659 249 1713 265
rect 117 255 171 271
rect 335 255 403 271
rect 1671 265 1701 405
rect 129 271 159 413
rect 335 271 365 413
rect 1575 308 1629 324
rect 1575 324 1585 358
rect 1619 324 1629 358
rect 1259 341 1313 357
rect 1259 357 1269 391
rect 1303 357 1313 391
rect 1575 358 1629 374
rect 1587 374 1617 413
rect 1259 391 1313 407
rect 129 497 159 523
rect 251 497 281 523
rect 335 497 365 523
rect 567 497 597 523
rect 651 497 681 523
rect 787 497 817 523
rect 871 497 901 523
rect 1587 497 1617 523
rect 1671 497 1701 523
rect 1903 497 1933 523
<< polycont >>
rect 223 186 257 220
rect 553 186 587 220
rect 649 186 683 220
rect 785 186 819 220
rect 881 186 915 220
rect 1901 186 1935 220
rect 1075 215 1109 249
rect 1185 215 1219 249
rect 1353 215 1387 249
rect 1573 215 1607 249
rect 1669 215 1703 249
rect 127 221 161 255
rect 359 221 393 255
rect 1585 324 1619 358
rect 1269 357 1303 391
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
rect 188 17 222 64
rect 607 17 641 64
rect 827 17 861 64
rect 1143 17 1177 64
rect 1311 17 1345 64
rect 1543 17 1577 64
rect 1859 17 1893 64
rect 39 69 73 85
rect 375 69 409 85
rect 717 69 751 85
rect 911 69 945 85
rect 1059 69 1093 85
rect 1227 69 1261 85
rect 1395 69 1429 85
rect 1627 69 1661 85
rect 1989 69 2023 85
rect 291 85 375 119
rect 409 85 569 119
rect 945 85 949 119
rect 1661 85 1819 119
rect 188 98 222 114
rect 607 98 641 114
rect 827 98 861 114
rect 1143 98 1177 114
rect 1311 98 1345 114
rect 1543 98 1577 114
rect 1859 98 1893 114
rect 39 119 73 153
rect 291 119 409 135
rect 497 119 569 152
rect 717 119 751 357
rect 911 119 945 135
rect 1059 119 1093 135
rect 1227 119 1261 135
rect 1395 119 1429 135
rect 1469 119 1503 289
rect 1627 119 1661 135
rect 1751 119 1819 152
rect 1989 119 2023 324
rect 291 135 359 153
rect 497 152 603 153
rect 1751 152 1853 153
rect 291 153 325 425
rect 531 153 603 186
rect 1785 153 1853 186
rect 649 169 683 186
rect 785 169 819 186
rect 881 169 915 186
rect 1901 169 1935 186
rect 531 186 553 187
rect 1785 186 1901 220
rect 39 187 73 425
rect 535 187 553 220
rect 1075 198 1109 215
rect 1185 198 1219 215
rect 1353 198 1387 215
rect 1573 198 1607 215
rect 1669 198 1703 215
rect 127 204 161 221
rect 359 204 393 221
rect 223 220 257 237
rect 553 220 587 237
rect 649 220 683 289
rect 785 220 819 289
rect 881 220 915 237
rect 1901 220 1935 237
rect 121 221 127 255
rect 393 221 431 255
rect 1041 221 1075 249
rect 1219 221 1259 249
rect 1317 221 1353 249
rect 1607 221 1627 249
rect 1703 221 1719 249
rect 1041 249 1109 255
rect 1185 249 1259 255
rect 1317 249 1387 255
rect 1573 249 1627 255
rect 1669 249 1719 255
rect 127 255 161 272
rect 359 255 393 272
rect 1075 255 1109 266
rect 1185 255 1219 266
rect 1353 255 1387 266
rect 1573 255 1607 266
rect 1669 255 1703 266
rect 1489 289 1503 323
rect 1585 307 1619 324
rect 1469 323 1503 425
rect 1619 324 2023 358
rect 1269 340 1303 357
rect 1225 357 1269 391
rect 1585 358 1619 375
rect 1989 358 2023 425
rect 717 391 751 425
rect 1269 391 1303 408
rect 1627 409 1661 425
rect 188 430 222 446
rect 375 430 409 446
rect 523 430 557 446
rect 911 430 945 446
rect 1543 430 1577 446
rect 1711 430 1745 446
rect 1859 430 1893 446
rect 39 459 73 475
rect 291 459 325 475
rect 717 459 751 475
rect 1627 459 1661 475
rect 1989 459 2023 475
rect 188 480 222 527
rect 375 480 409 527
rect 523 480 557 527
rect 911 480 945 527
rect 1543 480 1577 527
rect 1711 480 1745 527
rect 1859 480 1893 527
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
rect 719 85 753 119
rect 949 85 983 119
rect 1075 85 1109 119
rect 1227 85 1261 119
rect 1395 85 1429 119
rect 1469 85 1503 119
rect 1627 85 1661 119
rect 39 153 73 187
rect 223 153 257 187
rect 581 186 615 220
rect 881 186 915 220
rect 649 289 683 323
rect 785 289 819 323
rect 1455 289 1489 323
rect 1469 425 1503 459
rect 1627 425 1661 459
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
rect 707 79 765 85
rect 937 79 995 85
rect 1063 79 1121 85
rect 1215 79 1273 85
rect 1383 79 1515 85
rect 1615 79 1673 85
rect 707 85 719 119
rect 753 85 765 88
rect 937 85 949 88
rect 983 85 995 119
rect 1063 85 1075 119
rect 1109 85 1121 88
rect 1215 85 1227 88
rect 1261 85 1273 88
rect 1383 85 1395 88
rect 1429 85 1469 119
rect 1503 85 1515 88
rect 1615 85 1627 88
rect 1661 85 1673 119
rect 753 88 949 116
rect 1109 88 1227 116
rect 1261 88 1395 116
rect 1503 88 1627 116
rect 753 116 765 119
rect 937 116 949 119
rect 1109 116 1121 119
rect 1215 116 1227 119
rect 1261 116 1273 119
rect 1383 116 1395 119
rect 1503 116 1515 119
rect 1615 116 1627 119
rect 707 119 765 125
rect 937 119 995 125
rect 1063 119 1121 125
rect 1215 119 1273 125
rect 1383 119 1515 125
rect 1615 119 1673 125
rect 33 141 79 153
rect 211 147 269 153
rect 33 153 39 187
rect 73 153 79 156
rect 211 153 223 156
rect 257 153 269 187
rect 73 156 223 184
rect 569 180 627 186
rect 869 180 927 186
rect 73 184 79 187
rect 211 184 223 187
rect 569 186 581 220
rect 615 186 627 189
rect 869 186 881 189
rect 915 186 927 220
rect 33 187 79 199
rect 211 187 269 193
rect 615 189 881 217
rect 615 217 627 220
rect 869 217 881 220
rect 569 220 627 226
rect 869 220 927 226
rect 637 283 695 289
rect 773 283 831 289
rect 1443 283 1501 289
rect 637 289 649 323
rect 683 289 695 292
rect 773 289 785 292
rect 819 289 831 292
rect 1443 289 1455 292
rect 1489 289 1501 323
rect 683 292 785 320
rect 819 292 1455 320
rect 683 320 695 323
rect 773 320 785 323
rect 819 320 831 323
rect 1443 320 1455 323
rect 637 323 695 329
rect 773 323 831 329
rect 1443 323 1501 329
rect 1457 419 1515 425
rect 1615 419 1673 425
rect 1457 425 1469 459
rect 1503 425 1515 428
rect 1615 425 1627 428
rect 1661 425 1673 459
rect 1503 428 1627 456
rect 1503 456 1515 459
rect 1615 456 1627 459
rect 1457 459 1515 465
rect 1615 459 1673 465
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
flabel locali s 1317 221 1351 255 0 FreeSans 200 0 0 0 N
port 1 nsew signal input
flabel locali s 1225 357 1259 391 0 FreeSans 200 0 0 0 E
port 2 nsew signal input
flabel locali s 1225 221 1259 255 0 FreeSans 200 0 0 0 W
port 3 nsew signal input
flabel locali s 1041 221 1075 255 0 FreeSans 200 0 0 0 S
port 4 nsew signal input
flabel locali s 1593 221 1627 255 0 FreeSans 200 0 0 0 M
port 5 nsew signal input
flabel locali s 397 221 431 255 0 FreeSans 200 0 0 0 U
port 6 nsew signal input
flabel locali s 1685 221 1719 255 0 FreeSans 200 0 0 0 PCHB
port 7 nsew signal input
flabel locali s 121 221 155 255 0 FreeSans 200 0 0 0 EVALB
port 8 nsew signal input
flabel metal1 s 0 -48 2116 48 0 FreeSans 200 0 0 0 VGND
port 9 nsew ground bidirectional abutment
flabel pwell s 29 0 63 17 0 FreeSans 200 0 0 0 VNB
port 10 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 11 nsew power bidirectional
flabel metal1 s 0 496 2116 592 0 FreeSans 200 0 0 0 VPWR
port 12 nsew power bidirectional abutment
flabel locali s 949 85 983 119 0 FreeSans 200 0 0 0 Y
port 13 nsew signal output
rlabel locali s 1059 69 1093 135 0 x
<< properties >>
string FIXED_BBOX 0 0 2116 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 2116 203
string MASKHINTS_PSDM 0 271 2116 582
string MASKHINTS_HVTP 0 250 460 544 1012 250 2116 544
<< end >>
