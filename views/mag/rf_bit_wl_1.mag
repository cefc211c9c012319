magic
tech sky130A
magscale 1 2
timestamp 1766102400
<< nwell >>
rect -38 261 774 582
<< pwell >>
rect 0 0 736 261
<< scnmos >>
rect 129 47 159 131
rect 295 47 325 131
rect 455 47 485 131
rect 539 47 569 131
<< scpmoshvt >>
rect 129 413 159 497
rect 295 413 325 497
rect 455 413 485 497
rect 539 413 569 497
<< ndiff >>
rect 27 47 129 85
rect 159 47 295 85
rect 325 47 455 85
rect 485 47 539 64
rect 569 47 671 85
rect 485 64 495 98
rect 529 64 539 98
rect 27 85 39 119
rect 73 85 129 119
rect 159 85 210 119
rect 244 85 295 119
rect 325 85 373 119
rect 407 85 455 119
rect 569 85 625 119
rect 659 85 671 119
rect 485 98 539 131
rect 27 119 129 131
rect 159 119 295 131
rect 325 119 455 131
rect 569 119 671 131
<< pdiff >>
rect 27 413 129 425
rect 159 413 295 425
rect 325 413 455 425
rect 485 413 539 446
rect 569 413 671 425
rect 27 425 39 459
rect 73 425 129 459
rect 159 425 210 459
rect 244 425 295 459
rect 325 425 373 459
rect 407 425 455 459
rect 569 425 625 459
rect 659 425 671 459
rect 485 446 495 480
rect 529 446 539 480
rect 27 459 129 497
rect 159 459 295 497
rect 325 459 455 497
rect 569 459 671 497
rect 485 480 539 497
<< ndiffc >>
rect 495 64 529 98
rect 39 85 73 119
rect 210 85 244 119
rect 373 85 407 119
rect 625 85 659 119
<< pdiffc >>
rect 39 425 73 459
rect 210 425 244 459
rect 373 425 407 459
rect 625 425 659 459
rect 495 446 529 480
<< poly >>
rect 129 21 159 47
rect 295 21 325 47
rect 455 21 485 47
rect 539 21 569 47
rect 129 131 159 146
rect 295 131 325 200
rect 455 131 485 170
rect 539 131 569 170
rect 129 146 242 176
rect 431 170 485 186
rect 527 170 581 186
rect 129 176 159 200
rect 212 176 242 368
rect 431 186 441 220
rect 475 186 485 220
rect 527 186 537 220
rect 571 186 581 220
rect 105 200 159 216
rect 295 200 349 216
rect 105 216 115 250
rect 149 216 159 250
rect 295 216 305 250
rect 339 216 349 250
rect 431 220 485 236
rect 527 220 581 236
rect 455 236 485 413
rect 539 236 569 413
rect 105 250 159 266
rect 295 250 349 266
rect 105 308 159 324
rect 105 324 115 358
rect 149 324 159 358
rect 105 358 159 374
rect 212 368 325 398
rect 129 374 159 413
rect 295 398 325 413
rect 129 497 159 523
rect 295 497 325 523
rect 455 497 485 523
rect 539 497 569 523
<< polycont >>
rect 441 186 475 220
rect 537 186 571 220
rect 115 216 149 250
rect 305 216 339 250
rect 115 324 149 358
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
rect 495 17 529 64
rect 39 69 73 85
rect 210 69 244 85
rect 373 69 407 85
rect 625 69 659 85
rect 29 85 39 119
rect 407 85 431 119
rect 495 98 529 114
rect 39 119 73 425
rect 210 119 244 255
rect 373 119 407 425
rect 625 119 659 186
rect 305 153 339 216
rect 441 169 475 186
rect 537 169 571 186
rect 115 199 149 216
rect 441 220 475 237
rect 537 220 571 255
rect 625 220 659 425
rect 149 221 155 250
rect 115 250 155 255
rect 305 250 339 323
rect 115 255 149 267
rect 210 255 213 289
rect 210 289 244 425
rect 115 307 149 323
rect 115 358 149 375
rect 495 430 529 446
rect 39 459 73 475
rect 210 459 244 475
rect 373 459 407 475
rect 625 459 659 475
rect 495 480 529 527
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
rect 441 186 475 220
rect 625 186 659 220
rect 213 255 247 289
rect 537 255 571 289
rect 115 323 149 357
rect 305 323 339 357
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
rect 429 180 487 186
rect 613 180 671 186
rect 429 186 441 220
rect 475 186 487 189
rect 613 186 625 189
rect 659 186 671 220
rect 475 189 625 217
rect 475 217 487 220
rect 613 217 625 220
rect 429 220 487 226
rect 613 220 671 226
rect 201 249 259 255
rect 525 249 583 255
rect 201 255 213 289
rect 247 255 259 258
rect 525 255 537 258
rect 571 255 583 289
rect 247 258 537 286
rect 247 286 259 289
rect 525 286 537 289
rect 201 289 259 295
rect 525 289 583 295
rect 103 317 161 323
rect 293 317 351 323
rect 103 323 115 357
rect 149 323 161 326
rect 293 323 305 326
rect 339 323 351 357
rect 149 326 305 354
rect 149 354 161 357
rect 293 354 305 357
rect 103 357 161 363
rect 293 357 351 363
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
flabel locali s 29 85 63 119 0 FreeSans 200 0 0 0 D
port 1 nsew signal input
flabel locali s 121 221 155 255 0 FreeSans 200 0 0 0 WL
port 2 nsew signal input
flabel locali s 305 153 339 187 0 FreeSans 200 0 0 0 WLB
port 3 nsew signal input
flabel metal1 s 0 -48 736 48 0 FreeSans 200 0 0 0 VGND
port 4 nsew ground bidirectional abutment
flabel pwell s 29 0 63 17 0 FreeSans 200 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 s 0 496 736 592 0 FreeSans 200 0 0 0 VPWR
port 7 nsew power bidirectional abutment
flabel locali s 397 85 431 119 0 FreeSans 200 0 0 0 Q
port 8 nsew signal output
rlabel locali s 210 69 244 135 0 stored
<< properties >>
string FIXED_BBOX 0 0 736 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 736 203
string MASKHINTS_PSDM 0 271 736 582
string MASKHINTS_HVTP 0 250 736 544
<< end >>
