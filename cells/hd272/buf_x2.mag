magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 498 582
<< pwell >>
rect 0 -17 460 203
<< scnmos >>
rect 85 47 115 157
rect 181 47 211 157
rect 277 47 307 131
<< scpmoshvt >>
rect 85 297 115 497
rect 181 297 211 497
rect 277 413 307 497
<< ndiff >>
rect 27 119 85 157
rect 27 85 35 119
rect 69 85 85 119
rect 27 47 85 85
rect 115 123 181 157
rect 115 89 131 123
rect 165 89 181 123
rect 115 47 181 89
rect 211 131 261 157
rect 211 106 277 131
rect 211 72 227 106
rect 261 72 277 106
rect 211 47 277 72
rect 307 110 365 131
rect 307 76 323 110
rect 357 76 365 110
rect 307 47 365 76
<< pdiff >>
rect 27 482 85 497
rect 27 448 35 482
rect 69 448 85 482
rect 27 414 85 448
rect 27 380 35 414
rect 69 380 85 414
rect 27 346 85 380
rect 27 312 35 346
rect 69 312 85 346
rect 27 297 85 312
rect 115 444 181 497
rect 115 410 131 444
rect 165 410 181 444
rect 115 376 181 410
rect 115 342 131 376
rect 165 342 181 376
rect 115 297 181 342
rect 211 472 277 497
rect 211 438 227 472
rect 261 438 277 472
rect 211 413 277 438
rect 307 468 365 497
rect 307 434 323 468
rect 357 434 365 468
rect 307 413 365 434
rect 211 297 261 413
<< ndiffc >>
rect 35 85 69 119
rect 131 89 165 123
rect 227 72 261 106
rect 323 76 357 110
<< pdiffc >>
rect 35 448 69 482
rect 35 380 69 414
rect 35 312 69 346
rect 131 410 165 444
rect 131 342 165 376
rect 227 438 261 472
rect 323 434 357 468
<< poly >>
rect 85 497 115 523
rect 181 497 211 523
rect 277 497 307 523
rect 85 254 115 297
rect 181 254 211 297
rect 277 254 307 413
rect 73 238 223 254
rect 73 204 83 238
rect 117 204 179 238
rect 213 204 223 238
rect 73 188 223 204
rect 265 238 319 254
rect 265 204 275 238
rect 309 204 319 238
rect 265 188 319 204
rect 85 157 115 188
rect 181 157 211 188
rect 277 131 307 188
rect 85 21 115 47
rect 181 21 211 47
rect 277 21 307 47
<< polycont >>
rect 83 204 117 238
rect 179 204 213 238
rect 275 204 309 238
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 460 561
rect 35 482 69 527
rect 227 472 261 527
rect 35 414 69 448
rect 35 346 69 380
rect 131 444 165 460
rect 227 422 261 438
rect 323 468 357 484
rect 131 376 165 410
rect 35 296 69 312
rect 83 238 117 254
rect 179 238 213 254
rect 117 204 179 238
rect 275 238 309 254
rect 83 188 117 204
rect 179 187 203 204
rect 275 188 309 204
rect 131 136 165 139
rect 35 119 69 135
rect 35 17 69 85
rect 131 73 165 89
rect 227 106 261 122
rect 227 17 261 72
rect 323 60 357 76
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 460 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 323 434 357 442
rect 323 408 357 434
rect 131 342 165 357
rect 131 323 165 342
rect 203 204 213 221
rect 213 204 237 221
rect 203 187 237 204
rect 131 123 165 136
rect 131 102 165 123
rect 323 110 357 136
rect 323 102 357 110
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
<< metal1 >>
rect 0 561 460 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 460 561
rect 0 496 460 527
rect 311 442 369 448
rect 251 408 323 442
rect 357 408 369 442
rect 251 402 369 408
rect 125 357 171 369
rect 251 357 285 402
rect 83 323 131 357
rect 165 323 171 357
rect 83 311 171 323
rect 203 323 285 357
rect 83 306 117 311
rect 59 272 117 306
rect 59 153 93 272
rect 203 227 237 323
rect 191 221 249 227
rect 191 187 203 221
rect 237 187 249 221
rect 191 181 249 187
rect 203 170 249 181
rect 203 153 261 170
rect 59 148 165 153
rect 59 136 171 148
rect 203 142 285 153
rect 203 136 369 142
rect 59 119 131 136
rect 125 102 131 119
rect 165 102 171 136
rect 227 119 323 136
rect 251 102 323 119
rect 357 102 369 136
rect 125 90 171 102
rect 311 96 369 102
rect 0 17 460 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 460 17
rect 0 -48 460 -17
<< labels >>
flabel locali 275 204 309 238 0 FreeSans 800 0 0 0 A
port 1 nsew signal input
flabel metal1 29 -17 63 17 0 FreeSans 800 0 0 0 VGND
port 2 nsew ground bidirectional
flabel pwell 29 -17 63 17 0 FreeSans 800 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell 29 527 63 561 0 FreeSans 800 0 0 0 VPB
port 4 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 800 0 0 0 VPWR
port 5 nsew power bidirectional
flabel locali 131 376 165 410 0 FreeSans 800 0 0 0 X
port 6 nsew signal output
<< properties >>
string MASKHINTS_NSDM 0 -38 460 182
string MASKHINTS_PSDM 0 272 460 582
string MASKHINTS_HVTP 0 250 460 544
string FIXED_BBOX 0 0 460 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
<< end >>
