magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 682 582
<< pwell >>
rect 0 -17 644 203
<< scnmos >>
rect 85 47 115 157
rect 181 47 211 157
rect 277 47 307 157
rect 373 47 403 157
rect 469 47 499 157
<< scpmoshvt >>
rect 85 297 115 497
rect 181 297 211 497
rect 277 297 307 497
rect 373 297 403 497
rect 469 297 499 497
<< ndiff >>
rect 27 119 85 157
rect 27 85 35 119
rect 69 85 85 119
rect 27 47 85 85
rect 115 123 181 157
rect 115 89 131 123
rect 165 89 181 123
rect 115 47 181 89
rect 211 119 277 157
rect 211 85 227 119
rect 261 85 277 119
rect 211 47 277 85
rect 307 123 373 157
rect 307 89 323 123
rect 357 89 373 123
rect 307 47 373 89
rect 403 119 469 157
rect 403 85 419 119
rect 453 85 469 119
rect 403 47 469 85
rect 499 123 557 157
rect 499 89 515 123
rect 549 89 557 123
rect 499 47 557 89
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
rect 211 482 277 497
rect 211 448 227 482
rect 261 448 277 482
rect 211 414 277 448
rect 211 380 227 414
rect 261 380 277 414
rect 211 346 277 380
rect 211 312 227 346
rect 261 312 277 346
rect 211 297 277 312
rect 307 444 373 497
rect 307 410 323 444
rect 357 410 373 444
rect 307 376 373 410
rect 307 342 323 376
rect 357 342 373 376
rect 307 297 373 342
rect 403 482 469 497
rect 403 448 419 482
rect 453 448 469 482
rect 403 414 469 448
rect 403 380 419 414
rect 453 380 469 414
rect 403 346 469 380
rect 403 312 419 346
rect 453 312 469 346
rect 403 297 469 312
rect 499 444 557 497
rect 499 410 515 444
rect 549 410 557 444
rect 499 376 557 410
rect 499 342 515 376
rect 549 342 557 376
rect 499 297 557 342
<< ndiffc >>
rect 35 85 69 119
rect 131 89 165 123
rect 227 85 261 119
rect 323 89 357 123
rect 419 85 453 119
rect 515 89 549 123
<< pdiffc >>
rect 35 448 69 482
rect 35 380 69 414
rect 35 312 69 346
rect 131 410 165 444
rect 131 342 165 376
rect 227 448 261 482
rect 227 380 261 414
rect 227 312 261 346
rect 323 410 357 444
rect 323 342 357 376
rect 419 448 453 482
rect 419 380 453 414
rect 419 312 453 346
rect 515 410 549 444
rect 515 342 549 376
<< poly >>
rect 85 497 115 523
rect 181 497 211 523
rect 277 497 307 523
rect 373 497 403 523
rect 469 497 499 523
rect 85 254 115 297
rect 181 254 211 297
rect 277 254 307 297
rect 373 254 403 297
rect 469 254 499 297
rect 73 238 415 254
rect 73 204 83 238
rect 117 204 179 238
rect 213 204 275 238
rect 309 204 371 238
rect 405 204 415 238
rect 73 188 415 204
rect 457 238 511 254
rect 457 204 467 238
rect 501 204 511 238
rect 457 188 511 204
rect 85 157 115 188
rect 181 157 211 188
rect 277 157 307 188
rect 373 157 403 188
rect 469 157 499 188
rect 85 21 115 47
rect 181 21 211 47
rect 277 21 307 47
rect 373 21 403 47
rect 469 21 499 47
<< polycont >>
rect 83 204 117 238
rect 179 204 213 238
rect 275 204 309 238
rect 371 204 405 238
rect 467 204 501 238
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 644 561
rect 35 482 69 527
rect 227 482 261 527
rect 35 414 69 448
rect 35 346 69 380
rect 131 444 165 460
rect 131 391 165 410
rect 131 326 165 342
rect 419 482 453 527
rect 227 414 261 448
rect 227 346 261 380
rect 35 296 69 312
rect 323 444 357 460
rect 323 391 357 410
rect 323 326 357 342
rect 419 414 453 448
rect 419 346 453 380
rect 227 296 261 312
rect 515 444 549 460
rect 515 376 549 410
rect 419 296 453 312
rect 83 238 117 254
rect 179 238 213 254
rect 275 238 309 254
rect 117 204 179 238
rect 213 204 275 238
rect 83 188 117 204
rect 179 188 213 204
rect 275 188 309 204
rect 371 238 405 254
rect 371 188 405 204
rect 467 238 501 254
rect 467 188 501 204
rect 35 119 69 135
rect 35 17 69 85
rect 131 73 165 89
rect 227 119 261 135
rect 227 17 261 85
rect 323 73 357 89
rect 419 119 453 135
rect 419 17 453 85
rect 515 73 549 89
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 644 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
rect 131 376 165 391
rect 131 357 165 376
rect 323 376 357 391
rect 323 357 357 376
rect 515 342 549 357
rect 515 323 549 342
rect 275 204 309 238
rect 371 204 405 238
rect 131 123 165 153
rect 131 119 165 123
rect 323 123 357 153
rect 323 119 357 123
rect 515 123 549 153
rect 515 119 549 123
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
<< metal1 >>
rect 0 561 644 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 644 561
rect 0 496 644 527
rect 119 391 177 397
rect 311 391 369 397
rect 107 374 131 391
rect 83 357 131 374
rect 165 357 323 391
rect 357 357 369 391
rect 59 351 177 357
rect 311 351 369 357
rect 503 357 561 363
rect 59 340 141 351
rect 59 323 117 340
rect 503 323 515 357
rect 549 323 561 357
rect 59 159 93 323
rect 467 317 561 323
rect 467 306 549 317
rect 419 289 549 306
rect 419 272 501 289
rect 419 244 453 272
rect 263 238 321 244
rect 359 238 453 244
rect 263 204 275 238
rect 309 204 371 238
rect 405 204 453 238
rect 263 198 321 204
rect 359 198 453 204
rect 371 187 453 198
rect 59 153 177 159
rect 311 153 369 159
rect 59 119 131 153
rect 165 119 323 153
rect 357 119 369 153
rect 419 153 453 187
rect 503 153 561 159
rect 419 119 515 153
rect 549 119 561 153
rect 119 113 177 119
rect 311 113 369 119
rect 503 113 561 119
rect 0 17 644 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 644 17
rect 0 -48 644 -17
<< labels >>
flabel locali 467 204 501 238 0 FreeSans 800 0 0 0 A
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
string MASKHINTS_NSDM 0 -38 644 182
string MASKHINTS_PSDM 0 272 644 582
string MASKHINTS_HVTP 0 250 644 544
string FIXED_BBOX 0 0 644 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
<< end >>
