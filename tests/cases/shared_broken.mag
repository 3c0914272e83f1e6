magic
tech sky130A
magscale 1 2
timestamp 1797391213
<< nwell >>
rect -38 261 694 582
<< pwell >>
rect 0 -17 656 203
<< scnmos >>
rect 110 47 140 131
rect 240 47 270 131
rect 501 47 531 131
<< scpmoshvt >>
rect 110 329 140 497
rect 240 329 270 497
rect 501 329 531 497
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
rect 441 106 501 131
rect 441 72 453 106
rect 487 72 501 106
rect 441 47 501 72
rect 531 106 591 131
rect 531 72 545 106
rect 579 72 591 106
rect 531 47 591 72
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
rect 441 430 501 497
rect 441 396 453 430
rect 487 396 501 430
rect 441 329 501 396
rect 531 430 591 497
rect 531 396 545 430
rect 579 396 591 430
rect 531 329 591 396
<< ndiffc >>
rect 58 72 92 106
rect 288 72 322 106
rect 453 72 487 106
rect 545 72 579 106
<< pdiffc >>
rect 58 396 92 430
rect 173 396 207 430
rect 288 396 322 430
rect 453 396 487 430
rect 545 396 579 430
<< poly >>
rect 110 497 140 523
rect 240 497 270 523
rect 501 497 531 523
rect 110 250 140 329
rect 40 242 140 250
rect 40 208 58 242
rect 92 208 140 242
rect 240 240 270 329
rect 501 270 531 329
rect 40 200 140 208
rect 110 131 140 200
rect 190 222 270 240
rect 190 188 200 222
rect 234 188 270 222
rect 443 262 531 270
rect 443 228 453 262
rect 487 228 531 262
rect 443 220 531 228
rect 190 170 270 188
rect 240 131 270 170
rect 501 131 531 220
rect 110 21 140 47
rect 240 21 270 47
rect 501 21 531 47
<< polycont >>
rect 58 208 92 242
rect 200 188 234 222
rect 453 228 487 262
<< locali >>
rect 0 527 656 561
rect 58 430 92 527
rect 288 430 322 527
rect 453 430 487 527
rect 173 314 207 396
rect 173 280 322 314
rect 288 254 322 280
rect 443 262 497 270
rect 443 254 453 262
rect 58 242 92 250
rect 58 200 92 208
rect 200 222 234 230
rect 200 180 234 188
rect 288 228 453 254
rect 487 228 497 262
rect 288 220 497 228
rect 288 106 322 220
rect 545 106 579 396
rect 58 17 92 72
rect 453 17 487 72
rect 0 -17 656 17
<< labels >>
flabel locali 58 208 92 242 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali 200 188 234 222 0 FreeSans 200 0 0 0 B
port 2 nsew signal input
flabel locali 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional
flabel pwell 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel locali 29 527 63 561 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional
flabel locali 545 300 579 334 0 FreeSans 200 0 0 0 X
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 656 544
<< end >>
