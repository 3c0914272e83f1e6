magic
tech sky130A
magscale 1 2
timestamp 1797391213
<< nwell >>
rect -38 261 314 582
<< pwell >>
rect 0 -17 276 203
<< metal9 >>
rect 0 0 10 10
<< scnmos >>
rect 121 47 151 131
<< scpmoshvt >>
rect 121 329 151 497
<< ndiff >>
rect 61 106 121 131
rect 61 72 73 106
rect 107 72 121 106
rect 61 47 121 72
rect 151 106 211 131
rect 151 72 165 106
rect 199 72 211 106
rect 151 47 211 72
<< pdiff >>
rect 61 430 121 497
rect 61 396 73 430
rect 107 396 121 430
rect 61 329 121 396
rect 151 430 211 497
rect 151 396 165 430
rect 199 396 211 430
rect 151 329 211 396
<< ndiffc >>
rect 73 72 107 106
rect 165 72 199 106
<< pdiffc >>
rect 73 396 107 430
rect 165 396 199 430
<< poly >>
rect 121 497 151 523
rect 121 270 151 329
rect 63 262 151 270
rect 63 228 73 262
rect 107 228 151 262
rect 63 220 151 228
rect 121 131 151 220
rect 121 21 151 47
<< polycont >>
rect 73 228 107 262
<< locali >>
rect 0 527 276 561
rect 73 430 107 527
rect 63 262 117 270
rect 63 228 73 262
rect 107 228 117 262
rect 63 220 117 228
rect 165 106 199 396
rect 73 17 107 72
rect 0 -17 276 17
<< labels >>
flabel locali 73 228 107 262 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 2 nsew ground bidirectional
flabel pwell 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 4 nsew power bidirectional
flabel locali 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 5 nsew power bidirectional
flabel locali 165 228 199 262 0 FreeSans 200 0 0 0 Y
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 276 544
<< end >>
