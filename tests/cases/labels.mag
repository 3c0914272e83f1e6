magic
tech sky130A
magscale 1 2
timestamp 1797391213
<< nwell >>
rect -38 261 418 582
<< pwell >>
rect 0 -17 380 203
<< scnmos >>
rect 110 47 140 131
rect 240 47 270 131
<< scpmoshvt >>
rect 110 329 140 497
rect 240 329 270 497
<< ndiff >>
rect 40 106 110 131
rect 40 72 58 106
rect 92 72 110 106
rect 40 47 110 72
rect 140 47 240 131
rect 270 106 340 131
rect 270 72 288 106
rect 322 72 340 106
rect 270 47 340 72
<< pdiff >>
rect 40 430 110 497
rect 40 396 58 430
rect 92 396 110 430
rect 40 329 110 396
rect 140 430 240 497
rect 140 396 173 430
rect 207 396 240 430
rect 140 329 240 396
rect 270 430 340 497
rect 270 396 288 430
rect 322 396 340 430
rect 270 329 340 396
<< ndiffc >>
rect 58 72 92 106
rect 288 72 322 106
<< pdiffc >>
rect 58 396 92 430
rect 173 396 207 430
rect 288 396 322 430
<< poly >>
rect 110 497 140 523
rect 240 497 270 523
rect 110 250 140 329
rect 40 242 140 250
rect 40 208 58 242
rect 92 208 140 242
rect 240 240 270 329
rect 40 200 140 208
rect 110 131 140 200
rect 190 222 270 240
rect 190 188 200 222
rect 234 188 270 222
rect 190 170 270 188
rect 240 131 270 170
rect 110 21 140 47
rect 240 21 270 47
<< polycont >>
rect 58 208 92 242
rect 200 188 234 222
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 380 561
rect 58 430 92 527
rect 288 430 322 527
rect 173 314 207 396
rect 173 280 322 314
rect 58 242 92 250
rect 58 200 92 208
rect 200 222 234 230
rect 200 180 234 188
rect 288 106 322 280
rect 58 17 92 72
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 380 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 58 208 92 242
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
<< metal1 >>
rect 0 561 380 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 380 561
rect 0 496 380 527
rect 50 242 100 250
rect 50 208 58 242
rect 92 208 100 242
rect 50 200 100 208
rect 0 17 380 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 380 17
rect 0 -48 380 -17
<< labels >>
flabel metal1 50 200 100 250 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali 217 205 217 205 0 FreeSans 200 0 0 0 B
port 2 nsew signal input
flabel metal1 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional
flabel pwell 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional
flabel locali 288 200 322 234 0 FreeSans 200 0 0 0 Y
port 7 nsew signal output
flabel ndiff 180 80 190 90 0 FreeSans 200 0 0 0 mid
<< properties >>
string FIXED_BBOX 0 0 380 544
<< end >>
