magic
tech sky130A
magscale 1 2
timestamp 1766102400
<< nwell >>
rect -38 261 1510 582
<< pwell >>
rect 0 0 1472 261
<< scnmos >>
rect 87 47 117 131
rect 171 47 201 131
rect 255 47 285 131
rect 457 47 487 131
rect 541 47 571 131
rect 625 47 655 131
rect 871 47 901 177
rect 955 47 985 177
rect 1039 47 1069 177
rect 1135 47 1165 177
rect 1231 47 1261 177
rect 1353 47 1383 131
<< scpmoshvt >>
rect 1135 405 1165 497
rect 87 413 117 497
rect 171 413 201 497
rect 255 413 285 497
rect 1231 413 1261 497
rect 1353 413 1383 497
<< scpmos >>
rect 457 305 487 497
rect 541 305 571 497
rect 625 305 655 497
rect 747 305 777 497
<< ndiff >>
rect 27 47 87 85
rect 117 47 171 55
rect 201 47 255 131
rect 285 47 341 85
rect 401 47 457 85
rect 487 47 541 55
rect 571 47 625 85
rect 655 47 711 55
rect 815 47 871 85
rect 901 47 955 55
rect 985 47 1039 85
rect 1069 47 1135 55
rect 1165 47 1231 85
rect 1261 47 1353 55
rect 1383 47 1439 85
rect 117 55 127 89
rect 161 55 171 89
rect 487 55 497 89
rect 531 55 541 89
rect 655 55 665 89
rect 699 55 711 89
rect 901 55 911 89
rect 945 55 955 89
rect 1069 55 1085 89
rect 1119 55 1135 89
rect 1261 55 1290 89
rect 1324 55 1353 89
rect 27 85 43 119
rect 77 85 87 119
rect 285 85 295 119
rect 329 85 341 119
rect 401 85 413 119
rect 447 85 457 119
rect 571 85 581 119
rect 615 85 625 119
rect 815 85 827 119
rect 861 85 871 119
rect 985 85 995 119
rect 1029 85 1039 119
rect 1165 85 1181 119
rect 1215 85 1231 119
rect 1383 85 1393 119
rect 1427 85 1439 119
rect 117 89 171 131
rect 487 89 541 131
rect 655 89 711 131
rect 901 89 955 177
rect 1069 89 1135 177
rect 1261 89 1353 131
rect 27 119 87 131
rect 285 119 341 131
rect 401 119 457 131
rect 571 119 625 131
rect 815 119 871 177
rect 985 119 1039 177
rect 1165 119 1231 177
rect 1383 119 1439 131
rect 1261 131 1338 177
<< pdiff >>
rect 401 305 457 425
rect 487 305 541 497
rect 571 305 625 313
rect 655 305 747 497
rect 777 305 833 425
rect 571 313 581 347
rect 615 313 625 347
rect 571 347 625 497
rect 1079 405 1135 451
rect 1165 405 1216 413
rect 27 413 87 425
rect 117 413 171 425
rect 201 413 255 425
rect 285 413 341 425
rect 1165 413 1231 425
rect 1261 413 1353 451
rect 1383 413 1439 425
rect 27 425 43 459
rect 77 425 87 459
rect 117 425 127 459
rect 161 425 171 459
rect 201 425 211 459
rect 245 425 255 459
rect 285 425 295 459
rect 329 425 341 459
rect 401 425 413 459
rect 447 425 457 459
rect 777 425 787 459
rect 821 425 833 459
rect 1165 425 1181 459
rect 1215 425 1231 459
rect 1383 425 1393 459
rect 1427 425 1439 459
rect 1079 451 1091 485
rect 1125 451 1135 485
rect 1261 451 1309 485
rect 1343 451 1353 485
rect 27 459 87 497
rect 117 459 171 497
rect 201 459 255 497
rect 285 459 341 497
rect 401 459 457 497
rect 777 459 833 497
rect 1165 459 1231 497
rect 1383 459 1439 497
rect 1079 485 1135 497
rect 1261 485 1353 497
<< ndiffc >>
rect 127 55 161 89
rect 497 55 531 89
rect 665 55 699 89
rect 911 55 945 89
rect 1085 55 1119 89
rect 1290 55 1324 89
rect 43 85 77 119
rect 295 85 329 119
rect 413 85 447 119
rect 581 85 615 119
rect 827 85 861 119
rect 995 85 1029 119
rect 1181 85 1215 119
rect 1393 85 1427 119
<< pdiffc >>
rect 581 313 615 347
rect 43 425 77 459
rect 127 425 161 459
rect 211 425 245 459
rect 295 425 329 459
rect 413 425 447 459
rect 787 425 821 459
rect 1181 425 1215 459
rect 1393 425 1427 459
rect 1091 451 1125 485
rect 1309 451 1343 485
<< poly >>
rect 87 21 117 47
rect 171 21 201 47
rect 255 21 285 47
rect 457 21 487 47
rect 541 21 571 47
rect 625 21 655 47
rect 871 21 901 47
rect 955 21 985 47
rect 1039 21 1069 47
rect 1135 21 1165 47
rect 1231 21 1261 47
rect 1353 21 1383 47
rect 87 131 117 273
rect 171 131 201 153
rect 255 131 285 256
rect 457 131 487 205
rect 541 131 571 185
rect 625 131 655 167
rect 1353 131 1383 207
rect 159 153 213 169
rect 625 167 693 183
rect 159 169 169 203
rect 203 169 213 203
rect 871 177 901 205
rect 955 177 985 341
rect 1039 177 1069 205
rect 1135 177 1165 199
rect 1231 177 1261 199
rect 625 183 649 185
rect 683 183 693 217
rect 541 185 649 215
rect 1123 199 1177 215
rect 1219 199 1273 215
rect 159 203 213 219
rect 445 205 499 221
rect 735 205 789 221
rect 859 205 913 221
rect 1027 205 1081 221
rect 1315 207 1383 223
rect 541 215 571 305
rect 625 215 649 217
rect 1123 215 1133 249
rect 1167 215 1177 249
rect 1219 215 1229 249
rect 1263 215 1273 249
rect 625 217 693 233
rect 171 219 201 413
rect 445 221 455 255
rect 489 221 499 255
rect 735 221 745 255
rect 779 221 789 255
rect 859 221 869 255
rect 903 221 913 255
rect 1027 221 1037 255
rect 1071 221 1081 255
rect 1315 223 1325 257
rect 1359 223 1383 257
rect 625 233 655 305
rect 1123 249 1177 265
rect 1219 249 1273 265
rect 445 255 499 271
rect 735 255 789 271
rect 859 255 913 271
rect 1027 255 1081 271
rect 243 256 297 272
rect 1315 257 1383 273
rect 457 271 487 305
rect 747 271 777 305
rect 243 272 253 306
rect 287 272 297 306
rect 75 273 129 289
rect 1353 273 1383 413
rect 75 289 85 323
rect 119 289 129 323
rect 243 306 297 322
rect 1123 307 1177 323
rect 1219 307 1273 323
rect 255 322 285 413
rect 75 323 129 339
rect 1123 323 1133 357
rect 1167 323 1177 357
rect 1219 323 1229 357
rect 1263 323 1273 357
rect 87 339 117 413
rect 943 341 997 357
rect 943 357 953 391
rect 987 357 997 391
rect 1123 357 1177 373
rect 1219 357 1273 373
rect 1135 373 1165 405
rect 1231 373 1261 413
rect 943 391 997 407
rect 87 497 117 523
rect 171 497 201 523
rect 255 497 285 523
rect 457 497 487 523
rect 541 497 571 523
rect 625 497 655 523
rect 747 497 777 523
rect 1135 497 1165 523
rect 1231 497 1261 523
rect 1353 497 1383 523
<< polycont >>
rect 169 169 203 203
rect 649 183 683 217
rect 1133 215 1167 249
rect 1229 215 1263 249
rect 455 221 489 255
rect 745 221 779 255
rect 869 221 903 255
rect 1037 221 1071 255
rect 1325 223 1359 257
rect 253 272 287 306
rect 85 289 119 323
rect 1133 323 1167 357
rect 1229 323 1263 357
rect 953 357 987 391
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
rect 1443 -17 1472 17
rect 127 17 161 55
rect 497 17 531 55
rect 665 17 699 55
rect 911 17 945 55
rect 1085 17 1119 55
rect 1290 17 1324 55
rect 111 55 127 89
rect 161 55 177 89
rect 481 55 497 89
rect 531 55 547 89
rect 649 55 665 89
rect 699 55 715 89
rect 895 55 911 89
rect 945 55 961 89
rect 1069 55 1085 89
rect 1119 55 1135 89
rect 1274 55 1290 89
rect 1324 55 1340 89
rect 17 69 77 85
rect 295 69 355 85
rect 413 69 447 85
rect 581 69 615 85
rect 827 69 861 85
rect 995 69 1029 85
rect 1181 69 1215 85
rect 1393 69 1455 85
rect 17 85 43 119
rect 329 85 355 119
rect 1427 85 1455 119
rect 17 119 77 135
rect 295 119 355 135
rect 413 119 447 123
rect 581 119 615 123
rect 827 119 861 123
rect 995 119 1029 123
rect 1181 119 1215 123
rect 1393 119 1455 135
rect 413 123 615 157
rect 649 123 1359 157
rect 17 135 51 169
rect 321 135 355 221
rect 1421 135 1455 323
rect 169 152 203 169
rect 581 157 615 313
rect 649 157 683 183
rect 1325 157 1359 223
rect 17 169 169 203
rect 1133 198 1167 215
rect 1229 198 1263 215
rect 17 203 51 409
rect 169 203 203 220
rect 455 204 489 221
rect 745 204 779 221
rect 869 204 903 221
rect 1037 204 1071 221
rect 649 217 683 425
rect 321 221 455 255
rect 857 221 869 255
rect 1071 221 1075 255
rect 1225 221 1229 249
rect 1133 249 1167 266
rect 1225 249 1263 255
rect 253 255 287 272
rect 321 255 355 357
rect 455 255 489 272
rect 745 255 779 272
rect 869 255 903 272
rect 1037 255 1071 272
rect 1229 255 1263 266
rect 1325 257 1359 274
rect 85 272 119 289
rect 119 289 155 323
rect 213 289 253 306
rect 213 306 287 323
rect 1133 306 1167 323
rect 1229 306 1263 323
rect 85 323 119 340
rect 1263 323 1455 357
rect 953 340 987 357
rect 581 347 615 363
rect 211 357 355 391
rect 949 357 953 391
rect 1041 357 1167 391
rect 1229 357 1263 374
rect 1421 357 1455 409
rect 211 391 245 425
rect 953 391 987 408
rect 17 409 77 425
rect 1393 409 1455 425
rect 17 425 43 459
rect 111 425 127 459
rect 161 425 177 459
rect 279 425 295 459
rect 329 425 345 459
rect 397 425 413 459
rect 447 425 463 459
rect 771 425 787 459
rect 821 425 837 459
rect 1165 425 1181 459
rect 1215 425 1231 459
rect 1427 425 1455 459
rect 1091 435 1125 451
rect 1309 435 1343 451
rect 17 459 77 475
rect 127 459 161 527
rect 211 459 245 475
rect 295 459 329 527
rect 413 459 447 527
rect 787 459 821 527
rect 1393 459 1455 475
rect 1091 485 1125 527
rect 1309 485 1343 527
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
rect 1443 527 1472 561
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
rect 455 221 489 255
rect 745 221 779 255
rect 649 425 683 459
rect 1181 425 1215 459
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
<< metal1 >>
rect 0 -48 1472 -17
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
rect 1443 -17 1472 17
rect 0 17 1472 48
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
rect 637 419 695 425
rect 1169 419 1227 425
rect 637 425 649 459
rect 683 425 695 428
rect 1169 425 1181 428
rect 1215 425 1227 459
rect 683 428 1181 456
rect 683 456 695 459
rect 1169 456 1181 459
rect 637 459 695 465
rect 1169 459 1227 465
rect 0 496 1472 527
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
rect 1443 527 1472 561
rect 0 561 1472 592
<< labels >>
flabel locali s 949 357 983 391 0 FreeSans 200 0 0 0 N
port 1 nsew signal input
flabel locali s 1041 221 1075 255 0 FreeSans 200 0 0 0 E
port 2 nsew signal input
flabel locali s 1133 221 1167 255 0 FreeSans 200 0 0 0 W
port 3 nsew signal input
flabel locali s 1225 221 1259 255 0 FreeSans 200 0 0 0 S
port 4 nsew signal input
flabel locali s 857 221 891 255 0 FreeSans 200 0 0 0 M
port 5 nsew signal input
flabel locali s 213 289 247 323 0 FreeSans 200 0 0 0 U
port 6 nsew signal input
flabel locali s 1041 357 1075 391 0 FreeSans 200 0 0 0 PCHB
port 7 nsew signal input
flabel locali s 121 289 155 323 0 FreeSans 200 0 0 0 EVALB
port 8 nsew signal input
flabel metal1 s 0 -48 1472 48 0 FreeSans 200 0 0 0 VGND
port 9 nsew ground bidirectional abutment
flabel pwell s 29 0 63 17 0 FreeSans 200 0 0 0 VNB
port 10 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 11 nsew power bidirectional
flabel metal1 s 0 496 1472 592 0 FreeSans 200 0 0 0 VPWR
port 12 nsew power bidirectional abutment
flabel locali s 581 289 615 323 0 FreeSans 200 0 0 0 Y
port 13 nsew signal output
rlabel locali s 827 69 861 157 0 x
<< properties >>
string FIXED_BBOX 0 0 1472 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 1472 203
string MASKHINTS_PSDM 0 271 1472 582
string MASKHINTS_HVTP 0 250 368 544 828 250 1472 544
<< end >>
