magic
tech sky130A
magscale 1 2
timestamp 1766102400
<< nwell >>
rect -38 261 958 582
<< pwell >>
rect 0 0 920 261
<< scnmos >>
rect 83 47 113 131
rect 371 47 401 131
rect 515 47 545 131
rect 675 47 705 131
rect 759 47 789 131
<< scpmoshvt >>
rect 83 413 113 497
rect 371 413 401 497
rect 515 413 545 497
rect 675 413 705 497
rect 759 413 789 497
<< ndiff >>
rect 27 47 83 64
rect 113 47 215 85
rect 269 47 371 85
rect 401 47 515 85
rect 545 47 675 85
rect 705 47 759 64
rect 789 47 891 85
rect 27 64 39 98
rect 73 64 83 98
rect 705 64 715 98
rect 749 64 759 98
rect 113 85 169 119
rect 203 85 215 119
rect 269 85 281 119
rect 315 85 371 119
rect 401 85 441 119
rect 475 85 515 119
rect 545 85 593 119
rect 627 85 675 119
rect 789 85 845 119
rect 879 85 891 119
rect 27 98 83 131
rect 705 98 759 131
rect 113 119 215 131
rect 269 119 371 131
rect 401 119 515 131
rect 545 119 675 131
rect 789 119 891 131
<< pdiff >>
rect 27 413 83 446
rect 113 413 215 425
rect 269 413 371 425
rect 401 413 515 425
rect 545 413 675 425
rect 705 413 759 446
rect 789 413 891 425
rect 113 425 169 459
rect 203 425 215 459
rect 269 425 281 459
rect 315 425 371 459
rect 401 425 441 459
rect 475 425 515 459
rect 545 425 593 459
rect 627 425 675 459
rect 789 425 845 459
rect 879 425 891 459
rect 27 446 39 480
rect 73 446 83 480
rect 705 446 715 480
rect 749 446 759 480
rect 113 459 215 497
rect 269 459 371 497
rect 401 459 515 497
rect 545 459 675 497
rect 789 459 891 497
rect 27 480 83 497
rect 705 480 759 497
<< ndiffc >>
rect 39 64 73 98
rect 715 64 749 98
rect 169 85 203 119
rect 281 85 315 119
rect 441 85 475 119
rect 593 85 627 119
rect 845 85 879 119
<< pdiffc >>
rect 169 425 203 459
rect 281 425 315 459
rect 441 425 475 459
rect 593 425 627 459
rect 845 425 879 459
rect 39 446 73 480
rect 715 446 749 480
<< poly >>
rect 83 21 113 47
rect 371 21 401 47
rect 515 21 545 47
rect 675 21 705 47
rect 759 21 789 47
rect 83 131 113 205
rect 371 131 401 146
rect 515 131 545 170
rect 675 131 705 170
rect 759 131 789 170
rect 371 146 473 170
rect 347 170 473 176
rect 515 170 569 186
rect 651 170 705 186
rect 747 170 801 186
rect 347 176 401 186
rect 443 176 473 368
rect 347 186 357 220
rect 391 186 401 220
rect 515 186 525 220
rect 559 186 569 220
rect 651 186 661 220
rect 695 186 705 220
rect 747 186 757 220
rect 791 186 801 220
rect 71 205 125 221
rect 347 220 401 236
rect 515 220 569 236
rect 651 220 705 236
rect 747 220 801 236
rect 71 221 81 255
rect 115 221 125 255
rect 675 236 705 413
rect 759 236 789 413
rect 71 255 125 271
rect 83 271 113 413
rect 347 308 401 324
rect 347 324 357 358
rect 391 324 401 358
rect 347 358 401 374
rect 443 368 545 398
rect 371 374 401 413
rect 515 398 545 413
rect 83 497 113 523
rect 371 497 401 523
rect 515 497 545 523
rect 675 497 705 523
rect 759 497 789 523
<< polycont >>
rect 357 186 391 220
rect 525 186 559 220
rect 661 186 695 220
rect 757 186 791 220
rect 81 221 115 255
rect 357 324 391 358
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
rect 891 -17 920 17
rect 39 17 73 64
rect 715 17 749 64
rect 169 69 203 85
rect 281 69 315 85
rect 441 69 475 85
rect 593 69 627 85
rect 845 69 879 85
rect 315 85 339 119
rect 581 85 593 119
rect 39 98 73 114
rect 715 98 749 114
rect 169 119 203 290
rect 281 119 315 425
rect 441 119 475 255
rect 593 119 627 425
rect 845 119 879 186
rect 357 169 391 186
rect 525 169 559 186
rect 661 169 695 186
rect 757 169 791 186
rect 81 204 115 221
rect 357 220 391 221
rect 525 220 559 425
rect 661 220 695 237
rect 757 220 791 255
rect 845 220 879 425
rect 63 221 81 255
rect 81 255 115 272
rect 441 255 443 289
rect 441 289 475 425
rect 169 290 237 324
rect 357 307 391 324
rect 169 324 213 358
rect 169 358 237 392
rect 357 358 391 425
rect 169 392 203 425
rect 39 430 73 446
rect 715 430 749 446
rect 169 459 203 475
rect 281 459 315 475
rect 441 459 475 475
rect 593 459 627 475
rect 845 459 879 475
rect 39 480 73 527
rect 715 480 749 527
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
rect 891 527 920 561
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
rect 661 186 695 220
rect 845 186 879 220
rect 29 221 63 255
rect 357 221 391 255
rect 443 255 477 289
rect 757 255 791 289
rect 213 324 247 358
rect 357 324 391 358
rect 357 425 391 459
rect 525 425 559 459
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
<< metal1 >>
rect 0 -48 920 -17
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
rect 891 -17 920 17
rect 0 17 920 48
rect 649 180 707 186
rect 833 180 891 186
rect 649 186 661 220
rect 695 186 707 189
rect 833 186 845 189
rect 879 186 891 220
rect 695 189 845 217
rect 17 215 75 221
rect 345 215 403 221
rect 695 217 707 220
rect 833 217 845 220
rect 649 220 707 226
rect 833 220 891 226
rect 17 221 29 255
rect 63 221 75 224
rect 345 221 357 224
rect 391 221 403 255
rect 63 224 357 252
rect 431 249 489 255
rect 745 249 803 255
rect 63 252 75 255
rect 345 252 357 255
rect 17 255 75 261
rect 345 255 403 261
rect 431 255 443 289
rect 477 255 489 258
rect 745 255 757 258
rect 791 255 803 289
rect 477 258 757 286
rect 477 286 489 289
rect 745 286 757 289
rect 431 289 489 295
rect 745 289 803 295
rect 201 318 259 324
rect 345 318 403 324
rect 201 324 213 358
rect 247 324 259 327
rect 345 324 357 327
rect 391 324 403 358
rect 247 327 357 355
rect 247 355 259 358
rect 345 355 357 358
rect 201 358 259 364
rect 345 358 403 364
rect 345 419 403 425
rect 513 419 571 425
rect 345 425 357 459
rect 391 425 403 428
rect 513 425 525 428
rect 559 425 571 459
rect 391 428 525 456
rect 391 456 403 459
rect 513 456 525 459
rect 345 459 403 465
rect 513 459 571 465
rect 0 496 920 527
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
rect 891 527 920 561
rect 0 561 920 592
<< labels >>
flabel locali s 305 85 339 119 0 FreeSans 200 0 0 0 D
port 1 nsew signal input
flabel locali s 29 221 63 255 0 FreeSans 200 0 0 0 WL
port 2 nsew signal input
flabel metal1 s 0 -48 920 48 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell s 29 0 63 17 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 s 0 496 920 592 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali s 581 85 615 119 0 FreeSans 200 0 0 0 Q
port 7 nsew signal output
rlabel locali s 441 69 475 135 0 stored
<< properties >>
string FIXED_BBOX 0 0 920 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 920 203
string MASKHINTS_PSDM 0 271 920 582
string MASKHINTS_HVTP 0 250 920 544
<< end >>
