magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 1418 582
<< pwell >>
rect 0 -17 1380 203
<< scnmos >>
rect 85 47 115 157
rect 181 47 211 131
rect 277 47 307 131
rect 493 47 523 131
rect 589 47 619 131
rect 685 47 715 131
rect 781 47 811 131
rect 997 47 1027 131
rect 1093 47 1123 131
rect 1189 47 1219 131
<< scpmoshvt >>
rect 85 297 115 497
rect 181 413 211 497
rect 277 413 307 497
rect 493 413 523 497
rect 589 413 619 497
rect 685 413 715 497
rect 781 413 811 497
rect 997 369 1027 497
rect 1093 413 1123 497
rect 1189 413 1219 497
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
rect 211 47 277 131
rect 307 110 365 131
rect 307 76 323 110
rect 357 76 365 110
rect 307 47 365 76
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
rect 811 110 869 131
rect 811 76 827 110
rect 861 76 869 110
rect 811 47 869 76
rect 939 110 997 131
rect 939 76 947 110
rect 981 76 997 110
rect 939 47 997 76
rect 1027 106 1093 131
rect 1027 72 1043 106
rect 1077 72 1093 106
rect 1027 47 1093 72
rect 1123 110 1189 131
rect 1123 76 1139 110
rect 1173 76 1189 110
rect 1123 47 1189 76
rect 1219 106 1277 131
rect 1219 72 1235 106
rect 1269 72 1277 106
rect 1219 47 1277 72
<< pdiff >>
rect 27 444 85 497
rect 27 410 35 444
rect 69 410 85 444
rect 27 376 85 410
rect 27 342 35 376
rect 69 342 85 376
rect 27 297 85 342
rect 115 472 181 497
rect 115 438 131 472
rect 165 438 181 472
rect 115 413 181 438
rect 211 468 277 497
rect 211 434 227 468
rect 261 434 277 468
rect 211 413 277 434
rect 307 472 365 497
rect 307 438 323 472
rect 357 438 365 472
rect 307 413 365 438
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
rect 811 468 869 497
rect 811 434 827 468
rect 861 434 869 468
rect 811 413 869 434
rect 939 446 997 497
rect 115 297 165 413
rect 939 412 947 446
rect 981 412 997 446
rect 939 369 997 412
rect 1027 472 1093 497
rect 1027 438 1043 472
rect 1077 438 1093 472
rect 1027 413 1093 438
rect 1123 413 1189 497
rect 1219 468 1277 497
rect 1219 434 1235 468
rect 1269 434 1277 468
rect 1219 413 1277 434
rect 1027 369 1077 413
<< ndiffc >>
rect 35 89 69 123
rect 131 72 165 106
rect 323 76 357 110
rect 443 76 477 110
rect 539 72 573 106
rect 731 76 765 110
rect 827 76 861 110
rect 947 76 981 110
rect 1043 72 1077 106
rect 1139 76 1173 110
rect 1235 72 1269 106
<< pdiffc >>
rect 35 410 69 444
rect 35 342 69 376
rect 131 438 165 472
rect 227 434 261 468
rect 323 438 357 472
rect 443 434 477 468
rect 539 438 573 472
rect 731 434 765 468
rect 827 434 861 468
rect 947 412 981 446
rect 1043 438 1077 472
rect 1235 434 1269 468
<< poly >>
rect 85 497 115 523
rect 181 497 211 523
rect 277 497 307 523
rect 493 497 523 523
rect 589 497 619 523
rect 685 497 715 523
rect 781 497 811 523
rect 997 497 1027 523
rect 1093 497 1123 523
rect 1189 497 1219 523
rect 85 254 115 297
rect 181 254 211 413
rect 277 254 307 413
rect 493 373 523 413
rect 481 357 535 373
rect 481 323 491 357
rect 525 323 535 357
rect 481 307 535 323
rect 589 322 619 413
rect 685 356 715 413
rect 781 373 811 413
rect 769 357 823 373
rect 673 340 727 356
rect 73 238 127 254
rect 73 204 83 238
rect 117 204 127 238
rect 73 188 127 204
rect 169 238 223 254
rect 169 204 179 238
rect 213 204 223 238
rect 169 188 223 204
rect 265 238 319 254
rect 265 204 275 238
rect 309 204 319 238
rect 493 237 523 307
rect 577 306 631 322
rect 577 272 587 306
rect 621 272 631 306
rect 673 306 683 340
rect 717 306 727 340
rect 769 323 779 357
rect 813 323 823 357
rect 769 307 823 323
rect 673 290 727 306
rect 577 256 631 272
rect 265 188 319 204
rect 481 221 535 237
rect 85 157 115 188
rect 181 131 211 188
rect 277 131 307 188
rect 481 187 491 221
rect 525 187 535 221
rect 481 171 535 187
rect 493 131 523 171
rect 589 131 619 256
rect 997 254 1027 369
rect 1093 271 1123 413
rect 1189 373 1219 413
rect 1177 357 1231 373
rect 1177 323 1187 357
rect 1221 323 1231 357
rect 1177 307 1231 323
rect 1081 255 1135 271
rect 985 238 1039 254
rect 673 221 727 237
rect 673 187 683 221
rect 717 187 727 221
rect 673 171 727 187
rect 769 221 823 237
rect 769 187 779 221
rect 813 187 823 221
rect 985 204 995 238
rect 1029 204 1039 238
rect 1081 221 1091 255
rect 1125 221 1135 255
rect 1081 205 1135 221
rect 985 188 1039 204
rect 769 171 823 187
rect 685 131 715 171
rect 781 131 811 171
rect 997 131 1027 188
rect 1093 131 1123 205
rect 1189 131 1219 307
rect 85 21 115 47
rect 181 21 211 47
rect 277 21 307 47
rect 493 21 523 47
rect 589 21 619 47
rect 685 21 715 47
rect 781 21 811 47
rect 997 21 1027 47
rect 1093 21 1123 47
rect 1189 21 1219 47
<< polycont >>
rect 491 323 525 357
rect 83 204 117 238
rect 179 204 213 238
rect 275 204 309 238
rect 587 272 621 306
rect 683 306 717 340
rect 779 323 813 357
rect 491 187 525 221
rect 1187 323 1221 357
rect 683 187 717 221
rect 779 187 813 221
rect 995 204 1029 238
rect 1091 221 1125 255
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
rect 1259 527 1317 561
rect 1351 527 1380 561
rect 131 472 165 527
rect 35 444 69 460
rect 131 422 165 438
rect 227 468 261 484
rect 227 425 261 434
rect 35 376 69 410
rect 203 374 261 425
rect 323 472 357 527
rect 323 422 357 438
rect 443 468 477 484
rect 443 418 477 425
rect 539 472 573 527
rect 539 422 573 438
rect 731 468 765 484
rect 827 468 861 484
rect 1043 472 1077 527
rect 947 446 981 462
rect 923 412 947 442
rect 1043 422 1077 438
rect 1235 468 1269 484
rect 923 396 981 412
rect 923 374 957 396
rect 155 357 309 374
rect 501 357 525 373
rect 155 340 333 357
rect 779 357 861 374
rect 131 323 189 340
rect 275 323 381 340
rect 467 323 491 340
rect 107 306 189 323
rect 299 306 381 323
rect 491 307 525 323
rect 683 340 717 356
rect 107 289 165 306
rect 107 255 141 289
rect 83 238 141 255
rect 117 221 141 238
rect 179 238 213 254
rect 83 188 117 204
rect 275 238 309 254
rect 275 188 309 204
rect 347 136 381 306
rect 587 306 621 322
rect 813 323 861 357
rect 779 307 885 323
rect 683 290 717 306
rect 827 289 885 307
rect 587 256 621 272
rect 491 221 525 237
rect 683 221 717 237
rect 525 204 549 221
rect 525 187 645 204
rect 491 171 645 187
rect 683 171 717 187
rect 779 221 813 237
rect 923 221 957 340
rect 1187 357 1221 373
rect 1187 307 1221 323
rect 1091 255 1125 271
rect 813 187 957 221
rect 995 238 1029 254
rect 1091 205 1125 221
rect 995 188 1029 204
rect 779 171 813 187
rect 515 170 645 171
rect 611 136 645 170
rect 923 153 957 187
rect 35 73 69 89
rect 131 106 165 122
rect 131 17 165 72
rect 323 110 381 136
rect 357 102 381 110
rect 323 60 357 76
rect 443 60 477 76
rect 539 106 573 122
rect 539 17 573 72
rect 731 60 765 76
rect 923 119 981 153
rect 827 60 861 76
rect 947 110 981 119
rect 947 60 981 76
rect 1043 106 1077 122
rect 1043 17 1077 72
rect 1139 60 1173 76
rect 1235 106 1269 122
rect 1235 17 1269 72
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
rect 1259 -17 1317 17
rect 1351 -17 1380 17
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
rect 1317 527 1351 561
rect 443 434 477 459
rect 443 425 477 434
rect 731 434 765 442
rect 731 408 765 434
rect 827 434 861 442
rect 827 408 861 434
rect 1235 434 1269 442
rect 1235 408 1269 434
rect 35 342 69 357
rect 35 323 69 342
rect 467 357 501 374
rect 467 340 491 357
rect 491 340 501 357
rect 179 204 213 221
rect 179 187 213 204
rect 275 204 309 238
rect 35 123 69 153
rect 587 272 621 306
rect 683 306 717 340
rect 923 340 957 374
rect 851 255 885 289
rect 683 187 717 221
rect 995 204 1029 238
rect 35 119 69 123
rect 443 110 477 136
rect 443 102 477 110
rect 611 102 645 136
rect 731 110 765 136
rect 731 102 765 110
rect 827 110 861 136
rect 827 102 861 110
rect 1139 110 1173 136
rect 1139 102 1173 110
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
rect 1317 -17 1351 17
<< metal1 >>
rect 0 561 1380 592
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
rect 1259 527 1317 561
rect 1351 527 1380 561
rect 0 496 1380 527
rect 431 459 489 465
rect 371 425 443 459
rect 477 425 489 459
rect 719 442 777 448
rect 719 425 731 442
rect 371 419 489 425
rect 371 374 405 419
rect 659 408 731 425
rect 765 408 777 442
rect 587 402 777 408
rect 815 442 873 448
rect 1223 442 1281 448
rect 815 408 827 442
rect 861 408 1235 442
rect 1269 408 1281 442
rect 815 402 873 408
rect 1223 402 1281 408
rect 587 391 765 402
rect 467 380 693 391
rect 23 357 81 363
rect 347 357 405 374
rect 23 323 35 357
rect 69 323 93 357
rect 323 340 405 357
rect 203 323 405 340
rect 455 374 693 380
rect 911 374 969 380
rect 455 340 467 374
rect 501 357 621 374
rect 875 357 923 374
rect 501 340 513 357
rect 755 346 923 357
rect 455 334 513 340
rect 671 340 923 346
rect 957 340 969 374
rect 23 317 93 323
rect 59 170 93 317
rect 179 306 405 323
rect 575 306 633 312
rect 179 289 237 306
rect 179 227 213 289
rect 371 272 587 306
rect 621 272 633 306
rect 671 306 683 340
rect 717 334 969 340
rect 717 323 909 334
rect 717 306 789 323
rect 671 300 729 306
rect 575 266 633 272
rect 839 289 897 295
rect 839 255 851 289
rect 885 255 909 289
rect 263 238 321 244
rect 839 238 909 255
rect 983 238 1041 244
rect 167 221 225 227
rect 167 187 179 221
rect 213 187 225 221
rect 263 204 275 238
rect 309 227 693 238
rect 731 227 995 238
rect 309 221 995 227
rect 309 204 683 221
rect 263 198 321 204
rect 659 187 683 204
rect 717 204 995 221
rect 1029 204 1041 238
rect 717 187 765 204
rect 983 198 1041 204
rect 167 181 225 187
rect 671 181 729 187
rect 35 159 93 170
rect 23 153 93 159
rect 23 119 35 153
rect 69 136 93 153
rect 179 170 225 181
rect 179 153 309 170
rect 179 142 429 153
rect 179 136 489 142
rect 69 119 81 136
rect 275 119 443 136
rect 23 113 81 119
rect 395 102 443 119
rect 477 102 489 136
rect 431 96 489 102
rect 599 136 657 142
rect 719 136 777 142
rect 599 102 611 136
rect 645 102 731 136
rect 765 102 777 136
rect 599 96 657 102
rect 719 96 777 102
rect 815 136 873 142
rect 1127 136 1185 142
rect 815 102 827 136
rect 861 102 1139 136
rect 1173 102 1185 136
rect 815 96 873 102
rect 1127 96 1185 102
rect 0 17 1380 48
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
rect 1259 -17 1317 17
rect 1351 -17 1380 17
rect 0 -48 1380 -17
<< labels >>
flabel viali 275 204 309 238 0 FreeSans 800 0 0 0 CLK
port 1 nsew signal input
flabel locali 1091 221 1125 255 0 FreeSans 800 0 0 0 GATE
port 2 nsew signal input
flabel locali 1187 323 1221 357 0 FreeSans 800 0 0 0 SCE
port 3 nsew signal input
flabel metal1 29 -17 63 17 0 FreeSans 800 0 0 0 VGND
port 4 nsew ground bidirectional
flabel pwell 29 -17 63 17 0 FreeSans 800 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell 29 527 63 561 0 FreeSans 800 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 800 0 0 0 VPWR
port 7 nsew power bidirectional
flabel locali 35 376 69 410 0 FreeSans 800 0 0 0 GCLK
port 8 nsew signal output
<< properties >>
string MASKHINTS_NSDM 0 -38 1380 182
string MASKHINTS_PSDM 0 272 1380 582
string MASKHINTS_HVTP 0 250 1380 544
string FIXED_BBOX 0 0 1380 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
<< end >>
