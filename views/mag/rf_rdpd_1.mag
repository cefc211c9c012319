magic
tech sky130A
magscale 1 2
timestamp 1766102400
<< nwell >>
rect -38 261 406 582
<< pwell >>
rect 0 0 368 261
<< scnmos >>
rect 121 47 151 131
rect 217 47 247 131
<< ndiff >>
rect 59 47 121 85
rect 151 47 217 131
rect 247 47 309 85
rect 59 85 71 119
rect 105 85 121 119
rect 247 85 263 119
rect 297 85 309 119
rect 59 119 121 131
rect 247 119 309 131
<< ndiffc >>
rect 71 85 105 119
rect 263 85 297 119
<< poly >>
rect 121 21 151 47
rect 217 21 247 47
rect 121 131 151 170
rect 217 131 247 170
rect 109 170 163 186
rect 205 170 259 186
rect 109 186 119 220
rect 153 186 163 220
rect 205 186 215 220
rect 249 186 259 220
rect 109 220 163 236
rect 205 220 259 236
<< polycont >>
rect 119 186 153 220
rect 215 186 249 220
<< locali >>
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 368 17
rect 71 17 105 85
rect 263 69 297 85
rect 71 119 105 135
rect 263 119 297 135
rect 119 169 153 186
rect 215 169 249 186
rect 119 220 153 237
rect 215 220 249 237
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 368 561
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
<< metal1 >>
rect 0 -48 368 -17
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 368 17
rect 0 17 368 48
rect 0 496 368 527
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 368 561
rect 0 561 368 592
<< labels >>
flabel locali s 119 169 153 203 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 215 169 249 203 0 FreeSans 200 0 0 0 RWL
port 2 nsew signal input
flabel metal1 s 0 -48 368 48 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell s 29 0 63 17 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 s 0 496 368 592 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali s 263 83 297 117 0 FreeSans 200 0 0 0 RBL
port 7 nsew signal bidirectional
rlabel ndiff s 151 47 217 131 0 stack
<< properties >>
string FIXED_BBOX 0 0 368 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 368 203
string MASKHINTS_PSDM 0 271 368 582
string MASKHINTS_HVTP 0 250 368 544
<< end >>
