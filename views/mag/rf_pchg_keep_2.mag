magic
tech sky130A
magscale 1 2
timestamp 1766102400
<< nwell >>
rect -38 261 866 582
<< pwell >>
rect 0 0 828 261
<< scnmos >>
rect 184 47 214 131
<< scpmoshvt >>
rect 184 297 214 497
rect 296 297 326 497
rect 88 329 118 497
rect 392 329 592 497
rect 634 329 664 497
<< ndiff >>
rect 128 47 184 64
rect 214 47 284 85
rect 128 64 140 98
rect 174 64 184 98
rect 214 85 238 119
rect 272 85 284 119
rect 128 98 184 131
rect 214 119 284 131
<< pdiff >>
rect 133 297 184 329
rect 214 297 296 357
rect 326 297 377 329
rect 32 329 88 357
rect 118 329 184 446
rect 326 329 392 446
rect 592 329 634 497
rect 664 329 720 425
rect 32 357 44 391
rect 78 357 88 391
rect 214 357 238 391
rect 272 357 296 391
rect 32 391 88 425
rect 214 391 296 425
rect 32 425 44 459
rect 78 425 88 459
rect 214 425 238 459
rect 272 425 296 459
rect 664 425 674 459
rect 708 425 720 459
rect 118 446 134 480
rect 168 446 184 480
rect 326 446 342 480
rect 376 446 392 480
rect 32 459 88 497
rect 214 459 296 497
rect 664 459 720 497
rect 118 480 184 497
rect 326 480 392 497
<< ndiffc >>
rect 140 64 174 98
rect 238 85 272 119
<< pdiffc >>
rect 44 357 78 391
rect 238 357 272 391
rect 44 425 78 459
rect 238 425 272 459
rect 674 425 708 459
rect 134 446 168 480
rect 342 446 376 480
<< poly >>
rect 184 21 214 47
rect 622 69 676 85
rect 622 85 632 119
rect 666 85 676 119
rect 622 119 676 135
rect 184 131 214 170
rect 634 135 664 329
rect 160 170 350 186
rect 160 186 170 220
rect 204 186 306 220
rect 340 186 350 220
rect 64 200 118 216
rect 392 200 592 216
rect 64 216 74 250
rect 108 216 118 250
rect 392 216 475 250
rect 509 216 592 250
rect 160 220 350 236
rect 184 236 214 297
rect 296 236 326 297
rect 64 250 118 266
rect 392 250 592 329
rect 88 266 118 329
rect 88 497 118 523
rect 184 497 214 523
rect 296 497 326 523
rect 392 497 592 523
rect 634 497 664 523
<< polycont >>
rect 632 85 666 119
rect 170 186 204 220
rect 306 186 340 220
rect 74 216 108 250
rect 475 216 509 250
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
rect 799 -17 828 17
rect 140 17 174 64
rect 475 17 509 216
rect 632 68 666 85
rect 238 69 272 85
rect 140 98 174 114
rect 238 119 272 357
rect 632 119 666 136
rect 170 169 204 186
rect 306 169 340 186
rect 74 199 108 216
rect 170 220 204 323
rect 306 220 340 237
rect 674 220 708 425
rect 29 221 74 250
rect 29 250 108 255
rect 475 250 509 267
rect 74 255 108 267
rect 136 323 204 357
rect 44 341 78 357
rect 78 357 204 391
rect 44 391 78 425
rect 238 391 272 425
rect 213 425 238 459
rect 134 430 168 446
rect 342 430 376 446
rect 44 459 78 475
rect 238 459 272 475
rect 674 459 708 475
rect 134 480 168 527
rect 342 480 376 527
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 828 561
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
rect 259 85 293 119
rect 632 85 666 119
rect 170 186 204 220
rect 306 186 340 220
rect 674 186 708 220
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
rect 673 527 707 561
rect 765 527 799 561
<< metal1 >>
rect 0 -48 828 -17
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 828 17
rect 0 17 828 48
rect 247 79 305 85
rect 620 79 678 85
rect 247 85 259 119
rect 293 85 305 88
rect 620 85 632 88
rect 666 85 678 119
rect 293 88 632 116
rect 293 116 305 119
rect 620 116 632 119
rect 247 119 305 125
rect 620 119 678 125
rect 158 180 216 186
rect 294 180 352 186
rect 662 180 720 186
rect 158 186 170 220
rect 204 186 216 189
rect 294 186 306 189
rect 340 186 352 189
rect 662 186 674 189
rect 708 186 720 220
rect 204 189 306 217
rect 340 189 674 217
rect 204 217 216 220
rect 294 217 306 220
rect 340 217 352 220
rect 662 217 674 220
rect 158 220 216 226
rect 294 220 352 226
rect 662 220 720 226
rect 0 496 828 527
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 828 561
rect 0 561 828 592
<< labels >>
flabel locali s 29 221 63 255 0 FreeSans 200 0 0 0 PCHB
port 1 nsew signal input
flabel metal1 s 0 -48 828 48 0 FreeSans 200 0 0 0 VGND
port 2 nsew ground bidirectional abutment
flabel pwell s 29 0 63 17 0 FreeSans 200 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 4 nsew power bidirectional
flabel metal1 s 0 496 828 592 0 FreeSans 200 0 0 0 VPWR
port 5 nsew power bidirectional abutment
flabel locali s 121 357 155 391 0 FreeSans 200 0 0 0 BL
port 6 nsew signal bidirectional
flabel locali s 213 425 247 459 0 FreeSans 200 0 0 0 Y
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 828 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 828 203
string MASKHINTS_PSDM 0 271 828 582
string MASKHINTS_HVTP 0 250 828 544
<< end >>
