magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 1142 582
<< pwell >>
rect 0 -17 1104 203
<< scnmos >>
rect 85 47 115 131
rect 181 47 211 157
rect 277 47 307 157
rect 373 47 403 131
rect 469 47 499 131
rect 565 47 595 131
rect 661 47 691 131
rect 757 47 787 131
rect 973 47 1003 131
<< scpmoshvt >>
rect 85 413 115 497
rect 181 297 211 497
rect 277 297 307 497
rect 373 413 403 497
rect 469 413 499 497
rect 565 413 595 497
rect 661 413 691 497
rect 757 413 787 497
rect 973 413 1003 497
<< ndiff >>
rect 131 131 181 157
rect 27 110 85 131
rect 27 76 35 110
rect 69 76 85 110
rect 27 47 85 76
rect 115 106 181 131
rect 115 72 131 106
rect 165 72 181 106
rect 115 47 181 72
rect 211 123 277 157
rect 211 89 227 123
rect 261 89 277 123
rect 211 47 277 89
rect 307 131 357 157
rect 307 106 373 131
rect 307 72 323 106
rect 357 72 373 106
rect 307 47 373 72
rect 403 47 469 131
rect 499 110 565 131
rect 499 76 515 110
rect 549 76 565 110
rect 499 47 565 76
rect 595 47 661 131
rect 691 106 757 131
rect 691 72 707 106
rect 741 72 757 106
rect 691 47 757 72
rect 787 110 845 131
rect 787 76 803 110
rect 837 76 845 110
rect 787 47 845 76
rect 915 106 973 131
rect 915 72 923 106
rect 957 72 973 106
rect 915 47 973 72
rect 1003 110 1061 131
rect 1003 76 1019 110
rect 1053 76 1061 110
rect 1003 47 1061 76
<< pdiff >>
rect 27 468 85 497
rect 27 434 35 468
rect 69 434 85 468
rect 27 413 85 434
rect 115 472 181 497
rect 115 438 131 472
rect 165 438 181 472
rect 115 413 181 438
rect 131 297 181 413
rect 211 444 277 497
rect 211 410 227 444
rect 261 410 277 444
rect 211 376 277 410
rect 211 342 227 376
rect 261 342 277 376
rect 211 297 277 342
rect 307 472 373 497
rect 307 438 323 472
rect 357 438 373 472
rect 307 413 373 438
rect 403 413 469 497
rect 499 468 565 497
rect 499 434 515 468
rect 549 434 565 468
rect 499 413 565 434
rect 595 413 661 497
rect 691 472 757 497
rect 691 438 707 472
rect 741 438 757 472
rect 691 413 757 438
rect 787 468 845 497
rect 787 434 803 468
rect 837 434 845 468
rect 787 413 845 434
rect 915 472 973 497
rect 915 438 923 472
rect 957 438 973 472
rect 915 413 973 438
rect 1003 468 1061 497
rect 1003 434 1019 468
rect 1053 434 1061 468
rect 1003 413 1061 434
rect 307 297 357 413
<< ndiffc >>
rect 35 76 69 110
rect 131 72 165 106
rect 227 89 261 123
rect 323 72 357 106
rect 515 76 549 110
rect 707 72 741 106
rect 803 76 837 110
rect 923 72 957 106
rect 1019 76 1053 110
<< pdiffc >>
rect 35 434 69 468
rect 131 438 165 472
rect 227 410 261 444
rect 227 342 261 376
rect 323 438 357 472
rect 515 434 549 468
rect 707 438 741 472
rect 803 434 837 468
rect 923 438 957 472
rect 1019 434 1053 468
<< poly >>
rect 85 497 115 523
rect 181 497 211 523
rect 277 497 307 523
rect 373 497 403 523
rect 469 497 499 523
rect 565 497 595 523
rect 661 497 691 523
rect 757 497 787 523
rect 973 497 1003 523
rect 85 254 115 413
rect 181 254 211 297
rect 277 254 307 297
rect 373 254 403 413
rect 469 373 499 413
rect 565 373 595 413
rect 457 357 511 373
rect 457 323 467 357
rect 501 323 511 357
rect 457 307 511 323
rect 553 357 607 373
rect 553 323 563 357
rect 597 323 607 357
rect 553 307 607 323
rect 73 238 319 254
rect 73 204 83 238
rect 117 204 179 238
rect 213 204 275 238
rect 309 204 319 238
rect 73 188 319 204
rect 361 238 415 254
rect 361 204 371 238
rect 405 204 415 238
rect 661 237 691 413
rect 757 373 787 413
rect 745 357 799 373
rect 745 323 755 357
rect 789 323 799 357
rect 745 307 799 323
rect 757 237 787 307
rect 973 254 1003 413
rect 961 238 1015 254
rect 361 188 415 204
rect 457 221 511 237
rect 85 131 115 188
rect 181 157 211 188
rect 277 157 307 188
rect 373 131 403 188
rect 457 187 467 221
rect 501 187 511 221
rect 457 171 511 187
rect 553 221 607 237
rect 553 187 563 221
rect 597 187 607 221
rect 553 171 607 187
rect 649 221 703 237
rect 649 187 659 221
rect 693 187 703 221
rect 649 171 703 187
rect 745 221 799 237
rect 745 187 755 221
rect 789 187 799 221
rect 961 204 971 238
rect 1005 204 1015 238
rect 961 188 1015 204
rect 745 171 799 187
rect 469 131 499 171
rect 565 131 595 171
rect 661 131 691 171
rect 757 131 787 171
rect 973 131 1003 188
rect 85 21 115 47
rect 181 21 211 47
rect 277 21 307 47
rect 373 21 403 47
rect 469 21 499 47
rect 565 21 595 47
rect 661 21 691 47
rect 757 21 787 47
rect 973 21 1003 47
<< polycont >>
rect 467 323 501 357
rect 563 323 597 357
rect 83 204 117 238
rect 179 204 213 238
rect 275 204 309 238
rect 371 204 405 238
rect 755 323 789 357
rect 467 187 501 221
rect 563 187 597 221
rect 659 187 693 221
rect 755 187 789 221
rect 971 204 1005 238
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
rect 983 527 1041 561
rect 1075 527 1104 561
rect 35 468 69 484
rect 131 472 165 527
rect 323 472 357 527
rect 131 422 165 438
rect 227 444 261 460
rect 323 422 357 438
rect 515 468 549 484
rect 515 418 549 425
rect 707 472 741 527
rect 707 422 741 438
rect 803 468 837 484
rect 923 472 957 527
rect 837 434 861 442
rect 227 376 261 410
rect 803 408 861 434
rect 923 422 957 438
rect 1019 468 1053 484
rect 179 342 227 357
rect 179 340 261 342
rect 333 340 405 374
rect 141 323 261 340
rect 141 306 213 323
rect 83 238 203 255
rect 117 221 179 238
rect 275 238 309 254
rect 83 188 117 204
rect 179 188 213 204
rect 275 188 309 204
rect 371 238 405 340
rect 467 307 501 323
rect 563 357 597 373
rect 755 357 789 373
rect 597 323 621 357
rect 563 307 669 323
rect 755 307 789 323
rect 587 306 669 307
rect 587 289 693 306
rect 635 272 659 289
rect 827 289 861 408
rect 827 255 851 289
rect 371 188 405 204
rect 971 238 1005 254
rect 467 171 501 187
rect 563 221 597 237
rect 755 221 789 237
rect 643 187 659 221
rect 693 187 709 221
rect 971 188 1005 204
rect 563 171 597 187
rect 755 171 789 187
rect 227 136 261 139
rect 35 60 69 76
rect 131 106 165 122
rect 227 73 261 89
rect 323 106 357 122
rect 131 17 165 72
rect 323 17 357 72
rect 515 60 549 76
rect 707 106 741 122
rect 707 17 741 72
rect 803 60 837 76
rect 923 106 957 122
rect 923 17 957 72
rect 1019 60 1053 76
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
rect 983 -17 1041 17
rect 1075 -17 1104 17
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
rect 1041 527 1075 561
rect 35 434 69 442
rect 35 408 69 434
rect 515 434 549 459
rect 515 425 549 434
rect 1019 434 1053 442
rect 1019 408 1053 434
rect 299 340 333 374
rect 107 306 141 340
rect 203 238 237 255
rect 203 221 213 238
rect 213 221 237 238
rect 275 204 309 238
rect 467 357 501 374
rect 467 340 501 357
rect 755 323 789 357
rect 659 255 693 289
rect 851 255 885 289
rect 467 221 501 255
rect 563 187 597 221
rect 755 187 789 221
rect 35 110 69 136
rect 227 123 261 136
rect 35 102 69 110
rect 227 102 261 123
rect 515 110 549 136
rect 515 102 549 110
rect 803 110 837 136
rect 803 102 837 110
rect 1019 110 1053 136
rect 1019 102 1053 110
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
rect 1041 -17 1075 17
<< metal1 >>
rect 0 561 1104 592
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
rect 983 527 1041 561
rect 1075 527 1104 561
rect 0 496 1104 527
rect 503 459 561 465
rect 23 442 81 448
rect 23 408 35 442
rect 69 408 213 442
rect 371 425 515 459
rect 549 425 561 459
rect 1007 442 1065 448
rect 1007 425 1019 442
rect 23 402 81 408
rect 35 187 69 402
rect 179 391 237 408
rect 179 374 261 391
rect 293 374 339 386
rect 203 357 299 374
rect 101 340 147 352
rect 227 340 299 357
rect 333 340 339 374
rect 101 306 107 340
rect 141 306 147 340
rect 293 328 339 340
rect 101 294 147 306
rect 107 255 141 294
rect 371 289 405 425
rect 503 419 561 425
rect 995 408 1019 425
rect 1053 408 1065 442
rect 971 402 1065 408
rect 971 391 1053 402
rect 455 374 513 380
rect 971 374 1029 391
rect 455 340 467 374
rect 501 357 669 374
rect 743 357 801 363
rect 971 357 1005 374
rect 501 340 755 357
rect 455 334 513 340
rect 635 323 755 340
rect 789 323 1005 357
rect 743 317 801 323
rect 647 289 705 295
rect 839 289 897 295
rect 197 255 243 267
rect 299 255 405 289
rect 467 261 659 289
rect 455 255 659 261
rect 693 255 851 289
rect 885 255 897 289
rect 107 221 165 255
rect 35 142 93 187
rect 23 136 93 142
rect 131 170 165 221
rect 197 221 203 255
rect 237 238 333 255
rect 237 221 275 238
rect 197 209 275 221
rect 263 204 275 209
rect 309 221 333 238
rect 455 221 467 255
rect 501 221 513 255
rect 647 249 705 255
rect 839 249 897 255
rect 309 204 357 221
rect 455 215 513 221
rect 551 221 609 227
rect 743 221 801 227
rect 263 198 357 204
rect 299 187 357 198
rect 551 187 563 221
rect 597 187 755 221
rect 789 187 801 221
rect 323 170 429 187
rect 551 181 609 187
rect 743 181 801 187
rect 131 153 213 170
rect 323 153 453 170
rect 131 142 261 153
rect 395 142 549 153
rect 851 142 885 249
rect 131 136 273 142
rect 395 136 561 142
rect 23 102 35 136
rect 69 102 93 136
rect 179 119 227 136
rect 215 102 227 119
rect 261 102 273 136
rect 419 119 515 136
rect 23 96 81 102
rect 215 96 273 102
rect 503 102 515 119
rect 549 102 561 136
rect 503 96 561 102
rect 791 136 885 142
rect 971 170 1005 323
rect 971 142 1029 170
rect 971 136 1065 142
rect 791 102 803 136
rect 837 102 885 136
rect 995 102 1019 136
rect 1053 102 1065 136
rect 791 96 849 102
rect 1007 96 1065 102
rect 0 17 1104 48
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
rect 983 -17 1041 17
rect 1075 -17 1104 17
rect 0 -48 1104 -17
<< labels >>
flabel locali 659 187 693 221 0 FreeSans 800 0 0 0 D
port 1 nsew signal input
flabel locali 971 204 1005 238 0 FreeSans 800 0 0 0 GATE_N
port 2 nsew signal input
flabel metal1 29 -17 63 17 0 FreeSans 800 0 0 0 VGND
port 3 nsew ground bidirectional
flabel pwell 29 -17 63 17 0 FreeSans 800 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell 29 527 63 561 0 FreeSans 800 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 800 0 0 0 VPWR
port 6 nsew power bidirectional
flabel locali 227 376 261 410 0 FreeSans 800 0 0 0 Q
port 7 nsew signal output
<< properties >>
string MASKHINTS_NSDM 0 -38 1104 182
string MASKHINTS_PSDM 0 272 1104 582
string MASKHINTS_HVTP 0 250 1104 544
string FIXED_BBOX 0 0 1104 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
<< end >>
