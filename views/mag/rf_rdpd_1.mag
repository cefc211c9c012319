magic
tech sky130A
magscale 1 2
timestamp 1766102400
<< nwell >>
rect -38 261 314 582
<< pwell >>
rect 0 0 276 261
<< scnmos >>
rect 83 47 113 131
rect 155 47 185 131
<< ndiff >>
rect 27 47 83 64
rect 113 47 155 131
rect 185 47 241 85
rect 27 64 39 98
rect 73 64 83 98
rect 185 85 195 119
rect 229 85 241 119
rect 27 98 83 131
rect 185 119 241 131
<< ndiffc >>
rect 39 64 73 98
rect 195 85 229 119
<< poly >>
rect 83 21 113 47
rect 155 21 185 47
rect 83 131 113 341
rect 155 131 185 205
rect 155 205 209 221
rect 155 221 165 255
rect 199 221 209 255
rect 155 255 209 271
rect 71 341 125 357
rect 71 357 81 391
rect 115 357 125 391
rect 71 391 125 407
<< polycont >>
rect 165 221 199 255
rect 81 357 115 391
<< locali >>
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
rect 39 17 73 64
rect 195 69 229 85
rect 229 85 247 119
rect 39 98 73 114
rect 195 119 229 135
rect 165 204 199 221
rect 121 221 165 255
rect 165 255 199 272
rect 81 340 115 357
rect 115 357 155 391
rect 81 391 115 408
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 276 561
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
<< metal1 >>
rect 0 -48 276 -17
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
rect 0 17 276 48
rect 0 496 276 527
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 276 561
rect 0 561 276 592
<< labels >>
flabel locali s 121 357 155 391 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 121 221 155 255 0 FreeSans 200 0 0 0 RWL
port 2 nsew signal input
flabel metal1 s 0 -48 276 48 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell s 29 0 63 17 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 s 0 496 276 592 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali s 213 85 247 119 0 FreeSans 200 0 0 0 RBL
port 7 nsew signal bidirectional
rlabel ndiff s 113 47 155 131 0 stack
<< properties >>
string FIXED_BBOX 0 0 276 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 276 203
string MASKHINTS_PSDM 0 271 276 582
string MASKHINTS_HVTP 0 250 276 544
<< end >>
