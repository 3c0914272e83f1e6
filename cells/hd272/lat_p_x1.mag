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
rect 397 47 427 131
rect 493 47 523 131
rect 589 47 619 131
rect 685 47 715 131
rect 781 47 811 131
rect 877 47 907 177
<< scpmoshvt >>
rect 85 413 115 497
rect 181 413 211 497
rect 397 413 427 497
rect 493 413 523 497
rect 589 413 619 497
rect 685 413 715 497
rect 781 413 811 497
rect 877 297 907 497
<< ndiff >>
rect 827 131 877 177
rect 27 106 85 131
rect 27 72 35 106
rect 69 72 85 106
rect 27 47 85 72
rect 115 106 181 131
rect 115 72 131 106
rect 165 72 181 106
rect 115 47 181 72
rect 211 106 269 131
rect 211 72 227 106
rect 261 72 269 106
rect 211 47 269 72
rect 339 106 397 131
rect 339 72 347 106
rect 381 72 397 106
rect 339 47 397 72
rect 427 106 493 131
rect 427 72 443 106
rect 477 72 493 106
rect 427 47 493 72
rect 523 47 589 131
rect 619 106 685 131
rect 619 72 635 106
rect 669 72 685 106
rect 619 47 685 72
rect 715 47 781 131
rect 811 106 877 131
rect 811 72 827 106
rect 861 72 877 106
rect 811 47 877 72
rect 907 163 965 177
rect 907 129 923 163
rect 957 129 965 163
rect 907 95 965 129
rect 907 61 923 95
rect 957 61 965 95
rect 907 47 965 61
<< pdiff >>
rect 27 472 85 497
rect 27 438 35 472
rect 69 438 85 472
rect 27 413 85 438
rect 115 472 181 497
rect 115 438 131 472
rect 165 438 181 472
rect 115 413 181 438
rect 211 472 269 497
rect 211 438 227 472
rect 261 438 269 472
rect 211 413 269 438
rect 339 472 397 497
rect 339 438 347 472
rect 381 438 397 472
rect 339 413 397 438
rect 427 472 493 497
rect 427 438 443 472
rect 477 438 493 472
rect 427 413 493 438
rect 523 413 589 497
rect 619 472 685 497
rect 619 438 635 472
rect 669 438 685 472
rect 619 413 685 438
rect 715 413 781 497
rect 811 472 877 497
rect 811 438 827 472
rect 861 438 877 472
rect 811 413 877 438
rect 827 297 877 413
rect 907 482 965 497
rect 907 448 923 482
rect 957 448 965 482
rect 907 414 965 448
rect 907 380 923 414
rect 957 380 965 414
rect 907 346 965 380
rect 907 312 923 346
rect 957 312 965 346
rect 907 297 965 312
<< ndiffc >>
rect 35 72 69 106
rect 131 72 165 106
rect 227 72 261 106
rect 347 72 381 106
rect 443 72 477 106
rect 635 72 669 106
rect 827 72 861 106
rect 923 129 957 163
rect 923 61 957 95
<< pdiffc >>
rect 35 438 69 472
rect 131 438 165 472
rect 227 438 261 472
rect 347 438 381 472
rect 443 438 477 472
rect 635 438 669 472
rect 827 438 861 472
rect 923 448 957 482
rect 923 380 957 414
rect 923 312 957 346
<< poly >>
rect 85 497 115 523
rect 181 497 211 523
rect 397 497 427 523
rect 493 497 523 523
rect 589 497 619 523
rect 685 497 715 523
rect 781 497 811 523
rect 877 497 907 523
rect 85 373 115 413
rect 181 373 211 413
rect 73 357 127 373
rect 73 323 83 357
rect 117 323 127 357
rect 73 307 127 323
rect 169 357 223 373
rect 169 323 179 357
rect 213 323 223 357
rect 169 307 223 323
rect 85 131 115 307
rect 181 131 211 307
rect 397 254 427 413
rect 493 322 523 413
rect 589 390 619 413
rect 577 374 631 390
rect 577 340 587 374
rect 621 340 631 374
rect 577 324 631 340
rect 685 339 715 413
rect 673 323 727 339
rect 481 306 535 322
rect 481 272 491 306
rect 525 272 535 306
rect 673 289 683 323
rect 717 289 727 323
rect 673 273 727 289
rect 481 256 535 272
rect 781 271 811 413
rect 877 271 907 297
rect 385 238 439 254
rect 385 204 395 238
rect 429 204 439 238
rect 385 188 439 204
rect 397 131 427 188
rect 493 131 523 256
rect 769 255 823 271
rect 577 221 631 237
rect 577 187 587 221
rect 621 187 631 221
rect 769 221 779 255
rect 813 221 823 255
rect 577 171 631 187
rect 673 204 727 220
rect 769 205 823 221
rect 865 255 919 271
rect 865 221 875 255
rect 909 221 919 255
rect 865 205 919 221
rect 589 131 619 171
rect 673 170 683 204
rect 717 170 727 204
rect 673 154 727 170
rect 685 131 715 154
rect 781 131 811 205
rect 877 177 907 205
rect 85 21 115 47
rect 181 21 211 47
rect 397 21 427 47
rect 493 21 523 47
rect 589 21 619 47
rect 685 21 715 47
rect 781 21 811 47
rect 877 21 907 47
<< polycont >>
rect 83 323 117 357
rect 179 323 213 357
rect 587 340 621 374
rect 491 272 525 306
rect 683 289 717 323
rect 395 204 429 238
rect 587 187 621 221
rect 779 221 813 255
rect 875 221 909 255
rect 683 170 717 204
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
rect 35 472 69 488
rect 131 472 165 527
rect 131 422 165 438
rect 227 472 261 488
rect 347 472 381 488
rect 83 357 117 373
rect 179 357 213 373
rect 83 307 117 323
rect 179 307 213 323
rect 251 272 285 391
rect 347 323 381 438
rect 443 472 477 527
rect 443 422 477 438
rect 635 472 669 488
rect 827 472 861 527
rect 635 408 659 438
rect 827 422 861 438
rect 923 482 957 498
rect 923 414 957 448
rect 563 340 587 357
rect 621 340 637 374
rect 923 346 957 380
rect 683 323 717 339
rect 491 306 525 322
rect 155 238 285 272
rect 491 256 525 272
rect 563 289 683 306
rect 923 296 957 306
rect 563 272 717 289
rect 563 255 611 272
rect 779 255 813 271
rect 395 238 429 254
rect 155 221 227 238
rect 155 204 213 221
rect 563 237 597 255
rect 563 221 621 237
rect 909 221 925 255
rect 155 187 237 204
rect 179 170 237 187
rect 203 122 237 170
rect 395 188 429 204
rect 299 153 333 170
rect 539 187 587 221
rect 779 205 813 221
rect 539 171 621 187
rect 539 153 587 171
rect 667 170 683 204
rect 717 170 741 187
rect 923 170 957 179
rect 299 122 347 153
rect 539 136 573 153
rect 35 56 69 72
rect 131 106 165 122
rect 203 106 261 122
rect 203 85 227 106
rect 131 17 165 72
rect 299 106 381 122
rect 299 85 347 106
rect 227 56 261 72
rect 347 56 381 72
rect 443 106 477 122
rect 549 102 573 136
rect 443 17 477 72
rect 635 56 669 72
rect 827 106 861 122
rect 827 17 861 72
rect 923 95 957 129
rect 923 45 957 61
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
rect 35 438 69 442
rect 35 408 69 438
rect 227 438 261 442
rect 227 425 261 438
rect 227 408 285 425
rect 251 391 285 408
rect 155 323 179 357
rect 179 323 189 357
rect 659 438 669 442
rect 669 438 693 442
rect 659 408 693 438
rect 563 374 597 391
rect 563 357 587 374
rect 587 357 597 374
rect 347 289 381 323
rect 491 272 525 306
rect 923 312 957 340
rect 923 306 957 312
rect 395 204 429 238
rect 851 221 875 255
rect 875 221 885 255
rect 35 106 69 136
rect 299 170 333 204
rect 707 204 741 221
rect 707 187 717 204
rect 717 187 741 204
rect 923 163 957 170
rect 923 136 957 163
rect 35 102 69 106
rect 515 102 549 136
rect 635 106 669 136
rect 635 102 669 106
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
rect 215 442 273 448
rect 23 408 35 442
rect 69 425 93 442
rect 69 408 117 425
rect 215 408 227 442
rect 261 431 273 442
rect 647 442 705 448
rect 261 425 297 431
rect 23 402 165 408
rect 215 402 251 408
rect 59 391 165 402
rect 227 391 251 402
rect 285 391 429 425
rect 647 408 659 442
rect 693 425 717 442
rect 693 408 741 425
rect 647 402 765 408
rect 551 391 609 397
rect 683 391 765 402
rect 83 374 165 391
rect 239 385 297 391
rect 117 363 165 374
rect 117 357 201 363
rect 395 357 563 391
rect 597 374 609 391
rect 707 374 765 391
rect 597 357 621 374
rect 131 323 155 357
rect 189 323 201 357
rect 551 351 669 357
rect 563 340 669 351
rect 731 340 789 374
rect 131 317 201 323
rect 335 323 393 329
rect 587 323 669 340
rect 131 289 165 317
rect 335 306 347 323
rect 117 272 165 289
rect 83 238 165 272
rect 299 289 347 306
rect 381 312 525 323
rect 381 306 537 312
rect 621 306 683 323
rect 755 306 789 340
rect 911 340 969 346
rect 911 306 923 340
rect 957 306 969 340
rect 381 289 491 306
rect 299 283 393 289
rect 299 272 381 283
rect 479 272 491 289
rect 525 272 537 306
rect 635 272 717 306
rect 755 272 813 306
rect 911 300 969 306
rect 299 255 347 272
rect 479 266 537 272
rect 669 255 717 272
rect 83 221 131 238
rect 83 204 117 221
rect 299 210 333 255
rect 383 238 441 244
rect 683 238 717 255
rect 779 255 827 272
rect 845 255 891 267
rect 287 204 345 210
rect 83 187 131 204
rect 59 170 189 187
rect 35 153 189 170
rect 287 170 299 204
rect 333 170 345 204
rect 383 204 395 238
rect 429 221 453 238
rect 683 233 741 238
rect 683 221 747 233
rect 429 204 621 221
rect 683 204 707 221
rect 383 198 645 204
rect 419 187 645 198
rect 491 170 645 187
rect 701 187 707 204
rect 741 187 747 221
rect 701 175 747 187
rect 779 221 851 255
rect 885 221 891 255
rect 779 204 827 221
rect 845 209 891 221
rect 779 170 813 204
rect 923 176 957 300
rect 911 170 969 176
rect 287 164 345 170
rect 35 142 107 153
rect 23 136 93 142
rect 141 136 203 153
rect 611 142 669 170
rect 503 136 561 142
rect 611 136 681 142
rect 779 136 837 170
rect 23 102 35 136
rect 69 102 81 136
rect 155 102 515 136
rect 549 102 561 136
rect 23 96 81 102
rect 371 85 453 102
rect 503 96 561 102
rect 623 102 635 136
rect 669 119 683 136
rect 731 119 837 136
rect 911 136 923 170
rect 957 136 969 170
rect 911 130 969 136
rect 669 102 837 119
rect 623 96 765 102
rect 635 85 765 96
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
flabel locali 779 221 813 255 0 FreeSans 800 0 0 0 D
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
flabel locali 923 380 957 414 0 FreeSans 800 0 0 0 Q
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1012 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
<< end >>
