magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 1418 582
<< pwell >>
rect 0 -17 1380 203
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
rect 1165 47 1195 157
rect 1261 47 1291 157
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
rect 1165 297 1195 497
rect 1261 297 1291 497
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
rect 1099 119 1165 157
rect 1099 85 1115 119
rect 1149 85 1165 119
rect 1099 47 1165 85
rect 1195 123 1261 157
rect 1195 89 1211 123
rect 1245 89 1261 123
rect 1195 47 1261 89
rect 1291 119 1349 157
rect 1291 85 1307 119
rect 1341 85 1349 119
rect 1291 47 1349 85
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
rect 1099 482 1165 497
rect 1099 448 1115 482
rect 1149 448 1165 482
rect 1099 414 1165 448
rect 1099 380 1115 414
rect 1149 380 1165 414
rect 1099 346 1165 380
rect 1099 312 1115 346
rect 1149 312 1165 346
rect 1099 297 1165 312
rect 1195 444 1261 497
rect 1195 410 1211 444
rect 1245 410 1261 444
rect 1195 376 1261 410
rect 1195 342 1211 376
rect 1245 342 1261 376
rect 1195 297 1261 342
rect 1291 482 1349 497
rect 1291 448 1307 482
rect 1341 448 1349 482
rect 1291 414 1349 448
rect 1291 380 1307 414
rect 1341 380 1349 414
rect 1291 346 1349 380
rect 1291 312 1307 346
rect 1341 312 1349 346
rect 1291 297 1349 312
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
rect 1211 89 1245 123
rect 1307 85 1341 119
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
rect 1211 410 1245 444
rect 1211 342 1245 376
rect 1307 448 1341 482
rect 1307 380 1341 414
rect 1307 312 1341 346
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
rect 1165 497 1195 523
rect 1261 497 1291 523
rect 85 322 115 369
rect 73 306 127 322
rect 73 272 83 306
rect 117 272 127 306
rect 73 256 127 272
rect 181 271 211 413
rect 277 373 307 413
rect 265 357 319 373
rect 265 323 275 357
rect 309 323 319 357
rect 373 356 403 413
rect 265 307 319 323
rect 361 340 415 356
rect 361 306 371 340
rect 405 306 415 340
rect 361 290 415 306
rect 85 131 115 256
rect 169 255 223 271
rect 169 221 179 255
rect 213 221 223 255
rect 169 205 223 221
rect 265 238 319 254
rect 181 131 211 205
rect 265 204 275 238
rect 309 204 319 238
rect 469 237 499 413
rect 565 271 595 413
rect 781 305 811 413
rect 769 289 823 305
rect 553 255 607 271
rect 265 188 319 204
rect 361 221 415 237
rect 277 131 307 188
rect 361 187 371 221
rect 405 187 415 221
rect 361 171 415 187
rect 457 221 511 237
rect 457 187 467 221
rect 501 187 511 221
rect 553 221 563 255
rect 597 221 607 255
rect 769 255 779 289
rect 813 255 823 289
rect 769 239 823 255
rect 877 254 907 413
rect 973 254 1003 297
rect 1069 254 1099 297
rect 1165 254 1195 297
rect 1261 254 1291 297
rect 553 205 607 221
rect 457 171 511 187
rect 373 131 403 171
rect 469 131 499 171
rect 565 131 595 205
rect 781 131 811 239
rect 865 238 919 254
rect 865 204 875 238
rect 909 204 919 238
rect 865 188 919 204
rect 961 238 1303 254
rect 961 204 971 238
rect 1005 204 1067 238
rect 1101 204 1163 238
rect 1197 204 1259 238
rect 1293 204 1303 238
rect 961 188 1303 204
rect 877 131 907 188
rect 973 157 1003 188
rect 1069 157 1099 188
rect 1165 157 1195 188
rect 1261 157 1291 188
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
rect 1165 21 1195 47
rect 1261 21 1291 47
<< polycont >>
rect 83 272 117 306
rect 275 323 309 357
rect 371 306 405 340
rect 179 221 213 255
rect 275 204 309 238
rect 371 187 405 221
rect 467 187 501 221
rect 563 221 597 255
rect 779 255 813 289
rect 875 204 909 238
rect 971 204 1005 238
rect 1067 204 1101 238
rect 1163 204 1197 238
rect 1259 204 1293 238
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
rect 35 446 69 462
rect 131 422 165 438
rect 323 468 357 484
rect 515 472 549 527
rect 357 442 477 459
rect 357 434 443 442
rect 323 425 443 434
rect 323 418 357 425
rect 515 422 549 438
rect 611 468 645 484
rect 611 418 645 425
rect 731 472 765 527
rect 731 422 765 438
rect 827 468 861 484
rect 923 472 957 527
rect 1115 482 1149 527
rect 923 422 957 438
rect 1019 444 1053 460
rect 1019 391 1053 410
rect 275 357 309 373
rect 83 306 117 322
rect 275 307 309 323
rect 371 340 395 356
rect 405 306 429 323
rect 491 306 525 323
rect 1019 326 1053 342
rect 1307 482 1341 527
rect 1115 414 1149 448
rect 1115 346 1149 380
rect 371 290 405 306
rect 491 272 573 306
rect 83 256 117 272
rect 539 271 573 272
rect 179 255 213 271
rect 539 255 597 271
rect 275 238 309 254
rect 179 205 213 221
rect 251 221 275 238
rect 381 221 405 238
rect 347 204 371 221
rect 285 188 309 204
rect 467 221 501 237
rect 371 171 405 187
rect 443 187 467 204
rect 539 221 563 255
rect 573 205 597 221
rect 659 221 693 323
rect 1211 444 1245 460
rect 1211 391 1245 410
rect 1211 326 1245 342
rect 1307 414 1341 448
rect 1307 346 1341 380
rect 779 289 813 305
rect 1115 296 1149 312
rect 1307 296 1341 312
rect 779 239 813 255
rect 875 238 909 254
rect 851 204 875 221
rect 693 187 909 204
rect 971 238 1005 254
rect 971 188 1005 204
rect 1067 238 1101 254
rect 1067 188 1101 204
rect 1259 238 1293 254
rect 1197 204 1259 238
rect 1163 188 1197 204
rect 1259 188 1293 204
rect 443 170 501 187
rect 659 170 885 187
rect 35 110 69 119
rect 35 60 69 76
rect 131 106 165 122
rect 131 17 165 72
rect 443 119 477 170
rect 1019 136 1053 139
rect 515 106 549 122
rect 611 119 645 126
rect 323 60 357 76
rect 515 17 549 72
rect 621 110 645 119
rect 587 76 611 85
rect 587 68 645 76
rect 611 60 645 68
rect 731 60 765 76
rect 923 106 957 122
rect 1019 73 1053 89
rect 1115 119 1149 135
rect 923 17 957 72
rect 1115 17 1149 85
rect 1211 73 1245 89
rect 1307 119 1341 135
rect 1307 17 1341 85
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
rect 35 412 69 425
rect 35 391 69 412
rect 443 408 477 442
rect 611 434 645 459
rect 611 425 645 434
rect 827 434 861 442
rect 827 408 861 434
rect 1019 376 1053 391
rect 1019 357 1053 376
rect 275 323 309 357
rect 395 340 429 357
rect 395 323 405 340
rect 405 323 429 340
rect 491 323 525 357
rect 659 323 693 357
rect 107 272 117 306
rect 117 272 141 306
rect 251 204 275 221
rect 275 204 285 221
rect 347 221 381 255
rect 251 187 285 204
rect 539 187 573 221
rect 1211 376 1245 391
rect 1211 357 1245 376
rect 755 255 779 289
rect 779 255 789 289
rect 659 187 693 221
rect 971 204 1005 238
rect 1067 204 1101 238
rect 1163 238 1197 255
rect 1163 221 1197 238
rect 35 119 69 153
rect 323 110 357 136
rect 323 102 357 110
rect 443 85 477 119
rect 587 110 621 119
rect 587 85 611 110
rect 611 85 621 110
rect 731 110 765 136
rect 1019 123 1053 136
rect 731 102 765 110
rect 1019 102 1053 123
rect 1211 123 1245 153
rect 1211 119 1245 123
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
rect 599 459 657 465
rect 437 442 483 454
rect 23 425 81 431
rect 23 391 35 425
rect 69 391 405 425
rect 437 408 443 442
rect 477 425 483 442
rect 599 425 611 459
rect 645 425 669 459
rect 815 442 873 448
rect 477 408 525 425
rect 599 419 693 425
rect 437 396 525 408
rect 443 391 525 396
rect 635 391 693 419
rect 815 408 827 442
rect 861 408 873 442
rect 815 402 873 408
rect 23 385 81 391
rect 35 170 69 385
rect 371 363 405 391
rect 479 363 525 391
rect 647 363 693 391
rect 263 357 321 363
rect 263 323 275 357
rect 309 323 321 357
rect 371 357 441 363
rect 371 323 395 357
rect 429 323 441 357
rect 101 306 147 318
rect 263 306 321 323
rect 383 317 441 323
rect 479 357 537 363
rect 479 323 491 357
rect 525 323 537 357
rect 479 317 537 323
rect 647 357 705 363
rect 647 323 659 357
rect 693 323 705 357
rect 647 317 705 323
rect 101 272 107 306
rect 141 289 321 306
rect 749 289 795 301
rect 141 272 755 289
rect 101 260 147 272
rect 275 255 755 272
rect 789 255 795 289
rect 239 221 297 227
rect 239 204 251 221
rect 179 187 251 204
rect 285 187 297 221
rect 335 221 347 255
rect 381 221 393 255
rect 749 243 795 255
rect 335 215 393 221
rect 527 221 585 227
rect 527 204 539 221
rect 443 187 539 204
rect 573 187 585 221
rect 647 221 705 227
rect 647 204 659 221
rect 179 181 297 187
rect 347 181 585 187
rect 635 187 659 204
rect 693 187 705 221
rect 635 181 705 187
rect 179 170 285 181
rect 347 170 573 181
rect 635 170 693 181
rect 827 170 861 402
rect 1007 391 1065 397
rect 1199 391 1257 397
rect 1007 357 1019 391
rect 1053 357 1211 391
rect 1245 357 1257 391
rect 1007 351 1065 357
rect 1199 351 1269 357
rect 1211 323 1269 351
rect 1235 272 1269 323
rect 1157 255 1203 267
rect 1115 244 1163 255
rect 959 238 1017 244
rect 1055 238 1163 244
rect 959 221 971 238
rect 947 204 971 221
rect 1005 204 1067 238
rect 1101 221 1163 238
rect 1197 221 1203 255
rect 1235 255 1293 272
rect 1235 238 1317 255
rect 1259 221 1317 238
rect 1101 209 1203 221
rect 1101 204 1149 209
rect 947 198 1017 204
rect 1055 198 1113 204
rect 947 187 1005 198
rect 947 170 981 187
rect 35 159 213 170
rect 23 153 213 159
rect 23 119 35 153
rect 69 136 213 153
rect 347 153 477 170
rect 347 142 381 153
rect 311 136 381 142
rect 635 136 669 170
rect 803 153 981 170
rect 1283 159 1317 221
rect 1199 153 1317 159
rect 779 142 981 153
rect 1019 148 1211 153
rect 69 119 81 136
rect 23 113 81 119
rect 311 102 323 136
rect 357 102 381 136
rect 611 125 669 136
rect 431 119 489 125
rect 575 119 669 125
rect 311 96 369 102
rect 431 85 443 119
rect 477 85 587 119
rect 621 102 669 119
rect 719 136 981 142
rect 1013 136 1211 148
rect 719 102 731 136
rect 765 119 837 136
rect 765 102 813 119
rect 1013 102 1019 136
rect 1053 119 1211 136
rect 1245 119 1317 153
rect 1053 102 1059 119
rect 1199 113 1257 119
rect 621 85 645 102
rect 719 96 777 102
rect 1013 90 1059 102
rect 431 79 489 85
rect 575 79 633 85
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
flabel polycont 83 272 117 306 0 FreeSans 800 0 0 0 CLK
port 1 nsew signal input
flabel locali 179 221 213 255 0 FreeSans 800 0 0 0 GATE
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
string MASKHINTS_NSDM 0 -38 1380 182
string MASKHINTS_PSDM 0 272 1380 582
string MASKHINTS_HVTP 0 250 1380 544
string FIXED_BBOX 0 0 1380 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
<< end >>
