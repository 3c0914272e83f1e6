magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 1326 582
<< pwell >>
rect 0 -17 1288 203
<< scnmos >>
rect 85 47 115 131
rect 181 47 211 131
rect 397 47 427 131
rect 493 47 523 131
rect 589 47 619 131
rect 685 47 715 131
rect 781 47 811 157
rect 997 47 1027 131
rect 1093 47 1123 157
<< scpmoshvt >>
rect 85 413 115 497
rect 181 413 211 497
rect 397 413 427 497
rect 493 413 523 497
rect 589 413 619 497
rect 685 413 715 497
rect 781 413 811 497
rect 997 413 1027 497
rect 1093 297 1123 497
<< ndiff >>
rect 731 131 781 157
rect 27 110 85 131
rect 27 76 35 110
rect 69 76 85 110
rect 27 47 85 76
rect 115 106 181 131
rect 115 72 131 106
rect 165 72 181 106
rect 115 47 181 72
rect 211 110 269 131
rect 211 76 227 110
rect 261 76 269 110
rect 211 47 269 76
rect 339 110 397 131
rect 339 76 347 110
rect 381 76 397 110
rect 339 47 397 76
rect 427 47 493 131
rect 523 110 589 131
rect 523 76 539 110
rect 573 76 589 110
rect 523 47 589 76
rect 619 47 685 131
rect 715 110 781 131
rect 715 76 731 110
rect 765 76 781 110
rect 715 47 781 76
rect 811 119 869 157
rect 1043 131 1093 157
rect 811 85 827 119
rect 861 85 869 119
rect 811 47 869 85
rect 939 110 997 131
rect 939 76 947 110
rect 981 76 997 110
rect 939 47 997 76
rect 1027 106 1093 131
rect 1027 72 1043 106
rect 1077 72 1093 106
rect 1027 47 1093 72
rect 1123 123 1181 157
rect 1123 89 1139 123
rect 1173 89 1181 123
rect 1123 47 1181 89
<< pdiff >>
rect 27 468 85 497
rect 27 434 35 468
rect 69 434 85 468
rect 27 413 85 434
rect 115 472 181 497
rect 115 438 131 472
rect 165 438 181 472
rect 115 413 181 438
rect 211 468 269 497
rect 211 434 227 468
rect 261 434 269 468
rect 211 413 269 434
rect 339 472 397 497
rect 339 438 347 472
rect 381 438 397 472
rect 339 413 397 438
rect 427 413 493 497
rect 523 468 589 497
rect 523 434 539 468
rect 573 434 589 468
rect 523 413 589 434
rect 619 413 685 497
rect 715 472 781 497
rect 715 438 731 472
rect 765 438 781 472
rect 715 413 781 438
rect 811 468 869 497
rect 811 434 827 468
rect 861 434 869 468
rect 811 413 869 434
rect 939 468 997 497
rect 939 434 947 468
rect 981 434 997 468
rect 939 413 997 434
rect 1027 472 1093 497
rect 1027 438 1043 472
rect 1077 438 1093 472
rect 1027 413 1093 438
rect 1043 297 1093 413
rect 1123 444 1181 497
rect 1123 410 1139 444
rect 1173 410 1181 444
rect 1123 376 1181 410
rect 1123 342 1139 376
rect 1173 342 1181 376
rect 1123 297 1181 342
<< ndiffc >>
rect 35 76 69 110
rect 131 72 165 106
rect 227 76 261 110
rect 347 76 381 110
rect 539 76 573 110
rect 731 76 765 110
rect 827 85 861 119
rect 947 76 981 110
rect 1043 72 1077 106
rect 1139 89 1173 123
<< pdiffc >>
rect 35 434 69 468
rect 131 438 165 472
rect 227 434 261 468
rect 347 438 381 472
rect 539 434 573 468
rect 731 438 765 472
rect 827 434 861 468
rect 947 434 981 468
rect 1043 438 1077 472
rect 1139 410 1173 444
rect 1139 342 1173 376
<< poly >>
rect 85 497 115 523
rect 181 497 211 523
rect 397 497 427 523
rect 493 497 523 523
rect 589 497 619 523
rect 685 497 715 523
rect 781 497 811 523
rect 997 497 1027 523
rect 1093 497 1123 523
rect 85 356 115 413
rect 181 373 211 413
rect 169 357 223 373
rect 73 340 127 356
rect 73 306 83 340
rect 117 306 127 340
rect 169 323 179 357
rect 213 323 223 357
rect 397 356 427 413
rect 493 373 523 413
rect 481 357 535 373
rect 169 307 223 323
rect 385 340 439 356
rect 73 290 127 306
rect 85 131 115 290
rect 181 131 211 307
rect 385 306 395 340
rect 429 306 439 340
rect 481 323 491 357
rect 525 323 535 357
rect 589 356 619 413
rect 481 307 535 323
rect 577 340 631 356
rect 385 290 439 306
rect 577 306 587 340
rect 621 306 631 340
rect 577 290 631 306
rect 397 131 427 290
rect 685 254 715 413
rect 781 356 811 413
rect 769 340 823 356
rect 769 306 779 340
rect 813 306 823 340
rect 769 290 823 306
rect 673 238 727 254
rect 481 221 535 237
rect 481 187 491 221
rect 525 187 535 221
rect 481 171 535 187
rect 577 221 631 237
rect 577 187 587 221
rect 621 187 631 221
rect 673 204 683 238
rect 717 204 727 238
rect 673 188 727 204
rect 577 171 631 187
rect 493 131 523 171
rect 589 131 619 171
rect 685 131 715 188
rect 781 157 811 290
rect 997 254 1027 413
rect 1093 254 1123 297
rect 985 238 1135 254
rect 985 204 995 238
rect 1029 204 1091 238
rect 1125 204 1135 238
rect 985 188 1135 204
rect 997 131 1027 188
rect 1093 157 1123 188
rect 85 21 115 47
rect 181 21 211 47
rect 397 21 427 47
rect 493 21 523 47
rect 589 21 619 47
rect 685 21 715 47
rect 781 21 811 47
rect 997 21 1027 47
rect 1093 21 1123 47
<< polycont >>
rect 83 306 117 340
rect 179 323 213 357
rect 395 306 429 340
rect 491 323 525 357
rect 587 306 621 340
rect 779 306 813 340
rect 491 187 525 221
rect 587 187 621 221
rect 683 204 717 238
rect 995 204 1029 238
rect 1091 204 1125 238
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
rect 1167 527 1225 561
rect 1259 527 1288 561
rect 35 468 69 484
rect 131 472 165 527
rect 131 422 165 438
rect 227 468 261 484
rect 347 472 381 527
rect 261 434 285 442
rect 227 408 285 434
rect 347 422 381 438
rect 539 468 573 484
rect 731 472 765 527
rect 731 422 765 438
rect 827 468 861 484
rect 947 468 981 484
rect 899 434 947 442
rect 899 408 981 434
rect 1043 472 1077 527
rect 1043 422 1077 438
rect 1139 444 1173 460
rect 179 357 213 373
rect 83 340 117 356
rect 179 307 213 323
rect 83 290 117 306
rect 251 238 285 408
rect 323 255 357 340
rect 395 340 429 356
rect 475 323 491 357
rect 525 323 541 357
rect 587 340 621 356
rect 779 340 813 356
rect 395 290 429 306
rect 621 306 645 340
rect 587 289 645 306
rect 779 290 813 306
rect 491 255 645 289
rect 323 221 429 255
rect 395 204 429 221
rect 491 221 525 255
rect 683 238 717 254
rect 395 170 453 204
rect 571 187 587 221
rect 621 187 637 221
rect 683 188 717 204
rect 899 221 933 408
rect 1139 376 1173 410
rect 995 238 1029 254
rect 995 188 1029 204
rect 1091 238 1125 254
rect 1091 188 1125 204
rect 491 171 525 187
rect 35 60 69 76
rect 131 106 165 122
rect 131 17 165 72
rect 227 60 261 76
rect 347 60 381 76
rect 419 102 453 170
rect 539 110 573 126
rect 419 76 539 102
rect 419 68 573 76
rect 731 110 765 126
rect 611 76 731 102
rect 611 68 765 76
rect 539 60 573 68
rect 731 60 765 68
rect 827 119 861 135
rect 827 17 861 85
rect 947 60 981 76
rect 1043 106 1077 122
rect 1139 73 1173 89
rect 1043 17 1077 72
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
rect 1167 -17 1225 17
rect 1259 -17 1288 17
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
rect 1225 527 1259 561
rect 35 434 69 442
rect 35 408 69 434
rect 539 434 573 442
rect 539 408 573 434
rect 827 434 861 442
rect 827 408 861 434
rect 179 323 213 357
rect 251 204 285 238
rect 323 340 357 374
rect 491 323 525 357
rect 491 187 525 221
rect 587 187 621 221
rect 683 204 717 238
rect 1139 342 1173 357
rect 1139 323 1173 342
rect 899 187 933 221
rect 995 204 1029 238
rect 1091 204 1125 238
rect 35 110 69 136
rect 35 102 69 110
rect 227 110 261 136
rect 227 102 261 110
rect 347 110 381 136
rect 347 102 381 110
rect 611 102 645 136
rect 947 110 981 136
rect 1139 123 1173 153
rect 947 102 981 110
rect 1139 119 1173 123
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
rect 1225 -17 1259 17
<< metal1 >>
rect 0 561 1288 592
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
rect 1167 527 1225 561
rect 1259 527 1288 561
rect 0 496 1288 527
rect 23 442 81 448
rect 23 408 35 442
rect 69 408 81 442
rect 527 442 585 448
rect 815 442 873 448
rect 527 425 539 442
rect 23 402 81 408
rect 35 374 81 402
rect 299 408 539 425
rect 573 408 827 442
rect 861 408 873 442
rect 299 402 585 408
rect 815 402 873 408
rect 299 391 573 402
rect 299 374 369 391
rect 35 363 189 374
rect 35 357 225 363
rect 35 340 179 357
rect 59 142 93 340
rect 155 323 179 340
rect 213 323 261 357
rect 299 340 323 374
rect 357 340 369 374
rect 479 357 537 363
rect 311 334 369 340
rect 167 317 261 323
rect 227 306 261 317
rect 443 323 491 357
rect 525 323 621 357
rect 443 317 537 323
rect 443 306 477 317
rect 227 272 477 306
rect 395 255 477 272
rect 239 238 297 244
rect 239 221 251 238
rect 227 204 251 221
rect 285 221 297 238
rect 587 227 621 323
rect 827 306 861 402
rect 1127 357 1185 363
rect 1127 323 1139 357
rect 1173 323 1221 357
rect 1127 317 1221 323
rect 827 272 1005 306
rect 971 244 1005 272
rect 1187 272 1221 317
rect 671 238 729 244
rect 971 238 1041 244
rect 1079 238 1137 244
rect 1187 238 1245 272
rect 479 221 537 227
rect 285 204 491 221
rect 227 187 491 204
rect 525 187 537 221
rect 227 142 261 187
rect 479 181 537 187
rect 575 221 633 227
rect 575 187 587 221
rect 621 187 633 221
rect 671 204 683 238
rect 717 204 741 238
rect 671 198 741 204
rect 575 181 633 187
rect 707 170 741 198
rect 893 221 939 233
rect 893 187 899 221
rect 933 187 939 221
rect 971 204 995 238
rect 1029 204 1091 238
rect 1125 204 1137 238
rect 983 198 1041 204
rect 1079 198 1137 204
rect 893 175 939 187
rect 443 142 645 153
rect 23 136 93 142
rect 23 102 35 136
rect 69 102 93 136
rect 215 136 273 142
rect 215 102 227 136
rect 261 102 273 136
rect 23 96 81 102
rect 215 96 273 102
rect 335 136 393 142
rect 443 136 657 142
rect 707 136 789 170
rect 899 142 933 175
rect 1211 170 1245 238
rect 1187 159 1245 170
rect 1127 153 1245 159
rect 899 136 993 142
rect 335 102 347 136
rect 381 119 611 136
rect 381 102 477 119
rect 599 102 611 119
rect 645 102 657 136
rect 755 102 947 136
rect 981 102 993 136
rect 1127 119 1139 153
rect 1173 136 1245 153
rect 1173 119 1221 136
rect 1127 113 1185 119
rect 335 96 393 102
rect 599 96 657 102
rect 935 96 993 102
rect 0 17 1288 48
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
rect 1167 -17 1225 17
rect 1259 -17 1288 17
rect 0 -48 1288 -17
<< labels >>
flabel locali 395 306 429 340 0 FreeSans 800 0 0 0 D
port 1 nsew signal input
flabel locali 83 306 117 340 0 FreeSans 800 0 0 0 GATE
port 2 nsew signal input
flabel locali 779 306 813 340 0 FreeSans 800 0 0 0 RESET_B
port 3 nsew signal input
flabel metal1 29 -17 63 17 0 FreeSans 800 0 0 0 VGND
port 4 nsew ground bidirectional
flabel pwell 29 -17 63 17 0 FreeSans 800 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell 29 527 63 561 0 FreeSans 800 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 800 0 0 0 VPWR
port 7 nsew power bidirectional
flabel locali 1139 376 1173 410 0 FreeSans 800 0 0 0 Q
port 8 nsew signal output
<< properties >>
string MASKHINTS_NSDM 0 -38 1288 182
string MASKHINTS_PSDM 0 272 1288 582
string MASKHINTS_HVTP 0 250 1288 544
string FIXED_BBOX 0 0 1288 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
<< end >>
