magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 590 582
<< pwell >>
rect 0 -17 552 203
<< scnmos >>
rect 85 47 115 157
rect 181 47 211 157
rect 277 47 307 157
rect 373 47 403 157
<< scpmoshvt >>
rect 85 297 115 497
rect 181 297 211 497
rect 277 297 307 497
rect 373 297 403 497
<< ndiff >>
rect 27 123 85 157
rect 27 89 35 123
rect 69 89 85 123
rect 27 47 85 89
rect 115 119 181 157
rect 115 85 131 119
rect 165 85 181 119
rect 115 47 181 85
rect 211 123 277 157
rect 211 89 227 123
rect 261 89 277 123
rect 211 47 277 89
rect 307 119 373 157
rect 307 85 323 119
rect 357 85 373 119
rect 307 47 373 85
rect 403 123 461 157
rect 403 89 419 123
rect 453 89 461 123
rect 403 47 461 89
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
rect 211 444 277 497
rect 211 410 227 444
rect 261 410 277 444
rect 211 376 277 410
rect 211 342 227 376
rect 261 342 277 376
rect 211 297 277 342
rect 307 482 373 497
rect 307 448 323 482
rect 357 448 373 482
rect 307 414 373 448
rect 307 380 323 414
rect 357 380 373 414
rect 307 346 373 380
rect 307 312 323 346
rect 357 312 373 346
rect 307 297 373 312
rect 403 444 461 497
rect 403 410 419 444
rect 453 410 461 444
rect 403 376 461 410
rect 403 342 419 376
rect 453 342 461 376
rect 403 297 461 342
<< ndiffc >>
rect 35 89 69 123
rect 131 85 165 119
rect 227 89 261 123
rect 323 85 357 119
rect 419 89 453 123
<< pdiffc >>
rect 35 410 69 444
rect 35 342 69 376
rect 131 448 165 482
rect 131 380 165 414
rect 131 312 165 346
rect 227 410 261 444
rect 227 342 261 376
rect 323 448 357 482
rect 323 380 357 414
rect 323 312 357 346
rect 419 410 453 444
rect 419 342 453 376
<< poly >>
rect 85 497 115 523
rect 181 497 211 523
rect 277 497 307 523
rect 373 497 403 523
rect 85 254 115 297
rect 181 254 211 297
rect 277 254 307 297
rect 373 254 403 297
rect 73 238 415 254
rect 73 204 83 238
rect 117 204 179 238
rect 213 204 275 238
rect 309 204 371 238
rect 405 204 415 238
rect 73 188 415 204
rect 85 157 115 188
rect 181 157 211 188
rect 277 157 307 188
rect 373 157 403 188
rect 85 21 115 47
rect 181 21 211 47
rect 277 21 307 47
rect 373 21 403 47
<< polycont >>
rect 83 204 117 238
rect 179 204 213 238
rect 275 204 309 238
rect 371 204 405 238
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 552 561
rect 131 482 165 527
rect 35 444 69 460
rect 35 376 69 408
rect 35 326 69 342
rect 323 482 357 527
rect 131 414 165 448
rect 131 346 165 380
rect 227 444 261 460
rect 227 376 261 408
rect 227 326 261 342
rect 323 414 357 448
rect 323 346 357 380
rect 131 296 165 312
rect 419 444 453 460
rect 419 376 453 391
rect 419 326 453 342
rect 323 296 357 312
rect 83 238 117 254
rect 83 188 117 204
rect 179 238 213 254
rect 179 188 213 204
rect 275 238 309 254
rect 275 188 309 204
rect 371 238 405 254
rect 371 188 405 204
rect 35 136 69 139
rect 227 136 261 139
rect 35 73 69 89
rect 131 119 165 135
rect 131 17 165 85
rect 227 73 261 89
rect 323 119 357 135
rect 323 17 357 85
rect 419 73 453 89
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 552 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 35 410 69 442
rect 35 408 69 410
rect 227 410 261 442
rect 227 408 261 410
rect 419 410 453 425
rect 419 391 453 410
rect 83 204 117 238
rect 179 204 213 238
rect 275 204 309 238
rect 371 204 405 238
rect 35 123 69 136
rect 35 102 69 123
rect 227 123 261 136
rect 227 102 261 123
rect 419 123 453 153
rect 419 119 453 123
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
<< metal1 >>
rect 0 561 552 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 552 561
rect 0 496 552 527
rect 23 442 81 448
rect 215 442 273 448
rect 23 408 35 442
rect 69 408 227 442
rect 261 425 333 442
rect 407 425 465 431
rect 261 408 419 425
rect 23 402 81 408
rect 215 402 419 408
rect 299 391 419 402
rect 453 391 501 425
rect 407 385 501 391
rect 71 238 129 244
rect 167 238 225 244
rect 263 238 321 244
rect 359 238 417 244
rect 71 204 83 238
rect 117 204 179 238
rect 213 204 275 238
rect 309 204 371 238
rect 405 204 417 238
rect 71 198 129 204
rect 167 198 225 204
rect 263 198 321 204
rect 359 198 417 204
rect 467 170 501 385
rect 419 159 501 170
rect 407 153 501 159
rect 23 136 81 142
rect 215 136 273 142
rect 407 136 419 153
rect 23 102 35 136
rect 69 102 227 136
rect 261 119 419 136
rect 453 136 501 153
rect 453 119 465 136
rect 261 113 465 119
rect 261 102 453 113
rect 23 96 81 102
rect 215 96 273 102
rect 0 17 552 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 552 17
rect 0 -48 552 -17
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
string MASKHINTS_NSDM 0 -38 552 182
string MASKHINTS_PSDM 0 272 552 582
string MASKHINTS_HVTP 0 250 552 544
string FIXED_BBOX 0 0 552 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
<< end >>
