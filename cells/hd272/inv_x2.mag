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
rect 181 47 211 157
<< scpmoshvt >>
rect 85 297 115 497
rect 181 297 211 497
<< ndiff >>
rect 27 123 85 157
rect 27 89 35 123
rect 69 89 85 123
rect 27 47 85 89
rect 115 119 181 157
rect 115 85 131 119
rect 165 85 181 119
rect 115 47 181 85
rect 211 123 269 157
rect 211 89 227 123
rect 261 89 269 123
rect 211 47 269 89
<< pdiff >>
rect 27 444 85 497
rect 27 410 35 444
rect 69 410 85 444
rect 27 376 85 410
rect 27 342 35 376
rect 69 342 85 376
rect 27 297 85 342
rect 115 482 181 497
rect 115 448 131 482
rect 165 448 181 482
rect 115 414 181 448
rect 115 380 131 414
rect 165 380 181 414
rect 115 346 181 380
rect 115 312 131 346
rect 165 312 181 346
rect 115 297 181 312
rect 211 444 269 497
rect 211 410 227 444
rect 261 410 269 444
rect 211 376 269 410
rect 211 342 227 376
rect 261 342 269 376
rect 211 297 269 342
<< ndiffc >>
rect 35 89 69 123
rect 131 85 165 119
rect 227 89 261 123
<< pdiffc >>
rect 35 410 69 444
rect 35 342 69 376
rect 131 448 165 482
rect 131 380 165 414
rect 131 312 165 346
rect 227 410 261 444
rect 227 342 261 376
<< poly >>
rect 85 497 115 523
rect 181 497 211 523
rect 85 254 115 297
rect 181 254 211 297
rect 73 238 223 254
rect 73 204 83 238
rect 117 204 179 238
rect 213 204 223 238
rect 73 188 223 204
rect 85 157 115 188
rect 181 157 211 188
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
rect 131 482 165 527
rect 35 444 69 460
rect 35 376 69 408
rect 35 326 69 342
rect 131 414 165 448
rect 131 346 165 380
rect 227 444 261 460
rect 227 376 261 408
rect 131 296 165 312
rect 83 238 117 254
rect 83 188 117 204
rect 179 238 213 254
rect 179 188 213 204
rect 227 136 261 139
rect 35 73 69 89
rect 131 119 165 135
rect 131 17 165 85
rect 227 73 261 89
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
rect 35 410 69 442
rect 35 408 69 410
rect 227 410 261 442
rect 227 408 261 410
rect 227 342 261 357
rect 227 323 261 342
rect 83 204 117 238
rect 179 204 213 238
rect 35 123 69 153
rect 35 119 69 123
rect 227 123 261 136
rect 227 102 261 123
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
rect 23 442 81 448
rect 215 442 273 448
rect 23 408 35 442
rect 69 408 227 442
rect 261 408 273 442
rect 23 402 81 408
rect 215 402 273 408
rect 215 357 273 363
rect 215 323 227 357
rect 261 340 285 357
rect 261 323 309 340
rect 215 317 309 323
rect 251 306 309 317
rect 71 238 129 244
rect 167 238 225 244
rect 71 204 83 238
rect 117 204 179 238
rect 213 204 225 238
rect 71 198 129 204
rect 167 198 225 204
rect 23 153 81 159
rect 275 153 309 306
rect 23 119 35 153
rect 69 136 309 153
rect 69 119 227 136
rect 23 113 81 119
rect 215 102 227 119
rect 261 119 309 136
rect 261 102 273 119
rect 215 96 273 102
rect 0 17 368 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 368 17
rect 0 -48 368 -17
<< labels >>
flabel viali 83 204 117 238 0 FreeSans 800 0 0 0 A
port 1 nsew signal input
flabel metal1 29 -17 63 17 0 FreeSans 800 0 0 0 VGND
port 2 nsew ground bidirectional
flabel pwell 29 -17 63 17 0 FreeSans 800 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell 29 527 63 561 0 FreeSans 800 0 0 0 VPB
port 4 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 800 0 0 0 VPWR
port 5 nsew power bidirectional
flabel locali 35 376 69 410 0 FreeSans 800 0 0 0 Y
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
