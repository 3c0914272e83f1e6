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
rect 85 373 115 413
rect 73 357 127 373
rect 73 323 83 357
rect 117 323 127 357
rect 73 307 127 323
rect 85 131 115 307
rect 181 254 211 413
rect 277 373 307 413
rect 373 373 403 413
rect 469 373 499 413
rect 265 357 319 373
rect 265 323 275 357
rect 309 323 319 357
rect 265 307 319 323
rect 361 357 415 373
rect 361 323 371 357
rect 405 323 415 357
rect 361 307 415 323
rect 457 357 511 373
rect 457 323 467 357
rect 501 323 511 357
rect 457 307 511 323
rect 169 238 223 254
rect 169 204 179 238
rect 213 204 223 238
rect 169 188 223 204
rect 265 221 319 237
rect 181 131 211 188
rect 265 187 275 221
rect 309 187 319 221
rect 265 171 319 187
rect 361 221 415 237
rect 361 187 371 221
rect 405 187 415 221
rect 361 171 415 187
rect 277 131 307 171
rect 373 131 403 171
rect 469 131 499 307
rect 565 305 595 413
rect 553 289 607 305
rect 553 255 563 289
rect 597 255 607 289
rect 553 239 607 255
rect 781 254 811 413
rect 877 254 907 297
rect 565 131 595 239
rect 769 238 919 254
rect 769 204 779 238
rect 813 204 875 238
rect 909 204 919 238
rect 769 188 919 204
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
rect 83 323 117 357
rect 275 323 309 357
rect 371 323 405 357
rect 467 323 501 357
rect 179 204 213 238
rect 275 187 309 221
rect 371 187 405 221
rect 563 255 597 289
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
rect 131 472 165 527
rect 323 468 357 484
rect 131 422 165 438
rect 203 434 323 442
rect 203 408 357 434
rect 515 472 549 527
rect 83 357 117 373
rect 203 340 237 408
rect 515 422 549 438
rect 611 468 645 484
rect 731 468 765 484
rect 395 374 429 391
rect 731 374 765 434
rect 827 472 861 527
rect 827 422 861 438
rect 923 444 957 460
rect 83 307 117 323
rect 179 306 237 340
rect 275 357 309 373
rect 275 307 309 323
rect 371 357 429 374
rect 491 373 731 374
rect 405 340 429 357
rect 467 357 731 373
rect 371 307 405 323
rect 501 340 731 357
rect 923 376 957 410
rect 501 323 525 340
rect 467 307 501 323
rect 547 255 563 289
rect 597 255 613 289
rect 779 238 813 254
rect 875 238 909 254
rect 163 204 179 238
rect 213 204 229 238
rect 275 221 309 237
rect 275 171 309 187
rect 371 221 405 237
rect 659 221 779 238
rect 371 171 405 187
rect 443 187 467 221
rect 621 204 779 221
rect 813 204 875 238
rect 621 187 693 204
rect 779 188 813 204
rect 875 188 909 204
rect 443 136 477 187
rect 35 60 69 76
rect 131 106 165 122
rect 237 110 477 136
rect 237 102 323 110
rect 131 17 165 72
rect 357 102 477 110
rect 515 106 549 122
rect 323 60 357 76
rect 515 17 549 72
rect 611 119 645 126
rect 611 60 645 76
rect 731 60 765 76
rect 827 106 861 122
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
rect 35 434 69 442
rect 35 408 69 434
rect 395 391 429 425
rect 611 434 645 442
rect 611 408 645 434
rect 275 323 309 357
rect 731 340 765 374
rect 923 342 957 357
rect 923 323 957 342
rect 179 272 213 306
rect 563 289 597 306
rect 563 272 597 289
rect 275 187 309 221
rect 371 187 405 221
rect 467 187 501 221
rect 587 187 621 221
rect 35 110 69 136
rect 35 102 69 110
rect 203 102 237 136
rect 611 110 645 119
rect 611 85 645 110
rect 731 110 765 136
rect 923 123 957 153
rect 731 102 765 110
rect 923 119 957 123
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
rect 23 442 81 448
rect 599 442 657 448
rect 23 408 35 442
rect 69 425 165 442
rect 383 425 441 431
rect 599 425 611 442
rect 69 408 189 425
rect 23 402 81 408
rect 35 142 69 402
rect 131 391 261 408
rect 155 374 261 391
rect 383 391 395 425
rect 429 408 611 425
rect 645 408 657 442
rect 429 391 669 408
rect 383 385 441 391
rect 611 374 693 391
rect 227 363 309 374
rect 227 357 321 363
rect 635 357 693 374
rect 227 340 275 357
rect 263 323 275 340
rect 309 340 525 357
rect 309 323 549 340
rect 263 317 321 323
rect 167 306 225 312
rect 167 272 179 306
rect 213 272 225 306
rect 167 266 225 272
rect 179 148 213 266
rect 371 227 405 323
rect 491 312 549 323
rect 491 306 609 312
rect 515 272 563 306
rect 597 272 609 306
rect 551 266 609 272
rect 263 221 321 227
rect 263 187 275 221
rect 309 187 321 221
rect 263 181 321 187
rect 359 221 417 227
rect 359 187 371 221
rect 405 187 417 221
rect 359 181 417 187
rect 455 221 513 227
rect 581 221 627 233
rect 455 187 467 221
rect 501 187 587 221
rect 621 187 627 221
rect 455 181 513 187
rect 275 153 321 181
rect 581 175 627 187
rect 23 136 81 142
rect 23 102 35 136
rect 69 102 81 136
rect 179 136 243 148
rect 179 102 203 136
rect 237 102 243 136
rect 275 136 477 153
rect 659 136 693 357
rect 725 374 771 386
rect 725 340 731 374
rect 765 340 789 374
rect 725 328 789 340
rect 755 153 789 328
rect 911 357 969 363
rect 911 323 923 357
rect 957 323 969 357
rect 911 317 969 323
rect 923 159 957 317
rect 731 148 789 153
rect 275 125 573 136
rect 635 125 693 136
rect 275 119 693 125
rect 443 102 611 119
rect 23 96 81 102
rect 197 90 243 102
rect 539 85 611 102
rect 645 102 693 119
rect 725 136 789 148
rect 725 102 731 136
rect 765 119 789 136
rect 911 153 969 159
rect 911 119 923 153
rect 957 119 969 153
rect 765 102 771 119
rect 911 113 969 119
rect 645 85 669 102
rect 725 90 771 102
rect 599 79 657 85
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
flabel locali 179 204 213 238 0 FreeSans 800 0 0 0 D
port 1 nsew signal input
flabel locali 83 323 117 357 0 FreeSans 800 0 0 0 GATE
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
