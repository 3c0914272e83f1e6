magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 406 582
<< pwell >>
rect 0 -17 368 203
<< scnmos >>
rect 85 47 115 157
rect 181 47 211 131
<< scpmoshvt >>
rect 85 297 115 497
rect 181 413 211 497
<< ndiff >>
rect 27 123 85 157
rect 27 89 35 123
rect 69 89 85 123
rect 27 47 85 89
rect 115 131 165 157
rect 115 106 181 131
rect 115 72 131 106
rect 165 72 181 106
rect 115 47 181 72
rect 211 110 269 131
rect 211 76 227 110
rect 261 76 269 110
rect 211 47 269 76
<< pdiff >>
rect 27 444 85 497
rect 27 410 35 444
rect 69 410 85 444
rect 27 376 85 410
rect 27 342 35 376
rect 69 342 85 376
rect 27 297 85 342
rect 115 472 181 497
rect 115 438 131 472
rect 165 438 181 472
rect 115 413 181 438
rect 211 468 269 497
rect 211 434 227 468
rect 261 434 269 468
rect 211 413 269 434
rect 115 297 165 413
<< ndiffc >>
rect 35 89 69 123
rect 131 72 165 106
rect 227 76 261 110
<< pdiffc >>
rect 35 410 69 444
rect 35 342 69 376
rect 131 438 165 472
rect 227 434 261 468
<< poly >>
rect 85 497 115 523
rect 181 497 211 523
rect 85 254 115 297
rect 181 254 211 413
rect 73 238 127 254
rect 73 204 83 238
rect 117 204 127 238
rect 73 188 127 204
rect 169 238 223 254
rect 169 204 179 238
rect 213 204 223 238
rect 169 188 223 204
rect 85 157 115 188
rect 181 131 211 188
rect 85 21 115 47
rect 181 21 211 47
<< polycont >>
rect 83 204 117 238
rect 179 204 213 238
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 368 561
rect 131 472 165 527
rect 35 444 69 460
rect 131 422 165 438
rect 227 468 261 484
rect 35 376 69 410
rect 83 238 117 254
rect 179 238 213 254
rect 83 188 117 204
rect 179 188 213 204
rect 35 73 69 89
rect 131 106 165 122
rect 131 17 165 72
rect 227 60 261 76
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 368 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 227 434 261 442
rect 227 408 261 434
rect 35 342 69 357
rect 35 323 69 342
rect 107 204 117 238
rect 117 204 141 238
rect 35 123 69 153
rect 35 119 69 123
rect 227 110 261 136
rect 227 102 261 110
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
<< metal1 >>
rect 0 561 368 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 368 561
rect 0 496 368 527
rect 215 442 273 448
rect 203 425 227 442
rect 179 408 227 425
rect 261 408 273 442
rect 179 402 273 408
rect 179 391 237 402
rect 23 357 81 363
rect 23 323 35 357
rect 69 323 81 357
rect 23 317 81 323
rect 35 159 69 317
rect 179 306 213 391
rect 155 272 213 306
rect 155 255 189 272
rect 131 250 189 255
rect 101 238 189 250
rect 101 204 107 238
rect 141 204 189 238
rect 101 192 189 204
rect 131 170 189 192
rect 23 153 81 159
rect 23 119 35 153
rect 69 119 81 153
rect 155 142 237 170
rect 155 136 273 142
rect 23 113 81 119
rect 203 102 227 136
rect 261 102 273 136
rect 215 96 273 102
rect 0 17 368 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 368 17
rect 0 -48 368 -17
<< labels >>
flabel locali 179 204 213 238 0 FreeSans 800 0 0 0 A
port 1 nsew signal input
flabel metal1 29 -17 63 17 0 FreeSans 800 0 0 0 VGND
port 2 nsew ground bidirectional
flabel pwell 29 -17 63 17 0 FreeSans 800 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell 29 527 63 561 0 FreeSans 800 0 0 0 VPB
port 4 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 800 0 0 0 VPWR
port 5 nsew power bidirectional
flabel locali 35 376 69 410 0 FreeSans 800 0 0 0 X
port 6 nsew signal output
<< properties >>
string MASKHINTS_NSDM 0 -38 368 182
string MASKHINTS_PSDM 0 272 368 582
string MASKHINTS_HVTP 0 250 368 544
string FIXED_BBOX 0 0 368 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
<< end >>
