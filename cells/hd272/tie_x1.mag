magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 406 582
<< pwell >>
rect 0 -17 368 203
<< scnmos >>
rect 85 47 115 131
rect 181 47 211 131
<< scpmoshvt >>
rect 85 413 115 497
rect 181 413 211 497
<< ndiff >>
rect 27 110 85 131
rect 27 76 35 110
rect 69 76 85 110
rect 27 47 85 76
rect 115 106 181 131
rect 115 72 131 106
rect 165 72 181 106
rect 115 47 181 72
rect 211 110 269 131
rect 211 76 227 110
rect 261 76 269 110
rect 211 47 269 76
<< pdiff >>
rect 27 468 85 497
rect 27 434 35 468
rect 69 434 85 468
rect 27 413 85 434
rect 115 472 181 497
rect 115 438 131 472
rect 165 438 181 472
rect 115 413 181 438
rect 211 468 269 497
rect 211 434 227 468
rect 261 434 269 468
rect 211 413 269 434
<< ndiffc >>
rect 35 76 69 110
rect 131 72 165 106
rect 227 76 261 110
<< pdiffc >>
rect 35 434 69 468
rect 131 438 165 472
rect 227 434 261 468
<< poly >>
rect 85 497 115 523
rect 181 497 211 523
rect 85 356 115 413
rect 181 389 211 413
rect 181 356 235 389
rect 73 340 127 356
rect 73 306 83 340
rect 117 306 127 340
rect 73 290 127 306
rect 169 340 235 356
rect 169 306 179 340
rect 213 308 235 340
rect 213 306 223 308
rect 169 290 223 306
rect 73 221 127 237
rect 73 187 83 221
rect 117 187 127 221
rect 73 171 127 187
rect 169 221 223 237
rect 169 187 179 221
rect 213 187 223 221
rect 169 171 223 187
rect 85 131 115 171
rect 181 131 211 171
rect 85 21 115 47
rect 181 21 211 47
<< polycont >>
rect 83 306 117 340
rect 179 306 213 340
rect 83 187 117 221
rect 179 187 213 221
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 368 561
rect 35 468 69 484
rect 35 418 69 434
rect 131 472 165 527
rect 131 422 165 438
rect 227 468 261 484
rect 83 340 117 356
rect 83 290 117 306
rect 179 340 213 356
rect 179 290 213 306
rect 83 221 117 237
rect 179 221 227 237
rect 213 187 261 221
rect 179 170 261 187
rect 35 110 69 126
rect 35 60 69 76
rect 131 106 165 122
rect 203 110 261 170
rect 299 170 333 340
rect 203 85 227 110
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
rect 83 306 117 340
rect 179 306 213 340
rect 299 340 333 374
rect 83 187 117 204
rect 83 170 117 187
rect 227 221 261 255
rect 299 136 333 170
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
rect 215 408 227 442
rect 261 408 273 442
rect 215 402 273 408
rect 227 391 273 402
rect 227 380 285 391
rect 227 374 345 380
rect 227 346 299 374
rect 71 340 129 346
rect 71 306 83 340
rect 117 306 129 340
rect 71 300 129 306
rect 167 340 299 346
rect 333 340 345 374
rect 167 306 179 340
rect 213 334 345 340
rect 213 306 309 334
rect 167 300 225 306
rect 83 272 129 300
rect 83 261 261 272
rect 83 255 273 261
rect 83 238 227 255
rect 215 221 227 238
rect 261 221 273 255
rect 215 215 273 221
rect 71 204 129 210
rect 71 170 83 204
rect 117 170 141 204
rect 71 164 141 170
rect 107 136 141 164
rect 287 170 345 176
rect 287 153 299 170
rect 251 136 299 153
rect 333 136 345 170
rect 107 119 189 136
rect 251 130 345 136
rect 251 119 333 130
rect 107 102 285 119
rect 155 85 285 102
rect 0 17 368 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 368 17
rect 0 -48 368 -17
<< labels >>
flabel metal1 29 -17 63 17 0 FreeSans 800 0 0 0 VGND
port 1 nsew ground bidirectional
flabel pwell 29 -17 63 17 0 FreeSans 800 0 0 0 VNB
port 2 nsew ground bidirectional
flabel nwell 29 527 63 561 0 FreeSans 800 0 0 0 VPB
port 3 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 800 0 0 0 VPWR
port 4 nsew power bidirectional
flabel locali 35 434 69 468 0 FreeSans 800 0 0 0 HI
port 5 nsew signal output
flabel locali 35 76 69 110 0 FreeSans 800 0 0 0 LO
port 6 nsew signal output
<< properties >>
string MASKHINTS_NSDM 0 -38 368 156
string MASKHINTS_PSDM 0 388 368 582
string MASKHINTS_HVTP 0 250 368 544
string FIXED_BBOX 0 0 368 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
<< end >>
