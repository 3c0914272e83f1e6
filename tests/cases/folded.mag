magic
tech sky130A
magscale 1 2
timestamp 1797391213
<< nwell >>
rect -38 261 498 582
<< pwell >>
rect 0 -17 460 203
<< scnmos >>
rect 110 47 140 131
rect 210 47 240 131
rect 310 47 340 131
<< scpmoshvt >>
rect 110 329 140 497
rect 210 329 240 497
<< ndiff >>
rect 40 106 110 131
rect 40 72 58 106
rect 92 72 110 106
rect 40 47 110 72
rect 140 106 210 131
rect 140 72 158 106
rect 192 72 210 106
rect 140 47 210 72
rect 240 106 310 131
rect 240 72 258 106
rect 292 72 310 106
rect 240 47 310 72
rect 340 106 410 131
rect 340 72 358 106
rect 392 72 410 106
rect 340 47 410 72
<< pdiff >>
rect 40 430 110 497
rect 40 396 58 430
rect 92 396 110 430
rect 40 329 110 396
rect 140 430 210 497
rect 140 396 158 430
rect 192 396 210 430
rect 140 329 210 396
rect 240 430 310 497
rect 240 396 258 430
rect 292 396 310 430
rect 240 329 310 396
<< ndiffc >>
rect 58 72 92 106
rect 158 72 192 106
rect 258 72 292 106
rect 358 72 392 106
<< pdiffc >>
rect 58 396 92 430
rect 158 396 192 430
rect 258 396 292 430
<< poly >>
rect 110 497 140 523
rect 210 497 240 523
rect 110 240 140 329
rect 210 240 240 329
rect 110 237 340 240
rect 110 203 260 237
rect 294 203 340 237
rect 110 200 340 203
rect 110 131 140 200
rect 210 131 240 200
rect 310 131 340 200
rect 110 21 140 47
rect 210 21 240 47
rect 310 21 340 47
<< polycont >>
rect 260 203 294 237
<< locali >>
rect 0 527 460 561
rect 58 430 92 527
rect 258 430 292 527
rect 158 174 192 396
rect 260 237 294 245
rect 260 195 294 203
rect 158 140 392 174
rect 158 106 192 140
rect 358 106 392 140
rect 58 17 92 72
rect 258 17 292 72
rect 0 -17 460 17
<< labels >>
flabel locali 260 203 294 237 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 2 nsew ground bidirectional
flabel pwell 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 4 nsew power bidirectional
flabel locali 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 5 nsew power bidirectional
flabel locali 158 300 192 334 0 FreeSans 200 0 0 0 Y
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 460 544
<< end >>
