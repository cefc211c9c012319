magic
tech sky130A
magscale 1 2
timestamp 1766102400
<< nwell >>
rect -38 261 774 582
<< pwell >>
rect 0 0 736 261
<< scnmos >>
rect 102 47 132 177
rect 186 47 216 177
rect 306 47 336 177
rect 390 47 420 177
rect 500 47 530 177
<< scpmoshvt >>
rect 102 297 132 497
rect 186 297 216 497
rect 306 297 336 497
rect 390 297 420 497
rect 500 297 530 497
<< ndiff >>
rect 46 47 102 64
rect 132 47 186 85
rect 216 47 306 64
rect 336 47 390 85
rect 420 47 500 64
rect 530 47 632 85
rect 46 64 58 98
rect 92 64 102 98
rect 216 64 244 98
rect 278 64 306 98
rect 420 64 443 98
rect 477 64 500 98
rect 132 85 142 119
rect 176 85 186 119
rect 336 85 346 119
rect 380 85 390 119
rect 530 85 586 119
rect 620 85 632 119
rect 46 98 102 177
rect 216 98 306 177
rect 420 98 500 177
rect 132 119 186 177
rect 336 119 390 177
rect 530 119 632 177
<< pdiff >>
rect 46 297 102 446
rect 132 297 186 357
rect 216 297 306 446
rect 336 297 390 357
rect 420 297 500 446
rect 530 297 632 357
rect 132 357 142 391
rect 176 357 186 391
rect 336 357 346 391
rect 380 357 390 391
rect 530 357 586 391
rect 620 357 632 391
rect 132 391 186 425
rect 336 391 390 425
rect 530 391 632 425
rect 132 425 142 459
rect 176 425 186 459
rect 336 425 346 459
rect 380 425 390 459
rect 530 425 586 459
rect 620 425 632 459
rect 46 446 58 480
rect 92 446 102 480
rect 216 446 244 480
rect 278 446 306 480
rect 420 446 443 480
rect 477 446 500 480
rect 132 459 186 497
rect 336 459 390 497
rect 530 459 632 497
rect 46 480 102 497
rect 216 480 306 497
rect 420 480 500 497
<< ndiffc >>
rect 58 64 92 98
rect 244 64 278 98
rect 443 64 477 98
rect 142 85 176 119
rect 346 85 380 119
rect 586 85 620 119
<< pdiffc >>
rect 142 357 176 391
rect 346 357 380 391
rect 586 357 620 391
rect 142 425 176 459
rect 346 425 380 459
rect 586 425 620 459
rect 58 446 92 480
rect 244 446 278 480
rect 443 446 477 480
<< poly >>
rect 102 21 132 47
rect 186 21 216 47
rect 306 21 336 47
rect 390 21 420 47
rect 500 21 530 47
rect 102 177 132 199
rect 186 177 216 199
rect 306 177 336 199
rect 390 177 420 199
rect 500 177 530 199
rect 64 199 458 215
rect 500 199 554 215
rect 64 215 74 249
rect 108 215 210 249
rect 244 215 278 249
rect 312 215 414 249
rect 448 215 458 249
rect 500 215 510 249
rect 544 215 554 249
rect 64 249 458 265
rect 500 249 554 265
rect 102 265 132 297
rect 186 265 216 297
rect 306 265 336 297
rect 390 265 420 297
rect 500 265 530 297
rect 102 497 132 523
rect 186 497 216 523
rect 306 497 336 523
rect 390 497 420 523
rect 500 497 530 523
<< polycont >>
rect 74 215 108 249
rect 210 215 244 249
rect 278 215 312 249
rect 414 215 448 249
rect 510 215 544 249
<< locali >>
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 736 17
rect 58 17 92 64
rect 244 17 278 64
rect 443 17 477 64
rect 142 69 176 85
rect 346 69 380 85
rect 586 69 620 85
rect 58 98 92 114
rect 244 98 278 114
rect 443 98 477 114
rect 142 119 176 323
rect 346 119 380 323
rect 586 119 620 153
rect 615 153 620 187
rect 244 181 278 187
rect 74 187 108 215
rect 244 187 312 198
rect 586 187 620 323
rect 210 198 312 215
rect 414 198 448 215
rect 510 198 544 215
rect 244 215 278 249
rect 489 221 510 249
rect 74 249 108 266
rect 210 249 244 266
rect 278 249 312 266
rect 414 249 448 357
rect 489 249 544 255
rect 510 255 544 266
rect 142 323 210 357
rect 312 323 380 357
rect 552 323 620 357
rect 121 357 142 391
rect 176 357 346 391
rect 414 357 586 391
rect 142 391 176 425
rect 346 391 380 425
rect 586 391 620 425
rect 58 430 92 446
rect 244 430 278 446
rect 443 430 477 446
rect 142 459 176 475
rect 346 459 380 475
rect 586 459 620 475
rect 58 480 92 527
rect 244 480 278 527
rect 443 480 477 527
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 736 561
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 74 153 108 187
rect 278 153 312 187
rect 581 153 615 187
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
rect 673 527 707 561
<< metal1 >>
rect 0 -48 736 -17
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 736 17
rect 0 17 736 48
rect 62 147 120 153
rect 266 147 324 153
rect 569 147 627 153
rect 62 153 74 187
rect 108 153 120 156
rect 266 153 278 156
rect 312 153 324 156
rect 569 153 581 156
rect 615 153 627 187
rect 108 156 278 184
rect 312 156 581 184
rect 108 184 120 187
rect 266 184 278 187
rect 312 184 324 187
rect 569 184 581 187
rect 62 187 120 193
rect 266 187 324 193
rect 569 187 627 193
rect 0 496 736 527
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 736 561
rect 0 561 736 592
<< labels >>
flabel locali s 489 221 523 255 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel metal1 s 0 -48 736 48 0 FreeSans 200 0 0 0 VGND
port 2 nsew ground bidirectional abutment
flabel pwell s 29 0 63 17 0 FreeSans 200 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 4 nsew power bidirectional
flabel metal1 s 0 496 736 592 0 FreeSans 200 0 0 0 VPWR
port 5 nsew power bidirectional abutment
flabel locali s 121 357 155 391 0 FreeSans 200 0 0 0 X
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 736 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 736 203
string MASKHINTS_PSDM 0 271 736 582
string MASKHINTS_HVTP 0 250 736 544
<< end >>
