magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 1234 582
<< pwell >>
rect 0 -17 1196 203
<< scnmos >>
rect 85 47 115 131
rect 181 47 211 131
rect 277 47 307 131
rect 373 47 403 131
rect 469 47 499 131
rect 565 47 595 131
rect 781 47 811 131
rect 877 47 907 131
rect 973 47 1003 157
rect 1069 47 1099 157
<< scpmoshvt >>
rect 85 369 115 497
rect 181 413 211 497
rect 277 413 307 497
rect 373 413 403 497
rect 469 413 499 497
rect 565 413 595 497
rect 781 413 811 497
rect 877 413 907 497
rect 973 297 1003 497
rect 1069 297 1099 497
<< ndiff >>
rect 923 131 973 157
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
rect 811 47 877 131
rect 907 106 973 131
rect 907 72 923 106
rect 957 72 973 106
rect 907 47 973 72
rect 1003 123 1069 157
rect 1003 89 1019 123
rect 1053 89 1069 123
rect 1003 47 1069 89
rect 1099 119 1157 157
rect 1099 85 1115 119
rect 1149 85 1157 119
rect 1099 47 1157 85
<< pdiff >>
rect 27 446 85 497
rect 27 412 35 446
rect 69 412 85 446
rect 27 369 85 412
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
rect 723 472 781 497
rect 723 438 731 472
rect 765 438 781 472
rect 723 413 781 438
rect 811 468 877 497
rect 811 434 827 468
rect 861 434 877 468
rect 811 413 877 434
rect 907 472 973 497
rect 907 438 923 472
rect 957 438 973 472
rect 907 413 973 438
rect 115 369 165 413
rect 923 297 973 413
rect 1003 444 1069 497
rect 1003 410 1019 444
rect 1053 410 1069 444
rect 1003 376 1069 410
rect 1003 342 1019 376
rect 1053 342 1069 376
rect 1003 297 1069 342
rect 1099 482 1157 497
rect 1099 448 1115 482
rect 1149 448 1157 482
rect 1099 414 1157 448
rect 1099 380 1115 414
rect 1149 380 1157 414
rect 1099 346 1157 380
rect 1099 312 1115 346
rect 1149 312 1157 346
rect 1099 297 1157 312
<< ndiffc >>
rect 35 76 69 110
rect 131 72 165 106
rect 323 76 357 110
rect 515 72 549 106
rect 611 76 645 110
rect 731 76 765 110
rect 923 72 957 106
rect 1019 89 1053 123
rect 1115 85 1149 119
<< pdiffc >>
rect 35 412 69 446
rect 131 438 165 472
rect 323 434 357 468
rect 515 438 549 472
rect 611 434 645 468
rect 731 438 765 472
rect 827 434 861 468
rect 923 438 957 472
rect 1019 410 1053 444
rect 1019 342 1053 376
rect 1115 448 1149 482
rect 1115 380 1149 414
rect 1115 312 1149 346
<< poly >>
rect 85 497 115 523
rect 181 497 211 523
rect 277 497 307 523
rect 373 497 403 523
rect 469 497 499 523
rect 565 497 595 523
rect 781 497 811 523
rect 877 497 907 523
rect 973 497 1003 523
rect 1069 497 1099 523
rect 85 322 115 369
rect 73 306 127 322
rect 73 272 83 306
rect 117 272 127 306
rect 181 305 211 413
rect 277 373 307 413
rect 373 373 403 413
rect 265 357 319 373
rect 265 323 275 357
rect 309 323 319 357
rect 265 307 319 323
rect 361 357 415 373
rect 361 323 371 357
rect 405 323 415 357
rect 361 307 415 323
rect 469 322 499 413
rect 565 339 595 413
rect 781 356 811 413
rect 769 340 823 356
rect 553 323 607 339
rect 457 306 511 322
rect 73 256 127 272
rect 169 289 223 305
rect 85 131 115 256
rect 169 255 179 289
rect 213 255 223 289
rect 457 272 467 306
rect 501 272 511 306
rect 457 256 511 272
rect 553 289 563 323
rect 597 289 607 323
rect 769 306 779 340
rect 813 306 823 340
rect 769 290 823 306
rect 169 239 223 255
rect 181 131 211 239
rect 265 238 319 254
rect 265 204 275 238
rect 309 204 319 238
rect 265 188 319 204
rect 361 238 415 254
rect 361 204 371 238
rect 405 204 415 238
rect 361 188 415 204
rect 277 131 307 188
rect 373 131 403 188
rect 469 131 499 256
rect 553 221 607 289
rect 553 187 563 221
rect 597 187 607 221
rect 553 171 607 187
rect 565 131 595 171
rect 781 131 811 290
rect 877 254 907 413
rect 973 254 1003 297
rect 1069 254 1099 297
rect 865 238 919 254
rect 865 204 875 238
rect 909 204 919 238
rect 865 188 919 204
rect 961 238 1111 254
rect 961 204 971 238
rect 1005 204 1067 238
rect 1101 204 1111 238
rect 961 188 1111 204
rect 877 131 907 188
rect 973 157 1003 188
rect 1069 157 1099 188
rect 85 21 115 47
rect 181 21 211 47
rect 277 21 307 47
rect 373 21 403 47
rect 469 21 499 47
rect 565 21 595 47
rect 781 21 811 47
rect 877 21 907 47
rect 973 21 1003 47
rect 1069 21 1099 47
<< polycont >>
rect 83 272 117 306
rect 275 323 309 357
rect 371 323 405 357
rect 179 255 213 289
rect 467 272 501 306
rect 563 289 597 323
rect 779 306 813 340
rect 275 204 309 238
rect 371 204 405 238
rect 563 187 597 221
rect 875 204 909 238
rect 971 204 1005 238
rect 1067 204 1101 238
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
rect 1075 527 1133 561
rect 1167 527 1196 561
rect 131 472 165 527
rect 35 446 69 462
rect 323 468 357 484
rect 131 422 165 438
rect 251 374 285 425
rect 515 472 549 527
rect 357 434 477 442
rect 323 408 477 434
rect 515 422 549 438
rect 611 468 645 484
rect 731 472 765 527
rect 645 442 669 459
rect 645 434 693 442
rect 611 418 693 434
rect 731 422 765 438
rect 827 468 861 484
rect 635 408 693 418
rect 923 472 957 527
rect 1115 482 1149 527
rect 923 422 957 438
rect 1019 444 1053 460
rect 443 374 477 408
rect 107 357 309 374
rect 83 340 275 357
rect 83 323 141 340
rect 251 323 275 340
rect 83 306 117 323
rect 83 256 117 272
rect 179 289 213 305
rect 285 306 309 323
rect 371 357 405 373
rect 443 340 621 374
rect 371 307 405 323
rect 563 323 621 340
rect 451 272 467 306
rect 501 272 517 306
rect 597 289 621 323
rect 563 273 597 289
rect 179 239 213 255
rect 275 238 309 254
rect 251 221 275 238
rect 285 188 309 204
rect 371 238 405 254
rect 371 188 405 204
rect 563 221 597 237
rect 659 221 693 408
rect 1019 376 1053 410
rect 779 340 813 356
rect 1115 414 1149 448
rect 1115 346 1149 380
rect 779 290 813 306
rect 1115 296 1149 312
rect 789 238 909 255
rect 789 221 875 238
rect 981 238 1005 255
rect 1067 238 1101 254
rect 875 188 909 204
rect 1005 204 1067 238
rect 971 188 1005 204
rect 1067 188 1101 204
rect 659 136 693 187
rect 35 60 69 76
rect 131 106 165 122
rect 131 17 165 72
rect 323 60 357 76
rect 515 106 549 122
rect 515 17 549 72
rect 611 110 693 136
rect 645 102 693 110
rect 611 60 645 76
rect 731 60 765 76
rect 923 106 957 122
rect 1019 73 1053 89
rect 1115 119 1149 135
rect 923 17 957 72
rect 1115 17 1149 85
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
rect 1075 -17 1133 17
rect 1167 -17 1196 17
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
rect 1133 527 1167 561
rect 35 412 69 425
rect 251 425 285 459
rect 35 391 69 412
rect 827 434 861 442
rect 827 408 861 434
rect 251 289 285 323
rect 371 323 405 357
rect 467 272 501 306
rect 251 204 275 221
rect 275 204 285 221
rect 251 187 285 204
rect 371 204 405 238
rect 563 187 597 204
rect 563 170 597 187
rect 779 306 813 340
rect 1019 342 1053 357
rect 1019 323 1053 342
rect 755 221 789 255
rect 659 187 693 221
rect 947 238 981 255
rect 947 221 971 238
rect 971 221 981 238
rect 35 110 69 136
rect 35 102 69 110
rect 323 110 357 136
rect 323 102 357 110
rect 731 110 765 136
rect 1019 123 1053 153
rect 731 102 765 110
rect 1019 119 1053 123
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
rect 1133 -17 1167 17
<< metal1 >>
rect 0 561 1196 592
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
rect 1075 527 1133 561
rect 1167 527 1196 561
rect 0 496 1196 527
rect 239 459 297 465
rect 23 425 81 431
rect 23 391 35 425
rect 69 408 81 425
rect 239 425 251 459
rect 285 442 453 459
rect 815 442 873 448
rect 285 425 741 442
rect 239 419 297 425
rect 419 408 741 425
rect 69 391 93 408
rect 23 385 381 391
rect 35 374 381 385
rect 59 363 381 374
rect 707 374 741 408
rect 815 408 827 442
rect 861 408 873 442
rect 815 402 909 408
rect 827 374 909 402
rect 59 357 417 363
rect 59 204 93 357
rect 239 323 297 329
rect 347 323 371 357
rect 405 323 417 357
rect 707 357 765 374
rect 707 346 789 357
rect 707 340 825 346
rect 731 323 779 340
rect 239 289 251 323
rect 285 306 297 323
rect 359 317 417 323
rect 455 306 513 312
rect 755 306 779 323
rect 813 306 825 340
rect 285 289 309 306
rect 239 283 405 289
rect 251 272 405 283
rect 275 255 405 272
rect 455 272 467 306
rect 501 272 621 306
rect 767 300 825 306
rect 455 266 513 272
rect 359 244 405 255
rect 587 255 693 272
rect 743 255 801 261
rect 359 238 417 244
rect 587 238 755 255
rect 239 221 297 227
rect 239 204 251 221
rect 59 170 117 204
rect 155 187 251 204
rect 285 187 297 221
rect 359 204 371 238
rect 405 204 417 238
rect 653 221 755 238
rect 789 221 801 255
rect 875 255 909 374
rect 1007 357 1065 363
rect 1007 323 1019 357
rect 1053 323 1065 357
rect 1007 317 1065 323
rect 1019 306 1065 317
rect 1019 272 1101 306
rect 941 255 987 267
rect 875 221 947 255
rect 981 221 987 255
rect 1067 238 1125 272
rect 359 198 417 204
rect 551 204 609 210
rect 155 181 297 187
rect 155 170 285 181
rect 551 170 563 204
rect 597 170 609 204
rect 653 187 659 221
rect 693 187 699 221
rect 743 215 801 221
rect 851 187 909 221
rect 941 209 987 221
rect 653 175 699 187
rect 59 153 189 170
rect 551 164 609 170
rect 551 153 597 164
rect 35 142 189 153
rect 23 136 189 142
rect 311 136 369 142
rect 467 136 597 153
rect 731 153 885 187
rect 1091 159 1125 238
rect 1007 153 1125 159
rect 731 142 777 153
rect 23 102 35 136
rect 69 119 117 136
rect 69 102 81 119
rect 23 96 81 102
rect 311 102 323 136
rect 357 119 597 136
rect 719 136 777 142
rect 357 102 501 119
rect 719 102 731 136
rect 765 102 777 136
rect 1007 119 1019 153
rect 1053 119 1125 153
rect 1007 113 1065 119
rect 311 96 369 102
rect 719 96 777 102
rect 0 17 1196 48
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
rect 1075 -17 1133 17
rect 1167 -17 1196 17
rect 0 -48 1196 -17
<< labels >>
flabel locali 83 272 117 306 0 FreeSans 800 0 0 0 CLK
port 1 nsew signal input
flabel locali 179 255 213 289 0 FreeSans 800 0 0 0 GATE
port 2 nsew signal input
flabel metal1 29 -17 63 17 0 FreeSans 800 0 0 0 VGND
port 3 nsew ground bidirectional
flabel pwell 29 -17 63 17 0 FreeSans 800 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell 29 527 63 561 0 FreeSans 800 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 800 0 0 0 VPWR
port 6 nsew power bidirectional
flabel locali 1019 376 1053 410 0 FreeSans 800 0 0 0 GCLK
port 7 nsew signal output
<< properties >>
string MASKHINTS_NSDM 0 -38 1196 182
string MASKHINTS_PSDM 0 272 1196 582
string MASKHINTS_HVTP 0 250 1196 544
string FIXED_BBOX 0 0 1196 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
<< end >>
