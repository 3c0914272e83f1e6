magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 1142 582
<< pwell >>
rect 0 -17 1104 203
<< scnmos >>
rect 85 47 115 157
rect 181 47 211 131
rect 277 47 307 131
rect 493 47 523 131
rect 589 47 619 131
rect 685 47 715 131
rect 781 47 811 131
rect 877 47 907 131
rect 973 47 1003 131
<< scpmoshvt >>
rect 85 297 115 497
rect 181 369 211 497
rect 277 369 307 497
rect 493 413 523 497
rect 589 413 619 497
rect 685 413 715 497
rect 781 413 811 497
rect 877 413 907 497
rect 973 369 1003 497
<< ndiff >>
rect 27 123 85 157
rect 27 89 35 123
rect 69 89 85 123
rect 27 47 85 89
rect 115 131 165 157
rect 115 106 181 131
rect 115 72 131 106
rect 165 72 181 106
rect 115 47 181 72
rect 211 110 277 131
rect 211 76 227 110
rect 261 76 277 110
rect 211 47 277 76
rect 307 106 365 131
rect 307 72 323 106
rect 357 72 365 106
rect 307 47 365 72
rect 435 110 493 131
rect 435 76 443 110
rect 477 76 493 110
rect 435 47 493 76
rect 523 106 589 131
rect 523 72 539 106
rect 573 72 589 106
rect 523 47 589 72
rect 619 47 685 131
rect 715 110 781 131
rect 715 76 731 110
rect 765 76 781 110
rect 715 47 781 76
rect 811 47 877 131
rect 907 106 973 131
rect 907 72 923 106
rect 957 72 973 106
rect 907 47 973 72
rect 1003 110 1061 131
rect 1003 76 1019 110
rect 1053 76 1061 110
rect 1003 47 1061 76
<< pdiff >>
rect 27 444 85 497
rect 27 410 35 444
rect 69 410 85 444
rect 27 376 85 410
rect 27 342 35 376
rect 69 342 85 376
rect 27 297 85 342
rect 115 484 181 497
rect 115 450 131 484
rect 165 450 181 484
rect 115 416 181 450
rect 115 382 131 416
rect 165 382 181 416
rect 115 369 181 382
rect 211 369 277 497
rect 307 446 365 497
rect 307 412 323 446
rect 357 412 365 446
rect 435 468 493 497
rect 435 434 443 468
rect 477 434 493 468
rect 435 413 493 434
rect 523 472 589 497
rect 523 438 539 472
rect 573 438 589 472
rect 523 413 589 438
rect 619 413 685 497
rect 715 468 781 497
rect 715 434 731 468
rect 765 434 781 468
rect 715 413 781 434
rect 811 413 877 497
rect 907 472 973 497
rect 907 438 923 472
rect 957 438 973 472
rect 907 413 973 438
rect 307 369 365 412
rect 115 297 165 369
rect 923 369 973 413
rect 1003 446 1061 497
rect 1003 412 1019 446
rect 1053 412 1061 446
rect 1003 369 1061 412
<< ndiffc >>
rect 35 89 69 123
rect 131 72 165 106
rect 227 76 261 110
rect 323 72 357 106
rect 443 76 477 110
rect 539 72 573 106
rect 731 76 765 110
rect 923 72 957 106
rect 1019 76 1053 110
<< pdiffc >>
rect 35 410 69 444
rect 35 342 69 376
rect 131 450 165 484
rect 131 382 165 416
rect 323 412 357 446
rect 443 434 477 468
rect 539 438 573 472
rect 731 434 765 468
rect 923 438 957 472
rect 1019 412 1053 446
<< poly >>
rect 85 497 115 523
rect 181 497 211 523
rect 277 497 307 523
rect 493 497 523 523
rect 589 497 619 523
rect 685 497 715 523
rect 781 497 811 523
rect 877 497 907 523
rect 973 497 1003 523
rect 85 254 115 297
rect 181 254 211 369
rect 277 322 307 369
rect 493 322 523 413
rect 265 306 319 322
rect 265 272 275 306
rect 309 272 319 306
rect 265 256 319 272
rect 481 306 535 322
rect 481 272 491 306
rect 525 272 535 306
rect 481 256 535 272
rect 73 238 127 254
rect 73 204 83 238
rect 117 204 127 238
rect 73 188 127 204
rect 169 238 223 254
rect 169 204 179 238
rect 213 204 223 238
rect 169 188 223 204
rect 85 157 115 188
rect 181 131 211 188
rect 277 131 307 256
rect 493 131 523 256
rect 589 237 619 413
rect 685 356 715 413
rect 781 373 811 413
rect 769 357 823 373
rect 673 340 727 356
rect 673 306 683 340
rect 717 306 727 340
rect 769 323 779 357
rect 813 323 823 357
rect 769 307 823 323
rect 673 290 727 306
rect 877 288 907 413
rect 865 272 919 288
rect 769 238 823 254
rect 577 221 631 237
rect 577 187 587 221
rect 621 187 631 221
rect 577 171 631 187
rect 673 221 727 237
rect 673 187 683 221
rect 717 187 727 221
rect 769 204 779 238
rect 813 204 823 238
rect 865 238 875 272
rect 909 238 919 272
rect 973 254 1003 369
rect 865 222 919 238
rect 961 238 1015 254
rect 769 188 823 204
rect 673 171 727 187
rect 589 131 619 171
rect 685 131 715 171
rect 781 131 811 188
rect 877 131 907 222
rect 961 204 971 238
rect 1005 204 1015 238
rect 961 188 1015 204
rect 973 131 1003 188
rect 85 21 115 47
rect 181 21 211 47
rect 277 21 307 47
rect 493 21 523 47
rect 589 21 619 47
rect 685 21 715 47
rect 781 21 811 47
rect 877 21 907 47
rect 973 21 1003 47
<< polycont >>
rect 275 272 309 306
rect 491 272 525 306
rect 83 204 117 238
rect 179 204 213 238
rect 683 306 717 340
rect 779 323 813 357
rect 587 187 621 221
rect 683 187 717 221
rect 779 204 813 238
rect 875 238 909 272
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
rect 131 484 165 527
rect 35 444 69 460
rect 35 376 69 410
rect 443 468 477 484
rect 131 416 165 450
rect 131 366 165 382
rect 203 306 237 425
rect 323 446 357 462
rect 323 391 357 412
rect 419 434 443 442
rect 419 408 477 434
rect 539 472 573 527
rect 731 468 765 484
rect 539 422 573 438
rect 645 408 669 442
rect 923 472 957 527
rect 923 422 957 438
rect 1019 446 1053 462
rect 179 272 237 306
rect 275 306 309 322
rect 83 238 117 254
rect 179 238 213 272
rect 117 221 141 238
rect 83 188 107 204
rect 179 188 213 204
rect 275 221 309 272
rect 419 221 453 408
rect 635 356 669 408
rect 1019 374 1053 412
rect 779 357 813 373
rect 635 340 717 356
rect 491 306 525 322
rect 635 306 683 340
rect 1019 323 1053 340
rect 779 307 813 323
rect 669 290 717 306
rect 1019 289 1077 323
rect 875 272 909 288
rect 491 256 525 272
rect 587 221 621 237
rect 419 204 477 221
rect 419 187 443 204
rect 683 221 717 237
rect 755 204 779 272
rect 875 222 909 238
rect 971 238 1005 254
rect 779 188 813 204
rect 971 188 1005 204
rect 683 171 717 187
rect 35 136 69 139
rect 35 73 69 89
rect 131 106 165 122
rect 131 17 165 72
rect 227 60 261 76
rect 323 106 357 122
rect 323 17 357 72
rect 443 110 477 170
rect 1043 153 1077 289
rect 1019 136 1077 153
rect 443 60 477 76
rect 539 106 573 122
rect 539 17 573 72
rect 731 60 765 76
rect 923 106 957 122
rect 923 17 957 72
rect 1053 119 1077 136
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
rect 203 425 237 459
rect 35 342 69 357
rect 35 323 69 342
rect 323 357 357 391
rect 611 408 645 442
rect 731 434 765 442
rect 731 408 765 434
rect 275 272 309 306
rect 107 204 117 221
rect 117 204 141 221
rect 107 187 141 204
rect 275 187 309 221
rect 491 272 525 306
rect 803 323 813 357
rect 813 323 837 357
rect 1019 340 1053 374
rect 635 272 669 306
rect 443 170 477 204
rect 587 187 621 204
rect 587 170 621 187
rect 683 187 717 221
rect 779 238 813 272
rect 971 204 1005 238
rect 35 123 69 136
rect 35 102 69 123
rect 227 110 261 136
rect 227 102 261 110
rect 731 110 765 136
rect 731 102 765 110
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
rect 191 459 249 465
rect 191 425 203 459
rect 237 442 477 459
rect 599 442 657 448
rect 237 425 611 442
rect 191 419 249 425
rect 443 408 611 425
rect 645 408 657 442
rect 719 442 777 448
rect 719 425 731 442
rect 599 402 657 408
rect 707 408 731 425
rect 765 408 777 442
rect 707 402 777 408
rect 311 391 369 397
rect 203 374 323 391
rect 23 357 81 363
rect 23 323 35 357
rect 69 323 81 357
rect 23 317 81 323
rect 155 357 323 374
rect 357 357 369 391
rect 707 391 765 402
rect 707 374 741 391
rect 1007 374 1065 380
rect 155 340 237 357
rect 311 351 369 357
rect 515 340 741 374
rect 791 357 849 363
rect 923 357 1019 374
rect 35 142 69 317
rect 155 233 189 340
rect 491 312 549 340
rect 791 323 803 357
rect 837 340 1019 357
rect 1053 340 1065 374
rect 837 323 957 340
rect 1007 334 1065 340
rect 791 317 849 323
rect 263 306 321 312
rect 479 306 549 312
rect 623 306 681 312
rect 263 272 275 306
rect 309 272 491 306
rect 525 272 537 306
rect 263 266 321 272
rect 479 266 537 272
rect 623 272 635 306
rect 669 289 741 306
rect 669 272 957 289
rect 623 266 779 272
rect 707 255 779 266
rect 767 238 779 255
rect 813 255 981 272
rect 813 238 825 255
rect 923 244 1005 255
rect 923 238 1017 244
rect 101 221 189 233
rect 101 187 107 221
rect 141 204 189 221
rect 269 221 315 233
rect 767 232 825 238
rect 141 187 237 204
rect 101 175 237 187
rect 269 187 275 221
rect 309 204 315 221
rect 671 221 729 227
rect 947 221 971 238
rect 431 204 489 210
rect 575 204 633 210
rect 309 187 357 204
rect 269 175 357 187
rect 107 170 237 175
rect 275 170 357 175
rect 203 142 237 170
rect 23 136 81 142
rect 23 102 35 136
rect 69 102 81 136
rect 203 136 273 142
rect 203 102 227 136
rect 261 102 273 136
rect 323 136 357 170
rect 431 170 443 204
rect 477 170 587 204
rect 621 170 633 204
rect 671 187 683 221
rect 717 204 729 221
rect 959 204 971 221
rect 1005 204 1017 238
rect 717 187 909 204
rect 959 198 1017 204
rect 671 181 909 187
rect 683 170 909 181
rect 431 164 489 170
rect 575 164 633 170
rect 719 136 777 142
rect 875 136 933 170
rect 1007 136 1065 142
rect 323 102 731 136
rect 765 102 777 136
rect 899 102 1019 136
rect 1053 102 1065 136
rect 23 96 81 102
rect 215 96 273 102
rect 719 96 777 102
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
flabel locali 179 204 213 238 0 FreeSans 800 0 0 0 CLK
port 1 nsew signal input
flabel locali 875 238 909 272 0 FreeSans 800 0 0 0 GATE
port 2 nsew signal input
flabel metal1 29 -17 63 17 0 FreeSans 800 0 0 0 VGND
port 3 nsew ground bidirectional
flabel pwell 29 -17 63 17 0 FreeSans 800 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell 29 527 63 561 0 FreeSans 800 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 800 0 0 0 VPWR
port 6 nsew power bidirectional
flabel locali 35 376 69 410 0 FreeSans 800 0 0 0 GCLK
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
