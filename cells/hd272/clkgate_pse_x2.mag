magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 1510 582
<< pwell >>
rect 0 -17 1472 203
<< scnmos >>
rect 85 47 115 157
rect 181 47 211 157
rect 277 47 307 131
rect 373 47 403 131
rect 589 47 619 131
rect 685 47 715 131
rect 781 47 811 131
rect 877 47 907 131
rect 1093 47 1123 131
rect 1189 47 1219 131
rect 1285 47 1315 131
<< scpmoshvt >>
rect 85 297 115 497
rect 181 297 211 497
rect 277 413 307 497
rect 373 413 403 497
rect 589 413 619 497
rect 685 413 715 497
rect 781 413 811 497
rect 877 413 907 497
rect 1093 369 1123 497
rect 1189 413 1219 497
rect 1285 413 1315 497
<< ndiff >>
rect 27 119 85 157
rect 27 85 35 119
rect 69 85 85 119
rect 27 47 85 85
rect 115 123 181 157
rect 115 89 131 123
rect 165 89 181 123
rect 115 47 181 89
rect 211 131 261 157
rect 211 106 277 131
rect 211 72 227 106
rect 261 72 277 106
rect 211 47 277 72
rect 307 47 373 131
rect 403 110 461 131
rect 403 76 419 110
rect 453 76 461 110
rect 403 47 461 76
rect 531 110 589 131
rect 531 76 539 110
rect 573 76 589 110
rect 531 47 589 76
rect 619 106 685 131
rect 619 72 635 106
rect 669 72 685 106
rect 619 47 685 72
rect 715 47 781 131
rect 811 110 877 131
rect 811 76 827 110
rect 861 76 877 110
rect 811 47 877 76
rect 907 110 965 131
rect 907 76 923 110
rect 957 76 965 110
rect 907 47 965 76
rect 1035 110 1093 131
rect 1035 76 1043 110
rect 1077 76 1093 110
rect 1035 47 1093 76
rect 1123 106 1189 131
rect 1123 72 1139 106
rect 1173 72 1189 106
rect 1123 47 1189 72
rect 1219 110 1285 131
rect 1219 76 1235 110
rect 1269 76 1285 110
rect 1219 47 1285 76
rect 1315 106 1373 131
rect 1315 72 1331 106
rect 1365 72 1373 106
rect 1315 47 1373 72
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
rect 211 472 277 497
rect 211 438 227 472
rect 261 438 277 472
rect 211 413 277 438
rect 307 468 373 497
rect 307 434 323 468
rect 357 434 373 468
rect 307 413 373 434
rect 403 472 461 497
rect 403 438 419 472
rect 453 438 461 472
rect 403 413 461 438
rect 531 468 589 497
rect 531 434 539 468
rect 573 434 589 468
rect 531 413 589 434
rect 619 472 685 497
rect 619 438 635 472
rect 669 438 685 472
rect 619 413 685 438
rect 715 413 781 497
rect 811 468 877 497
rect 811 434 827 468
rect 861 434 877 468
rect 811 413 877 434
rect 907 468 965 497
rect 907 434 923 468
rect 957 434 965 468
rect 907 413 965 434
rect 1035 446 1093 497
rect 211 297 261 413
rect 1035 412 1043 446
rect 1077 412 1093 446
rect 1035 369 1093 412
rect 1123 472 1189 497
rect 1123 438 1139 472
rect 1173 438 1189 472
rect 1123 413 1189 438
rect 1219 413 1285 497
rect 1315 468 1373 497
rect 1315 434 1331 468
rect 1365 434 1373 468
rect 1315 413 1373 434
rect 1123 369 1173 413
<< ndiffc >>
rect 35 85 69 119
rect 131 89 165 123
rect 227 72 261 106
rect 419 76 453 110
rect 539 76 573 110
rect 635 72 669 106
rect 827 76 861 110
rect 923 76 957 110
rect 1043 76 1077 110
rect 1139 72 1173 106
rect 1235 76 1269 110
rect 1331 72 1365 106
<< pdiffc >>
rect 35 448 69 482
rect 35 380 69 414
rect 35 312 69 346
rect 131 410 165 444
rect 131 342 165 376
rect 227 438 261 472
rect 323 434 357 468
rect 419 438 453 472
rect 539 434 573 468
rect 635 438 669 472
rect 827 434 861 468
rect 923 434 957 468
rect 1043 412 1077 446
rect 1139 438 1173 472
rect 1331 434 1365 468
<< poly >>
rect 85 497 115 523
rect 181 497 211 523
rect 277 497 307 523
rect 373 497 403 523
rect 589 497 619 523
rect 685 497 715 523
rect 781 497 811 523
rect 877 497 907 523
rect 1093 497 1123 523
rect 1189 497 1219 523
rect 1285 497 1315 523
rect 85 254 115 297
rect 181 254 211 297
rect 277 254 307 413
rect 73 238 223 254
rect 73 204 83 238
rect 117 204 179 238
rect 213 204 223 238
rect 73 188 223 204
rect 265 238 319 254
rect 265 204 275 238
rect 309 204 319 238
rect 373 237 403 413
rect 589 373 619 413
rect 577 357 631 373
rect 577 323 587 357
rect 621 323 631 357
rect 577 307 631 323
rect 589 254 619 307
rect 685 305 715 413
rect 781 373 811 413
rect 877 373 907 413
rect 769 357 823 373
rect 769 323 779 357
rect 813 323 823 357
rect 769 307 823 323
rect 865 357 919 373
rect 865 323 875 357
rect 909 323 919 357
rect 865 307 919 323
rect 673 289 727 305
rect 673 255 683 289
rect 717 255 727 289
rect 577 238 631 254
rect 673 239 727 255
rect 265 188 319 204
rect 361 221 415 237
rect 85 157 115 188
rect 181 157 211 188
rect 277 131 307 188
rect 361 187 371 221
rect 405 187 415 221
rect 577 204 587 238
rect 621 204 631 238
rect 577 188 631 204
rect 361 171 415 187
rect 373 131 403 171
rect 589 131 619 188
rect 685 131 715 239
rect 1093 237 1123 369
rect 1189 322 1219 413
rect 1177 306 1231 322
rect 1177 272 1187 306
rect 1221 272 1231 306
rect 1177 256 1231 272
rect 1285 271 1315 413
rect 769 221 823 237
rect 769 187 779 221
rect 813 187 823 221
rect 769 171 823 187
rect 865 221 919 237
rect 865 187 875 221
rect 909 187 919 221
rect 865 171 919 187
rect 1081 221 1135 237
rect 1081 187 1091 221
rect 1125 187 1135 221
rect 1081 171 1135 187
rect 781 131 811 171
rect 877 131 907 171
rect 1093 131 1123 171
rect 1189 131 1219 256
rect 1273 255 1327 271
rect 1273 221 1283 255
rect 1317 221 1327 255
rect 1273 205 1327 221
rect 1285 131 1315 205
rect 85 21 115 47
rect 181 21 211 47
rect 277 21 307 47
rect 373 21 403 47
rect 589 21 619 47
rect 685 21 715 47
rect 781 21 811 47
rect 877 21 907 47
rect 1093 21 1123 47
rect 1189 21 1219 47
rect 1285 21 1315 47
<< polycont >>
rect 83 204 117 238
rect 179 204 213 238
rect 275 204 309 238
rect 587 323 621 357
rect 779 323 813 357
rect 875 323 909 357
rect 683 255 717 289
rect 371 187 405 221
rect 587 204 621 238
rect 1187 272 1221 306
rect 779 187 813 221
rect 875 187 909 221
rect 1091 187 1125 221
rect 1283 221 1317 255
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
rect 1351 527 1409 561
rect 1443 527 1472 561
rect 35 482 69 527
rect 227 472 261 527
rect 35 414 69 448
rect 35 346 69 380
rect 131 444 165 460
rect 227 422 261 438
rect 323 468 357 484
rect 131 376 165 410
rect 419 472 453 527
rect 419 422 453 438
rect 539 468 573 484
rect 539 418 573 425
rect 635 472 669 527
rect 635 422 669 438
rect 827 468 861 484
rect 923 468 957 484
rect 1139 472 1173 527
rect 1043 446 1077 462
rect 923 418 957 425
rect 1019 412 1043 442
rect 1139 422 1173 438
rect 1331 468 1365 484
rect 1019 396 1077 412
rect 611 373 635 374
rect 587 357 635 373
rect 621 340 635 357
rect 779 357 813 373
rect 621 323 645 340
rect 35 296 69 312
rect 587 307 621 323
rect 779 307 813 323
rect 875 357 909 373
rect 875 306 909 323
rect 275 272 347 306
rect 683 289 717 305
rect 83 238 117 254
rect 117 204 179 238
rect 83 188 117 204
rect 179 188 213 204
rect 275 238 309 272
rect 275 188 309 204
rect 371 221 405 237
rect 371 171 405 187
rect 35 119 69 135
rect 35 17 69 85
rect 131 73 165 89
rect 227 106 261 122
rect 227 17 261 72
rect 515 126 549 255
rect 1019 357 1053 396
rect 587 238 621 254
rect 683 239 717 255
rect 621 204 645 238
rect 779 221 813 237
rect 587 188 741 204
rect 611 170 741 188
rect 779 171 813 187
rect 875 221 909 237
rect 1019 221 1053 323
rect 1187 306 1221 322
rect 1187 256 1221 272
rect 1283 255 1317 271
rect 909 187 1053 221
rect 875 171 909 187
rect 707 136 741 170
rect 1019 136 1053 187
rect 1091 221 1125 237
rect 1283 205 1317 221
rect 1091 171 1125 187
rect 515 110 573 126
rect 515 85 539 110
rect 419 60 453 76
rect 539 60 573 76
rect 635 106 669 122
rect 635 17 669 72
rect 827 60 861 76
rect 923 119 957 126
rect 1019 110 1077 136
rect 1019 102 1043 110
rect 923 60 957 76
rect 1043 60 1077 76
rect 1139 106 1173 122
rect 1139 17 1173 72
rect 1235 119 1269 126
rect 1235 60 1269 76
rect 1331 106 1365 122
rect 1331 17 1365 72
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
rect 1351 -17 1409 17
rect 1443 -17 1472 17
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
rect 1409 527 1443 561
rect 323 434 357 442
rect 323 408 357 434
rect 539 434 573 459
rect 539 425 573 434
rect 827 434 861 442
rect 827 408 861 434
rect 923 434 957 459
rect 923 425 957 434
rect 1331 434 1365 442
rect 1331 408 1365 434
rect 131 342 165 357
rect 131 323 165 342
rect 635 340 669 374
rect 779 323 813 357
rect 347 272 381 306
rect 179 238 213 255
rect 179 221 213 238
rect 515 255 549 289
rect 371 187 405 221
rect 131 123 165 153
rect 131 119 165 123
rect 419 110 453 136
rect 419 102 453 110
rect 683 255 717 289
rect 875 272 909 306
rect 1019 323 1053 357
rect 779 187 813 221
rect 1091 187 1125 221
rect 707 102 741 136
rect 827 110 861 136
rect 827 102 861 110
rect 923 110 957 119
rect 923 85 957 110
rect 1235 110 1269 119
rect 1235 85 1269 110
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
rect 1409 -17 1443 17
<< metal1 >>
rect 0 561 1472 592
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
rect 1351 527 1409 561
rect 1443 527 1472 561
rect 0 496 1472 527
rect 527 459 585 465
rect 311 442 369 448
rect 311 425 323 442
rect 299 408 323 425
rect 357 408 369 442
rect 275 402 369 408
rect 515 425 539 459
rect 573 425 585 459
rect 911 459 969 465
rect 815 442 873 448
rect 707 425 827 442
rect 515 419 585 425
rect 275 391 357 402
rect 275 374 333 391
rect 119 357 177 363
rect 107 323 131 357
rect 165 323 177 357
rect 275 323 309 374
rect 515 357 549 419
rect 683 408 827 425
rect 861 408 873 442
rect 911 425 923 459
rect 957 442 1197 459
rect 1319 442 1377 448
rect 957 425 1331 442
rect 911 419 969 425
rect 1163 408 1331 425
rect 1365 408 1377 442
rect 635 391 741 408
rect 815 402 873 408
rect 1319 402 1377 408
rect 635 380 717 391
rect 443 340 549 357
rect 419 323 549 340
rect 623 374 717 380
rect 623 340 635 374
rect 669 340 681 374
rect 779 363 1029 374
rect 623 334 681 340
rect 767 357 1065 363
rect 83 317 177 323
rect 83 289 141 317
rect 227 289 309 323
rect 347 318 549 323
rect 341 306 549 318
rect 767 323 779 357
rect 813 340 1019 357
rect 813 323 825 340
rect 995 323 1019 340
rect 1053 323 1065 357
rect 767 317 825 323
rect 1007 317 1065 323
rect 83 255 117 289
rect 227 261 261 289
rect 59 187 117 255
rect 167 255 261 261
rect 341 272 347 306
rect 381 289 453 306
rect 503 295 549 306
rect 863 306 921 312
rect 503 289 561 295
rect 671 289 729 295
rect 381 272 387 289
rect 341 260 387 272
rect 167 221 179 255
rect 213 221 261 255
rect 503 255 515 289
rect 549 255 683 289
rect 717 255 729 289
rect 863 272 875 306
rect 909 272 921 306
rect 863 266 921 272
rect 503 249 561 255
rect 671 249 729 255
rect 167 215 261 221
rect 83 165 117 187
rect 203 187 261 215
rect 359 221 417 227
rect 767 221 825 227
rect 875 221 909 266
rect 1079 221 1137 227
rect 359 187 371 221
rect 405 187 779 221
rect 813 187 1091 221
rect 1125 187 1137 221
rect 203 170 309 187
rect 359 181 417 187
rect 767 181 825 187
rect 1079 181 1137 187
rect 83 153 171 165
rect 227 153 309 170
rect 83 119 131 153
rect 165 119 171 153
rect 275 136 333 153
rect 407 136 465 142
rect 275 119 419 136
rect 125 107 171 119
rect 299 102 419 119
rect 453 102 465 136
rect 407 96 465 102
rect 695 136 753 142
rect 815 136 873 142
rect 695 102 707 136
rect 741 102 827 136
rect 861 102 873 136
rect 695 96 753 102
rect 815 96 873 102
rect 911 119 969 125
rect 1223 119 1281 125
rect 911 85 923 119
rect 957 85 1235 119
rect 1269 85 1281 119
rect 911 79 969 85
rect 1223 79 1281 85
rect 0 17 1472 48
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
rect 1351 -17 1409 17
rect 1443 -17 1472 17
rect 0 -48 1472 -17
<< labels >>
flabel viali 371 187 405 221 0 FreeSans 800 0 0 0 CLK
port 1 nsew signal input
flabel locali 1187 272 1221 306 0 FreeSans 800 0 0 0 GATE
port 2 nsew signal input
flabel locali 1283 221 1317 255 0 FreeSans 800 0 0 0 SCE
port 3 nsew signal input
flabel metal1 29 -17 63 17 0 FreeSans 800 0 0 0 VGND
port 4 nsew ground bidirectional
flabel pwell 29 -17 63 17 0 FreeSans 800 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell 29 527 63 561 0 FreeSans 800 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 800 0 0 0 VPWR
port 7 nsew power bidirectional
flabel locali 131 376 165 410 0 FreeSans 800 0 0 0 GCLK
port 8 nsew signal output
<< properties >>
string MASKHINTS_NSDM 0 -38 1472 182
string MASKHINTS_PSDM 0 272 1472 582
string MASKHINTS_HVTP 0 250 1472 544
string FIXED_BBOX 0 0 1472 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
<< end >>
