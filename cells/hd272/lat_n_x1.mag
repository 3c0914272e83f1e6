magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 1050 582
<< pwell >>
rect 0 -17 1012 203
<< scnmos >>
rect 85 47 115 131
rect 181 47 211 131
rect 277 47 307 131
rect 373 47 403 131
rect 469 47 499 131
rect 565 47 595 131
rect 781 47 811 131
rect 877 47 907 157
<< scpmoshvt >>
rect 85 413 115 497
rect 181 413 211 497
rect 277 413 307 497
rect 373 413 403 497
rect 469 413 499 497
rect 565 413 595 497
rect 781 413 811 497
rect 877 297 907 497
<< ndiff >>
rect 827 131 877 157
rect 27 110 85 131
rect 27 76 35 110
rect 69 76 85 110
rect 27 47 85 76
rect 115 106 181 131
rect 115 72 131 106
rect 165 72 181 106
rect 115 47 181 72
rect 211 47 277 131
rect 307 110 373 131
rect 307 76 323 110
rect 357 76 373 110
rect 307 47 373 76
rect 403 47 469 131
rect 499 106 565 131
rect 499 72 515 106
rect 549 72 565 106
rect 499 47 565 72
rect 595 110 653 131
rect 595 76 611 110
rect 645 76 653 110
rect 595 47 653 76
rect 723 110 781 131
rect 723 76 731 110
rect 765 76 781 110
rect 723 47 781 76
rect 811 106 877 131
rect 811 72 827 106
rect 861 72 877 106
rect 811 47 877 72
rect 907 123 965 157
rect 907 89 923 123
rect 957 89 965 123
rect 907 47 965 89
<< pdiff >>
rect 27 468 85 497
rect 27 434 35 468
rect 69 434 85 468
rect 27 413 85 434
rect 115 472 181 497
rect 115 438 131 472
rect 165 438 181 472
rect 115 413 181 438
rect 211 413 277 497
rect 307 468 373 497
rect 307 434 323 468
rect 357 434 373 468
rect 307 413 373 434
rect 403 413 469 497
rect 499 472 565 497
rect 499 438 515 472
rect 549 438 565 472
rect 499 413 565 438
rect 595 468 653 497
rect 595 434 611 468
rect 645 434 653 468
rect 595 413 653 434
rect 723 468 781 497
rect 723 434 731 468
rect 765 434 781 468
rect 723 413 781 434
rect 811 472 877 497
rect 811 438 827 472
rect 861 438 877 472
rect 811 413 877 438
rect 827 297 877 413
rect 907 444 965 497
rect 907 410 923 444
rect 957 410 965 444
rect 907 376 965 410
rect 907 342 923 376
rect 957 342 965 376
rect 907 297 965 342
<< ndiffc >>
rect 35 76 69 110
rect 131 72 165 106
rect 323 76 357 110
rect 515 72 549 106
rect 611 76 645 110
rect 731 76 765 110
rect 827 72 861 106
rect 923 89 957 123
<< pdiffc >>
rect 35 434 69 468
rect 131 438 165 472
rect 323 434 357 468
rect 515 438 549 472
rect 611 434 645 468
rect 731 434 765 468
rect 827 438 861 472
rect 923 410 957 444
rect 923 342 957 376
<< poly >>
rect 85 497 115 523
rect 181 497 211 523
rect 277 497 307 523
rect 373 497 403 523
rect 469 497 499 523
rect 565 497 595 523
rect 781 497 811 523
rect 877 497 907 523
rect 85 305 115 413
rect 181 373 211 413
rect 277 373 307 413
rect 373 373 403 413
rect 169 357 223 373
rect 169 323 179 357
rect 213 323 223 357
rect 169 307 223 323
rect 265 357 319 373
rect 265 323 275 357
rect 309 323 319 357
rect 265 307 319 323
rect 361 357 415 373
rect 361 323 371 357
rect 405 323 415 357
rect 469 339 499 413
rect 565 373 595 413
rect 553 357 607 373
rect 361 307 415 323
rect 457 323 511 339
rect 73 289 127 305
rect 73 255 83 289
rect 117 255 127 289
rect 73 239 127 255
rect 85 131 115 239
rect 181 237 211 307
rect 457 289 467 323
rect 501 289 511 323
rect 553 323 563 357
rect 597 323 607 357
rect 553 307 607 323
rect 457 273 511 289
rect 169 221 223 237
rect 169 187 179 221
rect 213 187 223 221
rect 169 171 223 187
rect 265 221 319 237
rect 265 187 275 221
rect 309 187 319 221
rect 265 171 319 187
rect 361 221 415 237
rect 361 187 371 221
rect 405 187 415 221
rect 361 171 415 187
rect 181 131 211 171
rect 277 131 307 171
rect 373 131 403 171
rect 469 131 499 273
rect 565 131 595 307
rect 781 254 811 413
rect 877 254 907 297
rect 769 238 823 254
rect 769 204 779 238
rect 813 204 823 238
rect 769 188 823 204
rect 865 238 919 254
rect 865 204 875 238
rect 909 204 919 238
rect 865 188 919 204
rect 781 131 811 188
rect 877 157 907 188
rect 85 21 115 47
rect 181 21 211 47
rect 277 21 307 47
rect 373 21 403 47
rect 469 21 499 47
rect 565 21 595 47
rect 781 21 811 47
rect 877 21 907 47
<< polycont >>
rect 179 323 213 357
rect 275 323 309 357
rect 371 323 405 357
rect 83 255 117 289
rect 467 289 501 323
rect 563 323 597 357
rect 179 187 213 221
rect 275 187 309 221
rect 371 187 405 221
rect 779 204 813 238
rect 875 204 909 238
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 949 561
rect 983 527 1012 561
rect 35 468 69 484
rect 35 374 69 434
rect 131 472 165 527
rect 323 468 357 484
rect 131 422 165 438
rect 333 425 357 434
rect 515 472 549 527
rect 323 418 357 425
rect 515 422 549 438
rect 611 468 645 484
rect 731 468 765 484
rect 645 425 669 442
rect 611 408 669 425
rect 827 472 861 527
rect 827 422 861 438
rect 923 444 957 460
rect 395 374 429 391
rect 35 357 213 374
rect 371 357 429 374
rect 35 340 179 357
rect 259 323 275 357
rect 309 323 333 357
rect 179 307 213 323
rect 405 340 429 357
rect 563 357 597 373
rect 371 307 405 323
rect 467 323 501 339
rect 563 307 597 323
rect 67 255 83 289
rect 467 273 501 289
rect 117 255 141 272
rect 635 272 669 408
rect 923 376 957 410
rect 923 323 957 342
rect 707 289 779 323
rect 923 289 981 323
rect 179 221 213 237
rect 141 187 179 221
rect 179 171 213 187
rect 275 171 309 187
rect 707 204 741 289
rect 371 171 405 187
rect 443 170 741 204
rect 779 238 813 254
rect 779 188 813 204
rect 875 238 909 254
rect 875 188 909 204
rect 443 136 477 170
rect 947 153 981 289
rect 35 60 69 76
rect 131 106 165 122
rect 323 119 477 136
rect 237 110 477 119
rect 237 102 323 110
rect 203 85 323 102
rect 131 17 165 72
rect 357 102 477 110
rect 515 106 549 122
rect 323 60 357 76
rect 515 17 549 72
rect 611 60 645 76
rect 923 123 981 153
rect 731 60 765 76
rect 827 106 861 122
rect 957 119 981 123
rect 923 73 957 89
rect 827 17 861 72
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1012 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
rect 673 527 707 561
rect 765 527 799 561
rect 857 527 891 561
rect 949 527 983 561
rect 299 434 323 459
rect 323 434 333 459
rect 299 425 333 434
rect 395 391 429 425
rect 611 434 645 459
rect 611 425 645 434
rect 731 434 765 442
rect 731 408 765 434
rect 107 289 141 306
rect 299 289 333 323
rect 563 323 597 357
rect 107 272 117 289
rect 117 272 141 289
rect 635 238 669 272
rect 779 289 813 323
rect 107 187 141 221
rect 275 221 309 238
rect 275 204 309 221
rect 371 221 405 238
rect 371 204 405 221
rect 875 204 909 238
rect 35 110 69 136
rect 35 102 69 110
rect 203 102 237 136
rect 611 110 645 136
rect 611 102 645 110
rect 731 110 765 136
rect 731 102 765 110
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
rect 857 -17 891 17
rect 949 -17 983 17
<< metal1 >>
rect 0 561 1012 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 949 561
rect 983 527 1012 561
rect 0 496 1012 527
rect 287 459 345 465
rect 599 459 657 465
rect 83 425 299 459
rect 333 425 345 459
rect 539 442 611 459
rect 467 431 611 442
rect 83 391 117 425
rect 287 419 345 425
rect 383 425 611 431
rect 645 425 657 459
rect 59 323 117 391
rect 383 391 395 425
rect 429 419 657 425
rect 719 442 777 448
rect 429 408 573 419
rect 719 408 731 442
rect 765 408 777 442
rect 429 391 501 408
rect 707 402 777 408
rect 707 391 765 402
rect 383 385 441 391
rect 611 374 765 391
rect 563 363 741 374
rect 551 357 741 363
rect 419 340 563 357
rect 287 323 345 329
rect 395 323 563 340
rect 597 340 645 357
rect 597 323 609 340
rect 59 312 141 323
rect 59 306 153 312
rect 83 289 107 306
rect 95 272 107 289
rect 141 289 213 306
rect 287 289 299 323
rect 333 306 453 323
rect 551 317 609 323
rect 333 289 429 306
rect 141 272 237 289
rect 287 283 405 289
rect 95 266 237 272
rect 179 255 237 266
rect 95 221 153 227
rect 59 187 107 221
rect 141 187 153 221
rect 35 181 153 187
rect 35 153 93 181
rect 35 142 81 153
rect 203 148 237 255
rect 269 238 315 250
rect 371 244 405 283
rect 629 272 675 284
rect 269 204 275 238
rect 309 204 315 238
rect 269 192 315 204
rect 359 238 417 244
rect 359 204 371 238
rect 405 204 417 238
rect 629 238 635 272
rect 669 238 675 272
rect 629 226 675 238
rect 359 198 417 204
rect 275 153 309 192
rect 635 187 669 226
rect 611 153 669 187
rect 707 170 741 357
rect 773 323 819 335
rect 773 289 779 323
rect 813 289 819 323
rect 773 277 819 289
rect 779 272 819 277
rect 779 255 837 272
rect 779 244 861 255
rect 779 238 921 244
rect 803 221 875 238
rect 827 204 875 221
rect 909 204 921 238
rect 863 198 921 204
rect 23 136 81 142
rect 23 102 35 136
rect 69 102 81 136
rect 23 96 81 102
rect 197 136 243 148
rect 197 102 203 136
rect 237 102 243 136
rect 275 136 381 153
rect 611 142 657 153
rect 599 136 657 142
rect 707 142 765 170
rect 707 136 777 142
rect 275 119 611 136
rect 347 102 611 119
rect 645 102 657 136
rect 197 90 243 102
rect 599 96 657 102
rect 719 102 731 136
rect 765 102 777 136
rect 719 96 777 102
rect 0 17 1012 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1012 17
rect 0 -48 1012 -17
<< labels >>
flabel locali 467 289 501 323 0 FreeSans 800 0 0 0 D
port 1 nsew signal input
flabel locali 779 204 813 238 0 FreeSans 800 0 0 0 GATE_N
port 2 nsew signal input
flabel metal1 29 -17 63 17 0 FreeSans 800 0 0 0 VGND
port 3 nsew ground bidirectional
flabel pwell 29 -17 63 17 0 FreeSans 800 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell 29 527 63 561 0 FreeSans 800 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 800 0 0 0 VPWR
port 6 nsew power bidirectional
flabel locali 923 376 957 410 0 FreeSans 800 0 0 0 Q
port 7 nsew signal output
<< properties >>
string MASKHINTS_NSDM 0 -38 1012 182
string MASKHINTS_PSDM 0 272 1012 582
string MASKHINTS_HVTP 0 250 1012 544
string FIXED_BBOX 0 0 1012 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
<< end >>
