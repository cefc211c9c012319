magic
tech sky130A
magscale 1 2
timestamp 1766102400
<< nwell >>
rect -38 261 590 582
<< pwell >>
rect 0 0 552 261
<< scnmos >>
rect 103 47 133 177
rect 187 47 217 177
rect 271 47 301 177
rect 355 47 385 177
rect 439 47 469 177
<< scpmoshvt >>
rect 103 297 133 497
rect 187 297 217 497
rect 271 297 301 497
rect 355 297 385 497
rect 439 297 469 497
<< ndiff >>
rect 47 47 103 123
rect 133 47 187 55
rect 217 47 271 95
rect 301 47 355 55
rect 385 47 439 95
rect 469 47 525 55
rect 133 55 143 89
rect 177 55 187 89
rect 301 55 311 89
rect 345 55 355 89
rect 469 55 479 89
rect 513 55 525 89
rect 133 89 187 177
rect 301 89 355 177
rect 469 89 525 123
rect 217 95 227 129
rect 261 95 271 129
rect 385 95 395 129
rect 429 95 439 129
rect 47 123 59 157
rect 93 123 103 157
rect 469 123 479 157
rect 513 123 525 157
rect 217 129 271 177
rect 385 129 439 177
rect 47 157 103 177
rect 469 157 525 177
<< pdiff >>
rect 47 297 103 317
rect 133 297 187 385
rect 217 297 271 317
rect 301 297 355 385
rect 385 297 439 317
rect 469 297 525 317
rect 47 317 59 351
rect 93 317 103 351
rect 217 317 227 351
rect 261 317 271 351
rect 385 317 395 351
rect 429 317 439 351
rect 469 317 479 351
rect 513 317 525 351
rect 47 351 103 385
rect 217 351 271 385
rect 385 351 439 385
rect 469 351 525 385
rect 47 385 59 419
rect 93 385 103 419
rect 133 385 143 419
rect 177 385 187 419
rect 217 385 227 419
rect 261 385 271 419
rect 301 385 311 419
rect 345 385 355 419
rect 385 385 395 419
rect 429 385 439 419
rect 469 385 479 419
rect 513 385 525 419
rect 47 419 103 453
rect 133 419 187 453
rect 217 419 271 453
rect 301 419 355 453
rect 385 419 439 453
rect 469 419 525 453
rect 47 453 59 487
rect 93 453 103 487
rect 133 453 143 487
rect 177 453 187 487
rect 217 453 227 487
rect 261 453 271 487
rect 301 453 311 487
rect 345 453 355 487
rect 385 453 395 487
rect 429 453 439 487
rect 469 453 479 487
rect 513 453 525 487
rect 47 487 103 497
rect 133 487 187 497
rect 217 487 271 497
rect 301 487 355 497
rect 385 487 439 497
rect 469 487 525 497
<< ndiffc >>
rect 143 55 177 89
rect 311 55 345 89
rect 479 55 513 89
rect 227 95 261 129
rect 395 95 429 129
rect 59 123 93 157
rect 479 123 513 157
<< pdiffc >>
rect 59 317 93 351
rect 227 317 261 351
rect 395 317 429 351
rect 479 317 513 351
rect 59 385 93 419
rect 143 385 177 419
rect 227 385 261 419
rect 311 385 345 419
rect 395 385 429 419
rect 479 385 513 419
rect 59 453 93 487
rect 143 453 177 487
rect 227 453 261 487
rect 311 453 345 487
rect 395 453 429 487
rect 479 453 513 487
<< poly >>
rect 103 21 133 47
rect 187 21 217 47
rect 271 21 301 47
rect 355 21 385 47
rect 439 21 469 47
rect 103 177 133 199
rect 187 177 217 199
rect 271 177 301 205
rect 355 177 385 205
rect 439 177 469 205
rect 64 199 133 215
rect 175 199 229 205
rect 175 205 469 215
rect 64 215 74 249
rect 108 215 133 249
rect 175 215 185 249
rect 219 215 469 249
rect 64 249 133 265
rect 175 249 469 259
rect 175 259 229 265
rect 271 259 301 297
rect 355 259 385 297
rect 439 259 469 297
rect 103 265 133 297
rect 187 265 217 297
rect 103 497 133 523
rect 187 497 217 523
rect 271 497 301 523
rect 355 497 385 523
rect 439 497 469 523
<< polycont >>
rect 74 215 108 249
rect 185 215 219 249
<< locali >>
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 552 17
rect 143 17 177 55
rect 311 17 345 55
rect 479 17 513 55
rect 127 55 143 89
rect 177 55 193 89
rect 295 55 311 89
rect 345 55 361 89
rect 227 79 261 95
rect 395 79 429 95
rect 479 89 513 123
rect 43 123 59 157
rect 93 123 177 157
rect 227 129 261 147
rect 395 129 429 147
rect 227 147 429 181
rect 143 157 177 215
rect 479 157 513 173
rect 305 181 429 283
rect 74 198 108 215
rect 143 215 185 249
rect 219 215 236 249
rect 29 221 74 249
rect 29 249 108 255
rect 143 249 177 300
rect 74 255 108 266
rect 211 283 445 317
rect 43 300 177 317
rect 479 301 513 317
rect 43 317 59 351
rect 93 317 177 334
rect 211 317 227 351
rect 261 317 277 351
rect 379 317 395 351
rect 429 317 445 351
rect 93 334 109 351
rect 43 351 109 385
rect 211 351 277 385
rect 379 351 445 385
rect 479 351 513 385
rect 143 369 177 385
rect 311 369 345 385
rect 43 385 59 419
rect 93 385 109 419
rect 211 385 227 419
rect 261 385 277 419
rect 379 385 395 419
rect 429 385 445 419
rect 43 419 109 453
rect 143 419 177 453
rect 211 419 277 453
rect 311 419 345 453
rect 379 419 445 453
rect 479 419 513 453
rect 43 453 59 487
rect 93 453 109 487
rect 211 453 227 487
rect 261 453 277 487
rect 379 453 395 487
rect 429 453 445 487
rect 143 487 177 527
rect 311 487 345 527
rect 479 487 513 527
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 552 561
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
<< metal1 >>
rect 0 -48 552 -17
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 552 17
rect 0 17 552 48
rect 0 496 552 527
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 552 561
rect 0 561 552 592
<< labels >>
flabel locali s 29 221 63 255 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel metal1 s 0 -48 552 48 0 FreeSans 200 0 0 0 VGND
port 2 nsew ground bidirectional abutment
flabel pwell s 29 0 63 17 0 FreeSans 200 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 4 nsew power bidirectional
flabel metal1 s 0 496 552 592 0 FreeSans 200 0 0 0 VPWR
port 5 nsew power bidirectional abutment
flabel locali s 305 221 339 255 0 FreeSans 200 0 0 0 X
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 552 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 552 203
string MASKHINTS_PSDM 0 271 552 582
string MASKHINTS_HVTP 0 250 552 544
<< end >>
