magic
tech sky130A
magscale 1 2
timestamp 1766102400
<< nwell >>
rect -38 261 2246 582
<< pwell >>
rect 0 0 2208 261
<< scnmos >>
rect 173 47 203 131
rect 354 47 384 177
rect 581 47 611 177
rect 677 47 707 177
rect 773 47 803 177
rect 869 47 899 177
rect 1101 47 1131 131
rect 1197 47 1227 131
rect 1813 47 1843 131
rect 1909 47 1939 131
rect 2005 47 2035 131
<< scpmoshvt >>
rect 581 405 611 497
rect 173 413 203 497
rect 269 413 469 497
rect 1813 413 1843 497
rect 1909 413 1939 497
rect 2005 413 2035 497
<< scpmos >>
rect 1101 369 1131 497
rect 1197 369 1227 497
rect 1293 369 1323 497
rect 1389 369 1419 497
rect 1485 369 1515 497
rect 1581 369 1611 497
<< ndiff >>
rect 111 47 173 85
rect 203 47 354 85
rect 384 47 581 85
rect 611 47 677 85
rect 707 47 773 85
rect 803 47 869 85
rect 899 47 961 85
rect 1039 47 1101 85
rect 1131 47 1197 85
rect 1227 47 1289 85
rect 1751 47 1813 85
rect 1843 47 1909 131
rect 1939 47 2005 85
rect 2035 47 2097 85
rect 111 85 123 119
rect 157 85 173 119
rect 203 85 261 119
rect 295 85 354 119
rect 384 85 465 119
rect 499 85 581 119
rect 611 85 627 119
rect 661 85 677 119
rect 707 85 723 119
rect 757 85 773 119
rect 803 85 819 119
rect 853 85 869 119
rect 899 85 915 119
rect 949 85 961 119
rect 1039 85 1051 119
rect 1085 85 1101 119
rect 1131 85 1147 119
rect 1181 85 1197 119
rect 1227 85 1243 119
rect 1277 85 1289 119
rect 1751 85 1763 119
rect 1797 85 1813 119
rect 1939 85 1955 119
rect 1989 85 2005 119
rect 2035 85 2051 119
rect 2085 85 2097 119
rect 111 119 173 131
rect 203 119 354 131
rect 384 119 581 177
rect 611 119 677 177
rect 707 119 773 177
rect 803 119 869 177
rect 899 119 961 177
rect 1039 119 1101 131
rect 1131 119 1197 131
rect 1227 119 1289 131
rect 1751 119 1813 131
rect 1939 119 2005 131
rect 2035 119 2097 131
rect 218 131 354 177
<< pdiff >>
rect 1039 369 1101 425
rect 1131 369 1197 497
rect 1227 369 1293 425
rect 1323 369 1389 497
rect 1419 369 1485 425
rect 1515 369 1581 497
rect 1611 369 1673 425
rect 484 405 581 413
rect 611 405 673 425
rect 111 413 173 425
rect 203 413 269 425
rect 469 413 581 425
rect 1751 413 1813 425
rect 1843 413 1909 425
rect 1939 413 2005 425
rect 2035 413 2097 425
rect 111 425 123 459
rect 157 425 173 459
rect 203 425 219 459
rect 253 425 269 459
rect 469 425 508 459
rect 542 425 581 459
rect 611 425 627 459
rect 661 425 673 459
rect 1039 425 1051 459
rect 1085 425 1101 459
rect 1227 425 1243 459
rect 1277 425 1293 459
rect 1419 425 1435 459
rect 1469 425 1485 459
rect 1611 425 1627 459
rect 1661 425 1673 459
rect 1751 425 1763 459
rect 1797 425 1813 459
rect 1843 425 1859 459
rect 1893 425 1909 459
rect 1939 425 1955 459
rect 1989 425 2005 459
rect 2035 425 2051 459
rect 2085 425 2097 459
rect 111 459 173 497
rect 203 459 269 497
rect 469 459 581 497
rect 611 459 673 497
rect 1039 459 1101 497
rect 1227 459 1293 497
rect 1419 459 1485 497
rect 1611 459 1673 497
rect 1751 459 1813 497
rect 1843 459 1909 497
rect 1939 459 2005 497
rect 2035 459 2097 497
<< ndiffc >>
rect 123 85 157 119
rect 261 85 295 119
rect 465 85 499 119
rect 627 85 661 119
rect 723 85 757 119
rect 819 85 853 119
rect 915 85 949 119
rect 1051 85 1085 119
rect 1147 85 1181 119
rect 1243 85 1277 119
rect 1763 85 1797 119
rect 1955 85 1989 119
rect 2051 85 2085 119
<< pdiffc >>
rect 123 425 157 459
rect 219 425 253 459
rect 508 425 542 459
rect 627 425 661 459
rect 1051 425 1085 459
rect 1243 425 1277 459
rect 1435 425 1469 459
rect 1627 425 1661 459
rect 1763 425 1797 459
rect 1859 425 1893 459
rect 1955 425 1989 459
rect 2051 425 2085 459
<< poly >>
rect 173 21 203 47
rect 354 21 384 47
rect 581 21 611 47
rect 677 21 707 47
rect 773 21 803 47
rect 869 21 899 47
rect 1101 21 1131 47
rect 1197 21 1227 47
rect 1813 21 1843 47
rect 1909 21 1939 47
rect 2005 21 2035 47
rect 173 131 203 199
rect 1101 131 1131 187
rect 1197 131 1227 272
rect 1813 131 1843 170
rect 1909 131 1939 272
rect 2005 131 2035 170
rect 1801 170 1855 186
rect 1993 170 2047 186
rect 354 177 384 199
rect 581 177 611 199
rect 677 177 707 199
rect 773 177 803 199
rect 869 177 899 199
rect 1801 186 1811 220
rect 1845 186 1855 220
rect 1993 186 2003 220
rect 2037 186 2047 220
rect 1089 187 1143 203
rect 1377 187 1431 203
rect 1473 187 1527 203
rect 161 199 215 215
rect 269 199 469 215
rect 569 199 623 215
rect 665 199 719 215
rect 761 199 815 215
rect 857 199 911 215
rect 1089 203 1099 237
rect 1133 203 1143 237
rect 1377 203 1387 237
rect 1421 203 1431 237
rect 1473 203 1483 237
rect 1517 203 1527 237
rect 161 215 171 249
rect 205 215 215 249
rect 269 215 352 249
rect 386 215 469 249
rect 569 215 579 249
rect 613 215 623 249
rect 665 215 675 249
rect 709 215 719 249
rect 761 215 771 249
rect 805 215 815 249
rect 857 215 867 249
rect 901 215 911 249
rect 1801 220 1855 236
rect 1993 220 2047 236
rect 1813 236 1843 413
rect 2005 236 2035 413
rect 1089 237 1143 253
rect 1377 237 1431 253
rect 1473 237 1527 253
rect 161 249 215 265
rect 269 249 469 265
rect 569 249 623 265
rect 665 249 719 265
rect 761 249 815 265
rect 857 249 911 265
rect 1101 253 1131 369
rect 1389 253 1419 369
rect 1485 253 1515 369
rect 173 265 203 413
rect 1185 272 1239 288
rect 1281 272 1335 288
rect 1569 272 1623 288
rect 1897 272 1951 288
rect 1185 288 1195 322
rect 1229 288 1239 322
rect 1281 288 1291 322
rect 1325 288 1335 322
rect 1569 288 1579 322
rect 1613 288 1623 322
rect 1897 288 1907 322
rect 1941 288 1951 322
rect 269 308 469 324
rect 569 308 623 324
rect 1185 322 1239 338
rect 1281 322 1335 338
rect 1569 322 1623 338
rect 1897 322 1951 338
rect 269 324 352 358
rect 386 324 469 358
rect 569 324 579 358
rect 613 324 623 358
rect 1197 338 1227 369
rect 1293 338 1323 369
rect 1581 338 1611 369
rect 1909 338 1939 413
rect 269 358 469 413
rect 569 358 623 374
rect 581 374 611 405
rect 173 497 203 523
rect 269 497 469 523
rect 581 497 611 523
rect 1101 497 1131 523
rect 1197 497 1227 523
rect 1293 497 1323 523
rect 1389 497 1419 523
rect 1485 497 1515 523
rect 1581 497 1611 523
rect 1813 497 1843 523
rect 1909 497 1939 523
rect 2005 497 2035 523
<< polycont >>
rect 1811 186 1845 220
rect 2003 186 2037 220
rect 1099 203 1133 237
rect 1387 203 1421 237
rect 1483 203 1517 237
rect 171 215 205 249
rect 352 215 386 249
rect 579 215 613 249
rect 675 215 709 249
rect 771 215 805 249
rect 867 215 901 249
rect 1195 288 1229 322
rect 1291 288 1325 322
rect 1579 288 1613 322
rect 1907 288 1941 322
rect 352 324 386 358
rect 579 324 613 358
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
rect 2087 -17 2145 17
rect 2179 -17 2208 17
rect 261 17 295 85
rect 627 17 661 85
rect 819 17 853 85
rect 1147 17 1181 85
rect 1955 17 1989 85
rect 123 69 157 85
rect 465 69 499 85
rect 723 69 757 85
rect 915 69 949 85
rect 1051 69 1085 85
rect 1243 69 1277 85
rect 1763 69 1797 85
rect 2051 69 2085 85
rect 499 85 508 119
rect 949 85 1017 119
rect 1579 85 1763 119
rect 2085 85 2153 119
rect 55 119 157 153
rect 261 119 295 135
rect 465 119 542 135
rect 627 119 661 135
rect 723 119 757 135
rect 819 119 853 135
rect 915 119 949 135
rect 983 119 1017 186
rect 1051 119 1085 135
rect 1147 119 1181 135
rect 1243 119 1277 135
rect 1579 119 1647 153
rect 1763 119 1797 135
rect 1955 119 1989 135
rect 2051 119 2085 135
rect 2119 119 2153 288
rect 474 135 542 169
rect 55 153 89 323
rect 1579 153 1613 288
rect 508 169 542 425
rect 1811 169 1845 186
rect 2003 169 2037 186
rect 983 186 1133 203
rect 1387 186 1421 203
rect 1483 186 1517 203
rect 171 198 205 215
rect 352 198 386 215
rect 579 198 613 215
rect 675 198 709 215
rect 771 198 805 215
rect 867 198 901 215
rect 983 203 1099 220
rect 1133 203 1387 237
rect 1421 203 1483 237
rect 1811 220 1845 237
rect 2003 220 2037 237
rect 1099 237 1133 254
rect 1387 237 1421 254
rect 1483 237 1517 254
rect 171 249 205 266
rect 352 249 386 266
rect 579 249 613 266
rect 675 249 709 266
rect 771 249 805 266
rect 867 249 901 266
rect 1195 271 1229 288
rect 1291 271 1325 288
rect 1907 271 1941 288
rect 1229 288 1291 322
rect 1941 288 2153 322
rect 1325 289 1359 322
rect 1545 289 1579 322
rect 1613 289 1647 322
rect 352 307 386 324
rect 579 307 613 324
rect 1195 322 1359 323
rect 1545 322 1647 323
rect 1907 322 1941 339
rect 2017 322 2085 356
rect 55 323 157 324
rect 1195 323 1729 339
rect 55 324 123 357
rect 1257 339 1729 356
rect 1291 356 1729 357
rect 2051 356 2085 425
rect 1695 357 1729 425
rect 123 358 157 425
rect 352 358 386 375
rect 579 358 613 375
rect 219 409 253 425
rect 627 409 661 425
rect 1051 409 1085 425
rect 1243 409 1277 425
rect 1435 409 1469 425
rect 1627 409 1661 425
rect 1763 409 1797 425
rect 1859 409 1893 425
rect 1955 409 1989 425
rect 123 459 157 475
rect 219 459 253 527
rect 508 459 542 475
rect 627 459 661 527
rect 1051 459 1085 475
rect 1243 459 1277 527
rect 1435 459 1469 475
rect 1627 459 1661 527
rect 1763 459 1797 527
rect 1859 459 1893 475
rect 1955 459 1989 527
rect 2051 459 2085 475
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
rect 2179 527 2208 561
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
rect 2145 -17 2179 17
rect 508 85 542 119
rect 723 85 757 119
rect 915 85 949 119
rect 1051 85 1085 119
rect 1243 85 1277 119
rect 171 215 205 249
rect 123 324 157 358
rect 352 324 386 358
rect 1051 425 1085 459
rect 1435 425 1469 459
rect 1695 425 1729 459
rect 1859 425 1893 459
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
<< metal1 >>
rect 0 -48 2208 -17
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
rect 2179 -17 2208 17
rect 0 17 2208 48
rect 496 79 554 85
rect 711 79 769 85
rect 903 79 961 85
rect 1039 79 1097 85
rect 1231 79 1289 85
rect 496 85 508 88
rect 542 85 554 88
rect 711 85 723 88
rect 757 85 769 88
rect 903 85 915 88
rect 949 85 961 119
rect 1039 85 1051 119
rect 1085 85 1097 88
rect 1231 85 1243 88
rect 1277 85 1289 119
rect 264 88 508 116
rect 542 88 723 116
rect 757 88 915 116
rect 1085 88 1243 116
rect 264 116 292 122
rect 496 116 508 119
rect 542 116 554 119
rect 711 116 723 119
rect 757 116 769 119
rect 903 116 915 119
rect 1085 116 1110 119
rect 1231 116 1243 119
rect 496 119 554 125
rect 711 119 769 125
rect 903 119 961 125
rect 1039 119 1110 125
rect 1231 119 1289 125
rect 236 122 292 150
rect 1054 125 1110 144
rect 1054 144 1082 400
rect 208 150 292 156
rect 174 156 292 184
rect 174 184 258 206
rect 174 206 245 209
rect 159 209 245 212
rect 159 212 230 215
rect 159 215 171 249
rect 205 215 230 234
rect 205 234 217 249
rect 159 249 217 255
rect 111 318 169 324
rect 340 318 398 324
rect 111 324 123 358
rect 157 324 169 327
rect 340 324 352 327
rect 386 324 398 358
rect 157 327 352 355
rect 157 355 169 358
rect 340 355 352 358
rect 111 358 169 364
rect 340 358 398 364
rect 1054 400 1110 419
rect 1039 419 1110 425
rect 1423 419 1481 425
rect 1683 419 1741 425
rect 1847 419 1905 425
rect 1039 425 1051 459
rect 1085 425 1110 428
rect 1423 425 1435 428
rect 1469 425 1481 459
rect 1683 425 1695 459
rect 1729 425 1741 428
rect 1847 425 1859 428
rect 1893 425 1905 459
rect 1085 428 1435 456
rect 1729 428 1859 456
rect 1085 456 1097 459
rect 1423 456 1435 459
rect 1729 456 1741 459
rect 1847 456 1859 459
rect 1039 459 1097 465
rect 1423 459 1481 465
rect 1683 459 1741 465
rect 1847 459 1905 465
rect 0 496 2208 527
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
rect 2179 527 2208 561
rect 0 561 2208 592
<< labels >>
flabel locali s 579 198 613 232 0 FreeSans 200 0 0 0 N
port 1 nsew signal input
flabel locali s 675 198 709 232 0 FreeSans 200 0 0 0 E
port 2 nsew signal input
flabel locali s 771 198 805 232 0 FreeSans 200 0 0 0 W
port 3 nsew signal input
flabel locali s 867 198 901 232 0 FreeSans 200 0 0 0 S
port 4 nsew signal input
flabel locali s 352 198 386 232 0 FreeSans 200 0 0 0 M
port 5 nsew signal input
flabel locali s 1811 169 1845 203 0 FreeSans 200 0 0 0 U
port 6 nsew signal input
flabel locali s 579 307 613 341 0 FreeSans 200 0 0 0 PCHB
port 7 nsew signal input
flabel locali s 2003 169 2037 203 0 FreeSans 200 0 0 0 EVALB
port 8 nsew signal input
flabel metal1 s 0 -48 2208 48 0 FreeSans 200 0 0 0 VGND
port 9 nsew ground bidirectional abutment
flabel pwell s 29 0 63 17 0 FreeSans 200 0 0 0 VNB
port 10 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 11 nsew power bidirectional
flabel metal1 s 0 496 2208 592 0 FreeSans 200 0 0 0 VPWR
port 12 nsew power bidirectional abutment
flabel locali s 1051 83 1085 117 0 FreeSans 200 0 0 0 Y
port 13 nsew signal output
rlabel locali s 465 69 499 135 0 x
<< properties >>
string FIXED_BBOX 0 0 2208 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 2208 203
string MASKHINTS_PSDM 0 271 2208 582
string MASKHINTS_HVTP 0 250 1003 544 1709 250 2208 544
<< end >>
