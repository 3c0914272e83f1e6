magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 314 582
<< pwell >>
rect 0 -17 276 203
<< scnmos >>
rect 85 47 115 157
<< scpmoshvt >>
rect 85 297 115 497
<< ndiff >>
rect 27 119 85 157
rect 27 85 35 119
rect 69 85 85 119
rect 27 47 85 85
rect 115 123 173 157
rect 115 89 131 123
rect 165 89 173 123
rect 115 47 173 89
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
rect 115 444 173 497
rect 115 410 131 444
rect 165 410 173 444
rect 115 376 173 410
rect 115 342 131 376
rect 165 342 173 376
rect 115 297 173 342
<< ndiffc >>
rect 35 85 69 119
rect 131 89 165 123
<< pdiffc >>
rect 35 448 69 482
rect 35 380 69 414
rect 35 312 69 346
rect 131 410 165 444
rect 131 342 165 376
<< poly >>
rect 85 497 115 523
rect 85 254 115 297
rect 73 238 127 254
rect 73 204 83 238
rect 117 204 127 238
rect 73 188 127 204
rect 85 157 115 188
rect 85 21 115 47
<< polycont >>
rect 83 204 117 238
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 276 561
rect 35 482 69 527
rect 35 414 69 448
rect 35 346 69 380
rect 131 444 165 460
rect 131 376 165 410
rect 35 296 69 312
rect 83 238 117 254
rect 83 188 117 204
rect 35 119 69 135
rect 35 17 69 85
rect 131 73 165 89
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 131 342 165 357
rect 131 323 165 342
rect 131 123 165 153
rect 131 119 165 123
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
<< metal1 >>
rect 0 561 276 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 276 561
rect 0 496 276 527
rect 119 357 177 363
rect 119 323 131 357
rect 165 323 177 357
rect 119 317 177 323
rect 131 159 165 317
rect 119 153 177 159
rect 119 119 131 153
rect 165 119 177 153
rect 119 113 177 119
rect 0 17 276 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
rect 0 -48 276 -17
<< labels >>
flabel locali 83 204 117 238 0 FreeSans 800 0 0 0 A
port 1 nsew signal input
flabel metal1 29 -17 63 17 0 FreeSans 800 0 0 0 VGND
port 2 nsew ground bidirectional
flabel pwell 29 -17 63 17 0 FreeSans 800 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell 29 527 63 561 0 FreeSans 800 0 0 0 VPB
port 4 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 800 0 0 0 VPWR
port 5 nsew power bidirectional
flabel locali 131 376 165 410 0 FreeSans 800 0 0 0 Y
port 6 nsew signal output
<< properties >>
string MASKHINTS_NSDM 0 -38 276 182
string MASKHINTS_PSDM 0 272 276 582
string MASKHINTS_HVTP 0 250 276 544
string FIXED_BBOX 0 0 276 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
<< end >>
