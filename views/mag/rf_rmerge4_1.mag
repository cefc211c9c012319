magic
tech sky130A
magscale 1 2
timestamp 1766102400
<< nwell >>
rect -38 261 1694 582
<< pwell >>
rect 0 0 1656 261
<< scnmos >>
rect 87 47 117 131
rect 171 47 201 131
rect 255 47 285 131
rect 457 47 487 131
rect 541 47 571 131
rect 1055 47 1085 177
rect 1139 47 1169 177
rect 1223 47 1253 177
rect 1319 47 1349 177
rect 1415 47 1445 177
rect 1537 47 1567 131
<< scpmoshvt >>
rect 1319 405 1349 497
rect 87 413 117 497
rect 171 413 201 497
rect 255 413 285 497
rect 1414 413 1474 497
rect 1537 413 1567 497
<< scpmos >>
rect 457 297 487 425
rect 541 297 571 425
rect 625 297 655 425
rect 747 297 777 425
rect 831 297 861 425
rect 903 297 933 425
<< ndiff >>
rect 27 47 87 85
rect 117 47 171 55
rect 201 47 255 131
rect 285 47 341 85
rect 401 47 457 55
rect 487 47 541 85
rect 571 47 627 55
rect 999 47 1055 85
rect 1085 47 1139 55
rect 1169 47 1223 85
rect 1253 47 1319 55
rect 1349 47 1415 85
rect 1445 47 1537 55
rect 1567 47 1623 85
rect 117 55 127 89
rect 161 55 171 89
rect 401 55 413 89
rect 447 55 457 89
rect 571 55 581 89
rect 615 55 627 89
rect 1085 55 1095 89
rect 1129 55 1139 89
rect 1253 55 1269 89
rect 1303 55 1319 89
rect 1445 55 1474 89
rect 1508 55 1537 89
rect 27 85 43 119
rect 77 85 87 119
rect 285 85 295 119
rect 329 85 341 119
rect 487 85 497 119
rect 531 85 541 119
rect 999 85 1011 119
rect 1045 85 1055 119
rect 1169 85 1179 119
rect 1213 85 1223 119
rect 1349 85 1365 119
rect 1399 85 1415 119
rect 1567 85 1577 119
rect 1611 85 1623 119
rect 117 89 171 131
rect 401 89 457 131
rect 571 89 627 131
rect 1085 89 1139 177
rect 1253 89 1319 177
rect 1445 89 1537 131
rect 27 119 87 131
rect 285 119 341 131
rect 487 119 541 131
rect 999 119 1055 177
rect 1169 119 1223 177
rect 1349 119 1415 177
rect 1567 119 1623 131
rect 1445 131 1522 177
<< pdiff >>
rect 401 297 457 309
rect 487 297 541 425
rect 571 297 625 309
rect 655 297 747 425
rect 777 297 831 309
rect 861 297 903 425
rect 933 297 989 309
rect 401 309 413 343
rect 447 309 457 343
rect 571 309 581 343
rect 615 309 625 343
rect 777 309 787 343
rect 821 309 831 343
rect 933 309 943 343
rect 977 309 989 343
rect 401 343 457 377
rect 571 343 625 377
rect 777 343 831 377
rect 933 343 989 377
rect 401 377 413 411
rect 447 377 457 411
rect 571 377 581 411
rect 615 377 625 411
rect 777 377 787 411
rect 821 377 831 411
rect 933 377 943 411
rect 977 377 989 411
rect 1263 405 1319 451
rect 1349 405 1399 413
rect 401 411 457 425
rect 571 411 625 425
rect 777 411 831 425
rect 933 411 989 425
rect 27 413 87 425
rect 117 413 171 425
rect 201 413 255 425
rect 285 413 341 425
rect 1349 413 1414 425
rect 1474 413 1537 451
rect 1567 413 1623 425
rect 27 425 43 459
rect 77 425 87 459
rect 117 425 127 459
rect 161 425 171 459
rect 201 425 211 459
rect 245 425 255 459
rect 285 425 295 459
rect 329 425 341 459
rect 1349 425 1365 459
rect 1399 425 1414 459
rect 1567 425 1577 459
rect 1611 425 1623 459
rect 1263 451 1275 485
rect 1309 451 1319 485
rect 1474 451 1493 485
rect 1527 451 1537 485
rect 27 459 87 497
rect 117 459 171 497
rect 201 459 255 497
rect 285 459 341 497
rect 1349 459 1414 497
rect 1567 459 1623 497
rect 1263 485 1319 497
rect 1474 485 1537 497
<< ndiffc >>
rect 127 55 161 89
rect 413 55 447 89
rect 581 55 615 89
rect 1095 55 1129 89
rect 1269 55 1303 89
rect 1474 55 1508 89
rect 43 85 77 119
rect 295 85 329 119
rect 497 85 531 119
rect 1011 85 1045 119
rect 1179 85 1213 119
rect 1365 85 1399 119
rect 1577 85 1611 119
<< pdiffc >>
rect 413 309 447 343
rect 581 309 615 343
rect 787 309 821 343
rect 943 309 977 343
rect 413 377 447 411
rect 581 377 615 411
rect 787 377 821 411
rect 943 377 977 411
rect 43 425 77 459
rect 127 425 161 459
rect 211 425 245 459
rect 295 425 329 459
rect 1365 425 1399 459
rect 1577 425 1611 459
rect 1275 451 1309 485
rect 1493 451 1527 485
<< poly >>
rect 87 21 117 47
rect 171 21 201 47
rect 255 21 285 47
rect 457 21 487 47
rect 541 21 571 47
rect 1055 21 1085 47
rect 1139 21 1169 47
rect 1223 21 1253 47
rect 1319 21 1349 47
rect 1415 21 1445 47
rect 1537 21 1567 47
rect 87 131 117 273
rect 171 131 201 153
rect 255 131 285 256
rect 457 131 487 200
rect 541 131 571 185
rect 1537 131 1567 207
rect 159 153 213 169
rect 903 167 957 183
rect 159 169 169 203
rect 203 169 213 203
rect 1055 177 1085 205
rect 1139 177 1169 341
rect 1223 177 1253 205
rect 1319 177 1349 199
rect 1415 177 1445 199
rect 903 183 913 217
rect 947 183 957 217
rect 541 185 655 215
rect 1307 199 1361 215
rect 1403 199 1457 215
rect 445 200 499 216
rect 735 200 861 216
rect 159 203 213 219
rect 1043 205 1097 221
rect 1211 205 1265 221
rect 1499 207 1567 223
rect 541 215 571 297
rect 625 215 655 297
rect 1307 215 1317 249
rect 1351 215 1361 249
rect 1403 215 1413 249
rect 1447 215 1457 249
rect 445 216 455 250
rect 489 216 499 250
rect 735 216 745 250
rect 779 216 861 250
rect 903 217 957 233
rect 171 219 201 413
rect 1043 221 1053 255
rect 1087 221 1097 255
rect 1211 221 1221 255
rect 1255 221 1265 255
rect 1499 223 1509 257
rect 1543 223 1567 257
rect 903 233 933 297
rect 1307 249 1361 265
rect 1403 249 1457 265
rect 445 250 499 266
rect 735 250 861 266
rect 1043 255 1097 271
rect 1211 255 1265 271
rect 243 256 297 272
rect 1499 257 1567 273
rect 457 266 487 297
rect 747 266 777 297
rect 831 266 861 297
rect 243 272 253 306
rect 287 272 297 306
rect 75 273 129 289
rect 1537 273 1567 413
rect 75 289 85 323
rect 119 289 129 323
rect 243 306 297 322
rect 1307 307 1361 323
rect 1403 307 1474 323
rect 255 322 285 413
rect 75 323 129 339
rect 1307 323 1317 357
rect 1351 323 1361 357
rect 1403 323 1413 357
rect 1447 323 1474 357
rect 87 339 117 413
rect 1127 341 1181 357
rect 1127 357 1137 391
rect 1171 357 1181 391
rect 1307 357 1361 373
rect 1403 357 1474 373
rect 1319 373 1349 405
rect 1414 373 1474 413
rect 1127 391 1181 407
rect 457 425 487 451
rect 541 425 571 451
rect 625 425 655 493
rect 747 425 777 451
rect 831 425 861 451
rect 903 425 933 493
rect 625 493 933 523
rect 87 497 117 523
rect 171 497 201 523
rect 255 497 285 523
rect 1319 497 1349 523
rect 1414 497 1474 523
rect 1537 497 1567 523
<< polycont >>
rect 169 169 203 203
rect 913 183 947 217
rect 1317 215 1351 249
rect 1413 215 1447 249
rect 455 216 489 250
rect 745 216 779 250
rect 1053 221 1087 255
rect 1221 221 1255 255
rect 1509 223 1543 257
rect 253 272 287 306
rect 85 289 119 323
rect 1317 323 1351 357
rect 1413 323 1447 357
rect 1137 357 1171 391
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
rect 1627 -17 1656 17
rect 127 17 161 55
rect 413 17 447 55
rect 581 17 615 55
rect 1095 17 1129 55
rect 1269 17 1303 55
rect 1474 17 1508 55
rect 111 55 127 89
rect 161 55 177 89
rect 397 55 413 89
rect 447 55 463 89
rect 565 55 581 89
rect 615 55 631 89
rect 1079 55 1095 89
rect 1129 55 1145 89
rect 1253 55 1269 89
rect 1303 55 1319 89
rect 1458 55 1474 89
rect 1508 55 1524 89
rect 17 69 77 85
rect 295 69 355 85
rect 497 69 531 85
rect 1011 69 1045 85
rect 1179 69 1213 85
rect 1365 69 1399 85
rect 1577 69 1639 85
rect 17 85 43 119
rect 329 85 355 119
rect 1611 85 1639 119
rect 17 119 77 135
rect 295 119 355 135
rect 497 119 531 123
rect 1011 119 1045 123
rect 1179 119 1213 123
rect 1365 119 1399 123
rect 1577 119 1639 135
rect 497 123 615 157
rect 913 123 1543 149
rect 17 135 51 169
rect 321 135 355 221
rect 1605 135 1639 323
rect 879 149 1543 157
rect 169 152 203 169
rect 581 157 615 289
rect 879 157 947 183
rect 1509 157 1543 223
rect 17 169 169 203
rect 873 183 913 217
rect 1317 198 1351 215
rect 1413 198 1447 215
rect 455 199 489 216
rect 745 199 779 216
rect 17 203 51 409
rect 169 203 203 220
rect 1053 204 1087 221
rect 1221 204 1255 221
rect 873 217 947 234
rect 321 221 455 255
rect 1041 221 1053 255
rect 1255 221 1259 255
rect 1409 221 1413 249
rect 873 234 907 425
rect 1317 249 1351 266
rect 1409 249 1447 255
rect 253 255 287 272
rect 321 255 355 357
rect 455 255 489 267
rect 745 255 779 267
rect 1053 255 1087 272
rect 1221 255 1255 272
rect 1413 255 1447 266
rect 1509 257 1543 274
rect 85 272 119 289
rect 119 289 155 323
rect 213 289 253 306
rect 213 306 287 323
rect 1317 306 1351 323
rect 1413 306 1447 323
rect 397 309 413 343
rect 447 309 463 343
rect 771 309 787 343
rect 821 309 837 343
rect 85 323 119 340
rect 1447 323 1639 357
rect 1137 340 1171 357
rect 397 343 463 377
rect 581 343 615 377
rect 771 343 837 377
rect 943 343 977 377
rect 211 357 355 391
rect 1133 357 1137 391
rect 1225 357 1351 391
rect 1413 357 1447 374
rect 1605 357 1639 409
rect 397 377 413 411
rect 447 377 463 411
rect 771 377 787 411
rect 821 377 837 411
rect 211 391 245 425
rect 1137 391 1171 408
rect 17 409 77 425
rect 1577 409 1639 425
rect 397 411 463 527
rect 581 411 615 427
rect 771 411 837 527
rect 943 411 977 427
rect 17 425 43 459
rect 111 425 127 459
rect 161 425 177 459
rect 279 425 295 459
rect 329 425 345 459
rect 1349 425 1365 459
rect 1399 425 1415 459
rect 1611 425 1639 459
rect 1275 435 1309 451
rect 1493 435 1527 451
rect 17 459 77 475
rect 127 459 161 527
rect 211 459 245 475
rect 295 459 329 527
rect 1577 459 1639 475
rect 1275 485 1309 527
rect 1493 485 1527 527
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
rect 1627 527 1656 561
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
rect 455 221 489 255
rect 745 221 779 255
rect 581 289 615 323
rect 943 289 977 323
rect 873 425 907 459
rect 1365 425 1399 459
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
<< metal1 >>
rect 0 -48 1656 -17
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
rect 1627 -17 1656 17
rect 0 17 1656 48
rect 443 215 501 221
rect 733 215 791 221
rect 443 221 455 255
rect 489 221 501 224
rect 733 221 745 224
rect 779 221 791 255
rect 489 224 745 252
rect 489 252 501 255
rect 733 252 745 255
rect 443 255 501 261
rect 733 255 791 261
rect 569 283 627 289
rect 931 283 989 289
rect 569 289 581 323
rect 615 289 627 292
rect 931 289 943 292
rect 977 289 989 323
rect 615 292 943 320
rect 615 320 627 323
rect 931 320 943 323
rect 569 323 627 329
rect 931 323 989 329
rect 861 419 919 425
rect 1353 419 1411 425
rect 861 425 873 459
rect 907 425 919 428
rect 1353 425 1365 428
rect 1399 425 1411 459
rect 907 428 1365 456
rect 907 456 919 459
rect 1353 456 1365 459
rect 861 459 919 465
rect 1353 459 1411 465
rect 0 496 1656 527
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
rect 1627 527 1656 561
rect 0 561 1656 592
<< labels >>
flabel locali s 1133 357 1167 391 0 FreeSans 200 0 0 0 N
port 1 nsew signal input
flabel locali s 1225 221 1259 255 0 FreeSans 200 0 0 0 E
port 2 nsew signal input
flabel locali s 1317 221 1351 255 0 FreeSans 200 0 0 0 W
port 3 nsew signal input
flabel locali s 1409 221 1443 255 0 FreeSans 200 0 0 0 S
port 4 nsew signal input
flabel locali s 1041 221 1075 255 0 FreeSans 200 0 0 0 M
port 5 nsew signal input
flabel locali s 213 289 247 323 0 FreeSans 200 0 0 0 U
port 6 nsew signal input
flabel locali s 1225 357 1259 391 0 FreeSans 200 0 0 0 PCHB
port 7 nsew signal input
flabel locali s 121 289 155 323 0 FreeSans 200 0 0 0 EVALB
port 8 nsew signal input
flabel metal1 s 0 -48 1656 48 0 FreeSans 200 0 0 0 VGND
port 9 nsew ground bidirectional abutment
flabel pwell s 29 0 63 17 0 FreeSans 200 0 0 0 VNB
port 10 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 11 nsew power bidirectional
flabel metal1 s 0 496 1656 592 0 FreeSans 200 0 0 0 VPWR
port 12 nsew power bidirectional abutment
flabel locali s 581 289 615 323 0 FreeSans 200 0 0 0 Y
port 13 nsew signal output
rlabel locali s 1011 69 1045 157 0 x
<< properties >>
string FIXED_BBOX 0 0 1656 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 1656 203
string MASKHINTS_PSDM 0 271 1656 582
string MASKHINTS_HVTP 0 250 421 544 421 461 969 544 969 250 1656 544
<< end >>
