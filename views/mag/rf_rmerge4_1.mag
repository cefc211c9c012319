magic
tech sky130A
magscale 1 2
timestamp 1766102400
<< nwell >>
rect -38 261 1786 582
<< pwell >>
rect 0 0 1748 261
<< scnmos >>
rect 129 47 159 131
rect 225 47 255 177
rect 309 47 339 177
rect 393 47 423 177
rect 489 47 519 177
rect 585 47 615 177
rect 864 47 894 131
rect 948 47 978 131
rect 1084 47 1114 131
rect 1324 47 1354 131
rect 1484 47 1514 131
rect 1580 47 1610 131
<< scpmoshvt >>
rect 721 405 751 497
rect 129 413 159 497
rect 585 413 615 497
rect 1324 413 1354 497
rect 1484 413 1514 497
rect 1580 413 1610 497
<< scpmos >>
rect 864 305 894 497
rect 948 305 978 497
rect 1084 305 1114 497
rect 1180 305 1210 497
<< ndiff >>
rect 27 47 129 85
rect 159 47 225 64
rect 255 47 309 85
rect 339 47 393 64
rect 423 47 489 85
rect 519 47 585 64
rect 615 47 697 85
rect 808 47 864 85
rect 894 47 948 64
rect 978 47 1084 85
rect 1114 47 1170 64
rect 1268 47 1324 85
rect 1354 47 1484 131
rect 1514 47 1580 64
rect 1610 47 1712 85
rect 159 64 175 98
rect 209 64 225 98
rect 339 64 349 98
rect 383 64 393 98
rect 519 64 535 98
rect 569 64 585 98
rect 894 64 904 98
rect 938 64 948 98
rect 1114 64 1124 98
rect 1158 64 1170 98
rect 1514 64 1530 98
rect 1564 64 1580 98
rect 27 85 39 119
rect 73 85 129 119
rect 255 85 265 119
rect 299 85 309 119
rect 423 85 439 119
rect 473 85 489 119
rect 615 85 651 119
rect 685 85 697 119
rect 808 85 820 119
rect 854 85 864 119
rect 978 85 1014 119
rect 1048 85 1084 119
rect 1268 85 1280 119
rect 1314 85 1324 119
rect 1610 85 1666 119
rect 1700 85 1712 119
rect 159 98 225 131
rect 339 98 393 177
rect 519 98 585 177
rect 894 98 948 131
rect 1114 98 1170 131
rect 1514 98 1580 131
rect 27 119 129 131
rect 255 119 309 177
rect 423 119 489 177
rect 615 119 697 177
rect 808 119 864 131
rect 978 119 1084 131
rect 1268 119 1324 131
rect 1610 119 1712 131
rect 174 131 225 177
<< pdiff >>
rect 766 305 864 405
rect 894 305 948 497
rect 978 305 1084 357
rect 1114 305 1180 497
rect 1210 305 1309 413
rect 978 357 1014 391
rect 1048 357 1084 391
rect 978 391 1084 425
rect 630 405 721 413
rect 751 405 864 446
rect 27 413 129 425
rect 159 413 215 446
rect 529 413 585 446
rect 615 413 721 425
rect 1210 413 1324 446
rect 1354 413 1484 425
rect 1514 413 1580 446
rect 1610 413 1712 425
rect 27 425 39 459
rect 73 425 129 459
rect 615 425 651 459
rect 685 425 721 459
rect 978 425 1014 459
rect 1048 425 1084 459
rect 1354 425 1402 459
rect 1436 425 1484 459
rect 1610 425 1666 459
rect 1700 425 1712 459
rect 159 446 169 480
rect 203 446 215 480
rect 529 446 541 480
rect 575 446 585 480
rect 751 446 790 480
rect 824 446 864 480
rect 1210 446 1250 480
rect 1284 446 1324 480
rect 1514 446 1530 480
rect 1564 446 1580 480
rect 27 459 129 497
rect 615 459 721 497
rect 978 459 1084 497
rect 1354 459 1484 497
rect 1610 459 1712 497
rect 159 480 215 497
rect 529 480 585 497
rect 751 480 864 497
rect 1210 480 1324 497
rect 1514 480 1580 497
<< ndiffc >>
rect 175 64 209 98
rect 349 64 383 98
rect 535 64 569 98
rect 904 64 938 98
rect 1124 64 1158 98
rect 1530 64 1564 98
rect 39 85 73 119
rect 265 85 299 119
rect 439 85 473 119
rect 651 85 685 119
rect 820 85 854 119
rect 1014 85 1048 119
rect 1280 85 1314 119
rect 1666 85 1700 119
<< pdiffc >>
rect 1014 357 1048 391
rect 39 425 73 459
rect 651 425 685 459
rect 1014 425 1048 459
rect 1402 425 1436 459
rect 1666 425 1700 459
rect 169 446 203 480
rect 541 446 575 480
rect 790 446 824 480
rect 1250 446 1284 480
rect 1530 446 1564 480
<< poly >>
rect 129 21 159 47
rect 225 21 255 47
rect 309 21 339 47
rect 393 21 423 47
rect 489 21 519 47
rect 585 21 615 47
rect 864 21 894 47
rect 948 21 978 47
rect 1084 21 1114 47
rect 1324 21 1354 47
rect 1484 21 1514 47
rect 1580 21 1610 47
rect 129 131 159 199
rect 864 131 894 170
rect 948 131 978 170
rect 1084 131 1114 170
rect 1324 131 1354 205
rect 1484 131 1514 170
rect 1580 131 1610 205
rect 840 170 894 186
rect 936 170 1126 186
rect 1168 170 1222 186
rect 1484 170 1538 186
rect 225 177 255 199
rect 309 177 339 341
rect 393 177 423 199
rect 489 177 519 199
rect 585 177 615 199
rect 840 186 850 220
rect 884 186 894 220
rect 936 186 946 220
rect 980 186 1082 220
rect 1116 186 1126 220
rect 1168 186 1178 220
rect 1212 186 1222 220
rect 1484 186 1494 220
rect 1528 186 1538 220
rect 117 199 171 215
rect 213 199 267 215
rect 381 199 435 215
rect 477 199 531 215
rect 573 199 627 215
rect 709 199 763 215
rect 1324 205 1378 221
rect 1580 205 1634 221
rect 117 215 127 249
rect 161 215 171 249
rect 213 215 223 249
rect 257 215 267 249
rect 381 215 391 249
rect 425 215 435 249
rect 477 215 487 249
rect 521 215 531 249
rect 573 215 583 249
rect 617 215 627 249
rect 709 215 719 249
rect 753 215 763 249
rect 840 220 894 236
rect 936 220 1126 236
rect 1168 220 1222 236
rect 1484 220 1538 236
rect 1324 221 1334 255
rect 1368 221 1378 255
rect 1580 221 1590 255
rect 1624 221 1634 255
rect 864 236 894 305
rect 948 236 978 305
rect 1084 236 1114 305
rect 1180 236 1210 305
rect 1484 236 1514 413
rect 117 249 171 265
rect 213 249 267 265
rect 381 249 435 265
rect 477 249 531 265
rect 573 249 627 265
rect 709 249 763 265
rect 1324 255 1378 271
rect 1580 255 1634 271
rect 129 265 159 413
rect 721 265 751 405
rect 1324 271 1354 413
rect 1580 271 1610 413
rect 573 308 627 324
rect 573 324 583 358
rect 617 324 627 358
rect 297 341 351 357
rect 297 357 307 391
rect 341 357 351 391
rect 573 358 627 374
rect 585 374 615 413
rect 297 391 351 407
rect 129 497 159 523
rect 585 497 615 523
rect 721 497 751 523
rect 864 497 894 523
rect 948 497 978 523
rect 1084 497 1114 523
rect 1180 497 1210 523
rect 1324 497 1354 523
rect 1484 497 1514 523
rect 1580 497 1610 523
<< polycont >>
rect 850 186 884 220
rect 946 186 980 220
rect 1082 186 1116 220
rect 1178 186 1212 220
rect 1494 186 1528 220
rect 127 215 161 249
rect 223 215 257 249
rect 391 215 425 249
rect 487 215 521 249
rect 583 215 617 249
rect 719 215 753 249
rect 1334 221 1368 255
rect 1590 221 1624 255
rect 583 324 617 358
rect 307 357 341 391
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
rect 1719 -17 1748 17
rect 175 17 209 64
rect 349 17 383 64
rect 535 17 569 64
rect 904 17 938 64
rect 1124 17 1158 64
rect 1530 17 1564 64
rect 39 69 73 85
rect 265 69 299 85
rect 439 69 473 85
rect 651 69 685 85
rect 820 69 854 85
rect 1014 69 1048 85
rect 1280 69 1314 85
rect 1666 69 1700 85
rect 1250 85 1280 119
rect 1314 85 1436 119
rect 175 98 209 114
rect 349 98 383 114
rect 535 98 569 114
rect 904 98 938 114
rect 1124 98 1158 114
rect 1530 98 1564 114
rect 39 119 73 391
rect 265 119 299 135
rect 439 119 473 135
rect 651 119 685 323
rect 820 119 854 135
rect 1014 119 1048 357
rect 1246 119 1327 153
rect 1368 119 1436 153
rect 1666 119 1700 153
rect 1178 153 1293 186
rect 1402 153 1436 425
rect 1666 153 1685 187
rect 850 169 884 186
rect 946 169 980 186
rect 1082 169 1116 186
rect 1212 186 1293 187
rect 1666 187 1700 425
rect 127 198 161 215
rect 223 198 257 215
rect 391 198 425 215
rect 487 198 521 215
rect 583 198 617 215
rect 719 198 753 215
rect 1334 204 1368 221
rect 1590 204 1624 221
rect 850 220 884 237
rect 946 220 980 255
rect 1082 220 1116 255
rect 1178 220 1212 237
rect 1494 220 1528 237
rect 213 221 223 249
rect 425 221 431 249
rect 521 221 523 249
rect 581 221 583 249
rect 753 221 799 249
rect 1317 221 1334 255
rect 1624 221 1627 255
rect 127 249 161 289
rect 213 249 257 255
rect 391 249 431 255
rect 487 249 523 255
rect 581 249 617 255
rect 719 249 799 255
rect 223 255 257 266
rect 391 255 425 266
rect 487 255 521 266
rect 583 255 617 266
rect 719 255 753 266
rect 1334 255 1368 272
rect 1590 255 1624 272
rect 816 289 850 323
rect 884 289 980 323
rect 583 307 617 324
rect 651 323 980 357
rect 443 324 583 358
rect 307 340 341 357
rect 305 357 307 391
rect 651 357 685 425
rect 443 358 511 392
rect 583 358 617 375
rect 39 391 107 425
rect 307 391 341 408
rect 1014 391 1048 425
rect 443 392 477 425
rect 73 425 75 459
rect 169 430 203 446
rect 541 430 575 446
rect 790 430 824 446
rect 1250 430 1284 446
rect 1530 430 1564 446
rect 39 459 73 475
rect 651 459 685 475
rect 1014 459 1048 475
rect 1402 459 1436 475
rect 1666 459 1700 475
rect 169 480 203 527
rect 541 480 575 527
rect 790 480 824 527
rect 1250 480 1284 527
rect 1530 480 1564 527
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
rect 1719 527 1748 561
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
rect 265 85 299 119
rect 439 85 473 119
rect 651 85 685 119
rect 820 85 854 119
rect 1041 85 1075 119
rect 1494 153 1528 187
rect 1685 153 1719 187
rect 850 186 884 220
rect 1178 186 1212 220
rect 946 255 980 289
rect 1082 255 1116 289
rect 127 289 161 323
rect 850 289 884 323
rect 75 425 109 459
rect 443 425 477 459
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
<< metal1 >>
rect 0 -48 1748 -17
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
rect 1719 -17 1748 17
rect 0 17 1748 48
rect 253 79 311 85
rect 427 79 485 85
rect 639 79 697 85
rect 808 79 866 85
rect 1029 79 1087 85
rect 253 85 265 119
rect 299 85 311 88
rect 427 85 439 88
rect 473 85 485 88
rect 639 85 651 88
rect 685 85 697 119
rect 808 85 820 119
rect 854 85 866 88
rect 1029 85 1041 88
rect 1075 85 1087 119
rect 299 88 439 116
rect 473 88 651 116
rect 854 88 1041 116
rect 299 116 311 119
rect 427 116 439 119
rect 473 116 485 119
rect 639 116 651 119
rect 854 116 866 119
rect 1029 116 1041 119
rect 253 119 311 125
rect 427 119 485 125
rect 639 119 697 125
rect 808 119 866 125
rect 1029 119 1087 125
rect 1482 147 1540 153
rect 1673 147 1731 153
rect 1482 153 1494 187
rect 1528 153 1540 156
rect 1673 153 1685 156
rect 1719 153 1731 187
rect 1528 156 1685 184
rect 844 174 890 186
rect 1166 180 1224 186
rect 1528 184 1540 187
rect 1673 184 1685 187
rect 844 186 850 220
rect 884 186 890 189
rect 1166 186 1178 189
rect 1212 186 1224 220
rect 1482 187 1540 193
rect 1673 187 1731 193
rect 884 189 1178 217
rect 884 217 890 220
rect 1166 217 1178 220
rect 844 220 890 232
rect 1166 220 1224 226
rect 934 249 992 255
rect 1070 249 1128 255
rect 934 255 946 289
rect 980 255 992 258
rect 1070 255 1082 258
rect 1116 255 1128 289
rect 980 258 1082 286
rect 844 277 890 289
rect 115 283 173 289
rect 980 286 992 289
rect 1070 286 1082 289
rect 115 289 127 323
rect 161 289 173 292
rect 844 289 850 292
rect 884 289 890 323
rect 934 289 992 295
rect 1070 289 1128 295
rect 161 292 850 320
rect 161 320 173 323
rect 844 320 850 323
rect 115 323 173 329
rect 844 323 890 335
rect 63 419 121 425
rect 431 419 489 425
rect 63 425 75 459
rect 109 425 121 428
rect 431 425 443 428
rect 477 425 489 459
rect 109 428 443 456
rect 109 456 121 459
rect 431 456 443 459
rect 63 459 121 465
rect 431 459 489 465
rect 0 496 1748 527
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
rect 1719 527 1748 561
rect 0 561 1748 592
<< labels >>
flabel locali s 489 221 523 255 0 FreeSans 200 0 0 0 N
port 1 nsew signal input
flabel locali s 397 221 431 255 0 FreeSans 200 0 0 0 E
port 2 nsew signal input
flabel locali s 305 357 339 391 0 FreeSans 200 0 0 0 W
port 3 nsew signal input
flabel locali s 213 221 247 255 0 FreeSans 200 0 0 0 S
port 4 nsew signal input
flabel locali s 581 221 615 255 0 FreeSans 200 0 0 0 M
port 5 nsew signal input
flabel locali s 1317 221 1351 255 0 FreeSans 200 0 0 0 U
port 6 nsew signal input
flabel locali s 765 221 799 255 0 FreeSans 200 0 0 0 PCHB
port 7 nsew signal input
flabel locali s 1593 221 1627 255 0 FreeSans 200 0 0 0 EVALB
port 8 nsew signal input
flabel metal1 s 0 -48 1748 48 0 FreeSans 200 0 0 0 VGND
port 9 nsew ground bidirectional abutment
flabel pwell s 29 0 63 17 0 FreeSans 200 0 0 0 VNB
port 10 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 11 nsew power bidirectional
flabel metal1 s 0 496 1748 592 0 FreeSans 200 0 0 0 VPWR
port 12 nsew power bidirectional abutment
flabel locali s 1041 85 1075 119 0 FreeSans 200 0 0 0 Y
port 13 nsew signal output
rlabel locali s 265 69 299 135 0 x
<< properties >>
string FIXED_BBOX 0 0 1748 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 1748 203
string MASKHINTS_PSDM 0 271 1748 582
string MASKHINTS_HVTP 0 250 828 544 1288 250 1748 544
<< end >>
