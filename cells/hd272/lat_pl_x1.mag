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
rect 181 47 211 131
rect 313 47 343 131
rect 565 47 595 131
rect 781 47 811 131
rect 877 47 907 131
rect 1093 47 1123 131
rect 1189 47 1219 131
rect 1321 47 1351 131
<< scpmoshvt >>
rect 85 297 115 497
rect 181 413 211 497
rect 313 377 343 497
rect 565 413 595 497
rect 781 413 811 497
rect 877 413 907 497
rect 1093 413 1123 497
rect 1189 413 1219 497
rect 1321 377 1351 497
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
rect 211 110 313 131
rect 211 76 227 110
rect 261 76 313 110
rect 211 47 313 76
rect 343 110 437 131
rect 343 76 395 110
rect 429 76 437 110
rect 343 47 437 76
rect 507 106 565 131
rect 507 72 515 106
rect 549 72 565 106
rect 507 47 565 72
rect 595 110 653 131
rect 595 76 611 110
rect 645 76 653 110
rect 595 47 653 76
rect 723 110 781 131
rect 723 76 731 110
rect 765 76 781 110
rect 723 47 781 76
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
rect 1219 110 1321 131
rect 1219 76 1235 110
rect 1269 76 1321 110
rect 1219 47 1321 76
rect 1351 110 1445 131
rect 1351 76 1403 110
rect 1437 76 1445 110
rect 1351 47 1445 76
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
rect 211 468 313 497
rect 211 434 227 468
rect 261 434 313 468
rect 211 413 313 434
rect 115 297 165 413
rect 263 377 313 413
rect 343 450 437 497
rect 343 416 395 450
rect 429 416 437 450
rect 343 377 437 416
rect 507 472 565 497
rect 507 438 515 472
rect 549 438 565 472
rect 507 413 565 438
rect 595 468 653 497
rect 595 434 611 468
rect 645 434 653 468
rect 595 413 653 434
rect 723 468 781 497
rect 723 434 731 468
rect 765 434 781 468
rect 723 413 781 434
rect 811 468 877 497
rect 811 434 827 468
rect 861 434 877 468
rect 811 413 877 434
rect 907 468 965 497
rect 907 434 923 468
rect 957 434 965 468
rect 907 413 965 434
rect 1035 468 1093 497
rect 1035 434 1043 468
rect 1077 434 1093 468
rect 1035 413 1093 434
rect 1123 472 1189 497
rect 1123 438 1139 472
rect 1173 438 1189 472
rect 1123 413 1189 438
rect 1219 468 1321 497
rect 1219 434 1235 468
rect 1269 434 1321 468
rect 1219 413 1321 434
rect 1271 377 1321 413
rect 1351 450 1445 497
rect 1351 416 1403 450
rect 1437 416 1445 450
rect 1351 377 1445 416
<< ndiffc >>
rect 35 89 69 123
rect 131 72 165 106
rect 227 76 261 110
rect 395 76 429 110
rect 515 72 549 106
rect 611 76 645 110
rect 731 76 765 110
rect 827 76 861 110
rect 923 76 957 110
rect 1043 76 1077 110
rect 1139 72 1173 106
rect 1235 76 1269 110
rect 1403 76 1437 110
<< pdiffc >>
rect 35 410 69 444
rect 35 342 69 376
rect 131 438 165 472
rect 227 434 261 468
rect 395 416 429 450
rect 515 438 549 472
rect 611 434 645 468
rect 731 434 765 468
rect 827 434 861 468
rect 923 434 957 468
rect 1043 434 1077 468
rect 1139 438 1173 472
rect 1235 434 1269 468
rect 1403 416 1437 450
<< poly >>
rect 85 497 115 523
rect 181 497 211 523
rect 313 497 343 523
rect 565 497 595 523
rect 781 497 811 523
rect 877 497 907 523
rect 1093 497 1123 523
rect 1189 497 1219 523
rect 1321 497 1351 523
rect 85 219 115 297
rect 181 254 211 413
rect 313 355 343 377
rect 565 373 595 413
rect 781 373 811 413
rect 301 339 343 355
rect 265 325 343 339
rect 553 357 607 373
rect 265 323 331 325
rect 265 289 275 323
rect 309 308 331 323
rect 553 323 563 357
rect 597 323 607 357
rect 309 289 319 308
rect 265 273 319 289
rect 385 306 439 322
rect 553 307 607 323
rect 769 357 823 373
rect 769 323 779 357
rect 813 323 823 357
rect 769 307 823 323
rect 385 272 395 306
rect 429 272 439 306
rect 385 256 439 272
rect 169 238 223 254
rect 169 219 179 238
rect 85 204 179 219
rect 213 204 223 238
rect 385 219 427 256
rect 85 189 223 204
rect 85 157 115 189
rect 169 188 223 189
rect 325 189 427 219
rect 181 131 211 188
rect 325 185 355 189
rect 313 155 355 185
rect 313 131 343 155
rect 565 131 595 307
rect 781 131 811 307
rect 877 288 907 413
rect 877 272 967 288
rect 877 238 923 272
rect 957 238 967 272
rect 1093 254 1123 413
rect 877 222 967 238
rect 1081 238 1135 254
rect 877 131 907 222
rect 1081 204 1091 238
rect 1125 204 1135 238
rect 1189 237 1219 413
rect 1321 355 1351 377
rect 1285 333 1351 355
rect 1267 325 1351 333
rect 1267 323 1333 325
rect 1267 289 1283 323
rect 1317 289 1333 323
rect 1267 279 1333 289
rect 1081 188 1135 204
rect 1177 221 1231 237
rect 1093 131 1123 188
rect 1177 187 1187 221
rect 1221 187 1231 221
rect 1345 221 1399 237
rect 1345 202 1355 221
rect 1177 171 1231 187
rect 1333 187 1355 202
rect 1389 187 1399 221
rect 1333 185 1399 187
rect 1321 171 1399 185
rect 1189 131 1219 171
rect 1321 155 1363 171
rect 1321 131 1351 155
rect 85 21 115 47
rect 181 21 211 47
rect 313 21 343 47
rect 565 21 595 47
rect 781 21 811 47
rect 877 21 907 47
rect 1093 21 1123 47
rect 1189 21 1219 47
rect 1321 21 1351 47
<< polycont >>
rect 275 289 309 323
rect 563 323 597 357
rect 779 323 813 357
rect 395 272 429 306
rect 179 204 213 238
rect 923 238 957 272
rect 1091 204 1125 238
rect 1283 289 1317 323
rect 1187 187 1221 221
rect 1355 187 1389 221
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
rect 131 472 165 527
rect 35 444 69 460
rect 131 422 165 438
rect 227 468 261 484
rect 515 472 549 527
rect 35 376 69 410
rect 395 450 429 466
rect 515 422 549 438
rect 611 468 645 484
rect 731 468 765 484
rect 611 408 635 434
rect 827 468 861 484
rect 923 468 957 484
rect 923 418 957 425
rect 1043 468 1077 484
rect 1043 418 1077 425
rect 1139 472 1173 527
rect 1139 422 1173 438
rect 1235 468 1269 484
rect 1403 450 1437 466
rect 395 400 429 408
rect 1403 391 1437 416
rect 35 123 69 342
rect 563 357 597 373
rect 275 323 309 339
rect 189 289 275 323
rect 563 307 597 323
rect 779 357 813 373
rect 813 323 899 357
rect 779 307 813 323
rect 275 273 309 289
rect 379 272 395 306
rect 429 272 445 306
rect 923 272 957 288
rect 179 238 213 254
rect 179 188 213 204
rect 35 73 69 89
rect 131 106 165 122
rect 131 17 165 72
rect 227 60 261 76
rect 395 110 429 204
rect 659 187 707 204
rect 635 170 707 187
rect 635 153 693 170
rect 635 136 669 153
rect 395 60 429 76
rect 515 106 549 122
rect 515 17 549 72
rect 611 110 669 136
rect 645 102 669 110
rect 731 119 765 126
rect 731 110 755 119
rect 611 60 645 76
rect 827 110 861 238
rect 923 222 957 238
rect 1091 238 1125 254
rect 1091 188 1125 204
rect 1163 237 1197 306
rect 1283 323 1317 339
rect 1259 255 1317 289
rect 1163 221 1221 237
rect 1163 187 1187 221
rect 731 60 765 76
rect 827 60 861 76
rect 1187 171 1221 187
rect 923 110 957 153
rect 1259 136 1293 255
rect 1355 221 1389 237
rect 1355 171 1389 187
rect 923 60 957 76
rect 1043 119 1077 126
rect 1043 60 1077 76
rect 1139 106 1173 122
rect 1139 17 1173 72
rect 1235 110 1293 136
rect 1269 102 1293 110
rect 1403 119 1437 126
rect 1235 60 1269 76
rect 1403 60 1437 76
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
rect 227 434 261 442
rect 227 408 261 434
rect 395 416 429 442
rect 635 434 645 442
rect 645 434 669 442
rect 395 408 429 416
rect 635 408 669 434
rect 731 434 765 442
rect 731 408 765 434
rect 827 434 861 442
rect 827 408 861 434
rect 923 434 957 459
rect 923 425 957 434
rect 1043 434 1077 459
rect 1043 425 1077 434
rect 1235 434 1269 442
rect 1235 408 1269 434
rect 155 289 189 323
rect 395 306 429 340
rect 563 323 597 357
rect 1403 357 1437 391
rect 899 323 933 357
rect 1163 306 1197 340
rect 827 238 861 272
rect 179 204 213 238
rect 395 204 429 238
rect 227 110 261 136
rect 227 102 261 110
rect 707 170 741 204
rect 755 110 789 119
rect 755 85 765 110
rect 765 85 789 110
rect 923 238 957 272
rect 923 153 957 187
rect 1331 187 1355 221
rect 1355 187 1365 221
rect 1043 110 1077 119
rect 1043 85 1077 110
rect 1403 110 1437 119
rect 1403 85 1437 110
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
rect 911 459 969 465
rect 1031 459 1089 465
rect 215 442 273 448
rect 215 408 227 442
rect 261 408 273 442
rect 215 402 273 408
rect 383 442 441 448
rect 629 442 675 454
rect 719 442 777 448
rect 383 408 395 442
rect 429 425 525 442
rect 429 408 573 425
rect 383 402 441 408
rect 227 391 273 402
rect 491 391 573 408
rect 629 408 635 442
rect 669 408 731 442
rect 765 408 777 442
rect 629 396 675 408
rect 719 402 777 408
rect 815 442 873 448
rect 815 408 827 442
rect 861 408 873 442
rect 911 425 923 459
rect 957 425 1043 459
rect 1077 425 1089 459
rect 911 419 969 425
rect 1031 419 1089 425
rect 1223 442 1281 448
rect 815 402 873 408
rect 1223 408 1235 442
rect 1269 408 1353 442
rect 1223 402 1281 408
rect 227 357 285 391
rect 539 363 597 391
rect 539 357 609 363
rect 827 357 861 402
rect 251 340 333 357
rect 383 340 441 346
rect 143 323 201 329
rect 251 323 395 340
rect 83 289 155 323
rect 189 289 201 323
rect 299 306 395 323
rect 429 306 441 340
rect 539 323 563 357
rect 597 323 609 357
rect 539 317 609 323
rect 803 323 861 357
rect 893 357 939 369
rect 893 323 899 357
rect 933 340 1029 357
rect 1151 340 1209 346
rect 933 323 1163 340
rect 539 306 597 317
rect 383 300 441 306
rect 83 283 201 289
rect 83 170 117 283
rect 515 272 573 306
rect 803 289 837 323
rect 893 311 939 323
rect 995 306 1163 323
rect 1197 306 1209 340
rect 1151 300 1209 306
rect 1319 306 1353 408
rect 1391 391 1449 397
rect 1391 357 1403 391
rect 1437 357 1449 391
rect 1391 351 1449 357
rect 779 278 837 289
rect 779 272 873 278
rect 443 244 549 272
rect 167 238 225 244
rect 383 238 549 244
rect 611 238 827 272
rect 861 238 873 272
rect 167 204 179 238
rect 213 221 237 238
rect 213 204 285 221
rect 383 204 395 238
rect 429 204 477 238
rect 611 221 645 238
rect 815 232 873 238
rect 911 272 969 278
rect 1319 272 1365 306
rect 911 238 923 272
rect 957 255 1125 272
rect 957 238 1245 255
rect 911 232 969 238
rect 1091 221 1245 238
rect 1331 233 1365 272
rect 587 204 645 221
rect 167 198 345 204
rect 383 198 441 204
rect 203 187 345 198
rect 539 187 645 204
rect 695 204 753 210
rect 251 170 345 187
rect 515 170 621 187
rect 695 170 707 204
rect 741 193 957 204
rect 741 187 969 193
rect 741 170 923 187
rect 83 153 141 170
rect 311 153 573 170
rect 695 164 813 170
rect 707 153 813 164
rect 911 153 923 170
rect 957 153 969 187
rect 83 142 213 153
rect 83 136 273 142
rect 311 136 549 153
rect 911 147 969 153
rect 1211 136 1245 221
rect 1325 221 1371 233
rect 1325 187 1331 221
rect 1365 187 1371 221
rect 1325 175 1371 187
rect 107 119 227 136
rect 179 102 227 119
rect 261 102 273 136
rect 215 96 273 102
rect 743 119 801 125
rect 1031 119 1089 125
rect 743 85 755 119
rect 789 85 1043 119
rect 1077 85 1089 119
rect 1211 119 1341 136
rect 1403 125 1437 351
rect 1391 119 1449 125
rect 1211 102 1403 119
rect 1307 85 1403 102
rect 1437 85 1449 119
rect 743 79 801 85
rect 1031 79 1089 85
rect 1391 79 1449 85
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
flabel locali 1091 204 1125 238 0 FreeSans 800 0 0 0 D
port 1 nsew signal input
flabel locali 779 323 813 357 0 FreeSans 800 0 0 0 GATE
port 2 nsew signal input
flabel metal1 29 -17 63 17 0 FreeSans 800 0 0 0 VGND
port 3 nsew ground bidirectional
flabel pwell 29 -17 63 17 0 FreeSans 800 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell 29 527 63 561 0 FreeSans 800 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 800 0 0 0 VPWR
port 6 nsew power bidirectional
flabel locali 35 376 69 410 0 FreeSans 800 0 0 0 Q
port 7 nsew signal output
<< properties >>
string MASKHINTS_NSDM 0 -38 1472 182
string MASKHINTS_PSDM 0 272 1472 582
string MASKHINTS_HVTP 0 250 1472 544
string FIXED_BBOX 0 0 1472 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
<< end >>
