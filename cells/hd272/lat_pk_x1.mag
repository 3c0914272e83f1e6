magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 3074 582
<< pwell >>
rect 0 -17 3036 203
<< scnmos >>
rect 85 47 115 131
rect 301 47 331 131
rect 397 47 427 131
rect 493 47 523 131
rect 589 47 619 131
rect 1412 47 1572 131
rect 1652 47 1812 131
rect 2005 47 2035 157
rect 2677 47 2707 167
rect 2773 47 2803 167
rect 2869 47 2899 131
<< scpmoshvt >>
rect 85 413 115 497
rect 301 413 331 497
rect 397 413 427 497
rect 493 413 523 497
rect 589 413 619 497
rect 812 413 972 497
rect 1052 413 1212 497
rect 2005 297 2035 497
rect 2221 297 2251 497
rect 2324 413 2484 497
<< ndiff >>
rect 27 106 85 131
rect 27 72 35 106
rect 69 72 85 106
rect 27 47 85 72
rect 115 110 173 131
rect 115 76 131 110
rect 165 76 173 110
rect 115 47 173 76
rect 243 110 301 131
rect 243 76 251 110
rect 285 76 301 110
rect 243 47 301 76
rect 331 110 397 131
rect 331 76 347 110
rect 381 76 397 110
rect 331 47 397 76
rect 427 47 493 131
rect 523 110 589 131
rect 523 76 539 110
rect 573 76 589 110
rect 523 47 589 76
rect 619 110 677 131
rect 619 76 635 110
rect 669 76 677 110
rect 1347 110 1412 131
rect 619 47 677 76
rect 1347 76 1355 110
rect 1389 76 1412 110
rect 1347 47 1412 76
rect 1572 110 1652 131
rect 1572 76 1595 110
rect 1629 76 1652 110
rect 1572 47 1652 76
rect 1812 110 1877 131
rect 1812 76 1835 110
rect 1869 76 1877 110
rect 1812 47 1877 76
rect 1947 123 2005 157
rect 1947 89 1955 123
rect 1989 89 2005 123
rect 1947 47 2005 89
rect 2035 123 2093 157
rect 2035 89 2051 123
rect 2085 89 2093 123
rect 2035 47 2093 89
rect 2619 128 2677 167
rect 2619 94 2627 128
rect 2661 94 2677 128
rect 2619 47 2677 94
rect 2707 47 2773 167
rect 2803 131 2853 167
rect 2803 106 2869 131
rect 2803 72 2819 106
rect 2853 72 2869 106
rect 2803 47 2869 72
rect 2899 110 2957 131
rect 2899 76 2915 110
rect 2949 76 2957 110
rect 2899 47 2957 76
<< pdiff >>
rect 27 472 85 497
rect 27 438 35 472
rect 69 438 85 472
rect 27 413 85 438
rect 115 468 173 497
rect 115 434 131 468
rect 165 434 173 468
rect 115 413 173 434
rect 243 468 301 497
rect 243 434 251 468
rect 285 434 301 468
rect 243 413 301 434
rect 331 413 397 497
rect 427 468 493 497
rect 427 434 443 468
rect 477 434 493 468
rect 427 413 493 434
rect 523 413 589 497
rect 619 468 677 497
rect 619 434 635 468
rect 669 434 677 468
rect 619 413 677 434
rect 747 468 812 497
rect 747 434 755 468
rect 789 434 812 468
rect 747 413 812 434
rect 972 468 1052 497
rect 972 434 995 468
rect 1029 434 1052 468
rect 972 413 1052 434
rect 1212 468 1277 497
rect 1212 434 1235 468
rect 1269 434 1277 468
rect 1947 444 2005 497
rect 1212 413 1277 434
rect 1947 410 1955 444
rect 1989 410 2005 444
rect 1947 376 2005 410
rect 1947 342 1955 376
rect 1989 342 2005 376
rect 1947 297 2005 342
rect 2035 444 2093 497
rect 2035 410 2051 444
rect 2085 410 2093 444
rect 2035 376 2093 410
rect 2035 342 2051 376
rect 2085 342 2093 376
rect 2035 297 2093 342
rect 2163 444 2221 497
rect 2163 410 2171 444
rect 2205 410 2221 444
rect 2163 376 2221 410
rect 2163 342 2171 376
rect 2205 342 2221 376
rect 2163 297 2221 342
rect 2251 472 2324 497
rect 2251 438 2267 472
rect 2301 438 2324 472
rect 2251 413 2324 438
rect 2484 468 2549 497
rect 2484 434 2507 468
rect 2541 434 2549 468
rect 2484 413 2549 434
rect 2251 297 2301 413
<< ndiffc >>
rect 35 72 69 106
rect 131 76 165 110
rect 251 76 285 110
rect 347 76 381 110
rect 539 76 573 110
rect 635 76 669 110
rect 1355 76 1389 110
rect 1595 76 1629 110
rect 1835 76 1869 110
rect 1955 89 1989 123
rect 2051 89 2085 123
rect 2627 94 2661 128
rect 2819 72 2853 106
rect 2915 76 2949 110
<< pdiffc >>
rect 35 438 69 472
rect 131 434 165 468
rect 251 434 285 468
rect 443 434 477 468
rect 635 434 669 468
rect 755 434 789 468
rect 995 434 1029 468
rect 1235 434 1269 468
rect 1955 410 1989 444
rect 1955 342 1989 376
rect 2051 410 2085 444
rect 2051 342 2085 376
rect 2171 410 2205 444
rect 2171 342 2205 376
rect 2267 438 2301 472
rect 2507 434 2541 468
<< poly >>
rect 85 497 115 523
rect 301 497 331 523
rect 397 497 427 523
rect 493 497 523 523
rect 589 497 619 523
rect 812 497 972 523
rect 1052 497 1212 523
rect 2005 497 2035 523
rect 2221 497 2251 523
rect 2324 497 2484 523
rect 1705 425 1759 441
rect 85 339 115 413
rect 73 323 127 339
rect 73 289 83 323
rect 117 289 127 323
rect 73 273 127 289
rect 85 131 115 273
rect 301 237 331 413
rect 397 288 427 413
rect 493 288 523 413
rect 385 272 439 288
rect 385 238 395 272
rect 429 238 439 272
rect 289 221 343 237
rect 385 222 439 238
rect 481 272 535 288
rect 481 238 491 272
rect 525 238 535 272
rect 481 222 535 238
rect 289 187 299 221
rect 333 187 343 221
rect 289 171 343 187
rect 301 131 331 171
rect 397 131 427 222
rect 493 131 523 222
rect 589 185 619 413
rect 812 389 972 413
rect 781 387 972 389
rect 1052 387 1212 413
rect 1315 391 1381 401
rect 1315 389 1331 391
rect 781 359 907 387
rect 781 338 811 359
rect 733 321 811 338
rect 685 308 811 321
rect 877 321 907 359
rect 1099 357 1165 387
rect 1099 323 1115 357
rect 1149 323 1165 357
rect 685 305 763 308
rect 673 291 763 305
rect 877 291 979 321
rect 1099 313 1165 323
rect 1285 357 1331 389
rect 1365 357 1381 391
rect 1705 391 1715 425
rect 1749 391 1759 425
rect 1705 375 1759 391
rect 1285 347 1381 357
rect 1285 321 1315 347
rect 673 289 727 291
rect 673 255 683 289
rect 717 255 727 289
rect 673 239 727 255
rect 949 270 979 291
rect 1261 291 1315 321
rect 1585 306 1639 322
rect 1585 304 1595 306
rect 1261 287 1291 291
rect 1237 270 1291 287
rect 949 253 1027 270
rect 1117 257 1291 270
rect 1381 274 1595 304
rect 1117 253 1267 257
rect 949 240 1267 253
rect 997 223 1147 240
rect 1381 236 1411 274
rect 1585 272 1595 274
rect 1629 272 1639 306
rect 1585 256 1639 272
rect 1717 270 1747 375
rect 2324 387 2484 413
rect 2377 357 2431 387
rect 2377 323 2387 357
rect 2421 323 2431 357
rect 2377 307 2431 323
rect 2005 270 2035 297
rect 1333 206 1411 236
rect 1717 240 2035 270
rect 2221 254 2251 297
rect 2761 255 2815 271
rect 1459 221 1525 231
rect 1333 202 1363 206
rect 1309 185 1363 202
rect 589 155 907 185
rect 1189 180 1363 185
rect 589 131 619 155
rect 877 134 907 155
rect 1099 172 1363 180
rect 1459 187 1475 221
rect 1509 187 1525 221
rect 1099 170 1339 172
rect 985 136 1039 152
rect 985 134 995 136
rect 877 104 995 134
rect 985 102 995 104
rect 1029 134 1039 136
rect 1099 136 1115 170
rect 1149 155 1339 170
rect 1459 157 1525 187
rect 1717 157 1747 240
rect 2005 157 2035 240
rect 2209 238 2263 254
rect 2209 204 2219 238
rect 2253 204 2263 238
rect 2761 221 2771 255
rect 2805 221 2815 255
rect 2761 219 2815 221
rect 2209 188 2263 204
rect 2677 205 2815 219
rect 2857 255 2911 271
rect 2857 221 2867 255
rect 2901 221 2911 255
rect 2857 205 2911 221
rect 2677 189 2803 205
rect 2677 167 2707 189
rect 2773 167 2803 189
rect 1149 138 1219 155
rect 1149 136 1165 138
rect 1029 102 1051 134
rect 1099 126 1165 136
rect 1412 131 1572 157
rect 1652 131 1812 157
rect 985 86 1051 102
rect 1021 83 1051 86
rect 1219 85 1285 95
rect 1219 83 1235 85
rect 1021 53 1235 83
rect 1219 51 1235 53
rect 1269 51 1285 85
rect 85 21 115 47
rect 301 21 331 47
rect 397 21 427 47
rect 493 21 523 47
rect 589 21 619 47
rect 1219 41 1285 51
rect 2869 131 2899 205
rect 1412 21 1572 47
rect 1652 21 1812 47
rect 2005 21 2035 47
rect 2677 21 2707 47
rect 2773 21 2803 47
rect 2869 21 2899 47
<< polycont >>
rect 83 289 117 323
rect 395 238 429 272
rect 491 238 525 272
rect 299 187 333 221
rect 1115 323 1149 357
rect 1331 357 1365 391
rect 1715 391 1749 425
rect 683 255 717 289
rect 1595 272 1629 306
rect 2387 323 2421 357
rect 1475 187 1509 221
rect 995 102 1029 136
rect 1115 136 1149 170
rect 2219 204 2253 238
rect 2771 221 2805 255
rect 2867 221 2901 255
rect 1235 51 1269 85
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
rect 1443 527 1501 561
rect 1535 527 1593 561
rect 1627 527 1685 561
rect 1719 527 1777 561
rect 1811 527 1869 561
rect 1903 527 1961 561
rect 1995 527 2053 561
rect 2087 527 2145 561
rect 2179 527 2237 561
rect 2271 527 2329 561
rect 2363 527 2421 561
rect 2455 527 2513 561
rect 2547 527 2605 561
rect 2639 527 2697 561
rect 2731 527 2789 561
rect 2823 527 2881 561
rect 2915 527 2973 561
rect 3007 527 3036 561
rect 35 472 69 527
rect 35 422 69 438
rect 131 468 165 484
rect 131 425 165 434
rect 251 468 285 484
rect 443 468 477 484
rect 635 468 669 484
rect 515 408 539 442
rect 755 468 789 484
rect 995 468 1029 484
rect 1235 468 1269 484
rect 2267 472 2301 527
rect 1955 459 1989 460
rect 515 374 549 408
rect 635 374 717 408
rect 1331 391 1365 407
rect 1699 391 1715 425
rect 1749 391 1765 425
rect 443 357 549 374
rect 83 323 117 339
rect 405 340 549 357
rect 683 340 851 374
rect 1115 357 1149 373
rect 405 323 477 340
rect 1365 357 1451 391
rect 1955 376 1989 410
rect 1331 341 1365 357
rect 1667 342 1955 357
rect 1667 340 1989 342
rect 117 289 227 323
rect 1115 307 1149 323
rect 1595 323 1989 340
rect 2051 444 2085 460
rect 2051 376 2085 410
rect 2171 459 2205 460
rect 2267 422 2301 438
rect 2507 468 2541 484
rect 2171 376 2205 410
rect 2171 326 2205 342
rect 2387 357 2421 373
rect 1595 306 1701 323
rect 2387 307 2421 323
rect 83 273 117 289
rect 395 272 429 288
rect 467 238 491 255
rect 525 238 541 272
rect 717 255 733 289
rect 1355 289 1451 306
rect 1235 272 1451 289
rect 1739 272 1869 289
rect 1019 255 1389 272
rect 1019 238 1269 255
rect 299 221 333 237
rect 395 222 429 238
rect 1475 221 1509 237
rect 1331 204 1475 221
rect 299 171 333 187
rect 467 170 491 204
rect 563 187 741 204
rect 899 187 933 204
rect 563 170 933 187
rect 467 153 501 170
rect 35 106 69 122
rect 35 17 69 72
rect 443 136 501 153
rect 563 136 597 170
rect 707 153 933 170
rect 1259 187 1475 204
rect 995 136 1029 170
rect 131 110 165 119
rect 131 60 165 76
rect 395 126 501 136
rect 251 60 285 76
rect 347 119 501 126
rect 347 110 477 119
rect 381 102 477 110
rect 539 110 597 136
rect 381 85 429 102
rect 347 60 381 76
rect 573 102 597 110
rect 539 60 573 76
rect 1115 170 1149 186
rect 1259 170 1365 187
rect 1259 153 1293 170
rect 1235 119 1293 153
rect 995 86 1029 102
rect 1235 85 1285 119
rect 635 60 669 76
rect 1219 51 1235 85
rect 1269 51 1285 85
rect 1355 60 1389 76
rect 1595 110 1629 272
rect 1667 255 1955 272
rect 1667 238 1773 255
rect 1835 238 1955 255
rect 2771 255 2805 357
rect 2219 238 2253 254
rect 1667 204 1701 238
rect 2771 205 2805 221
rect 2867 205 2901 221
rect 1763 170 1941 204
rect 2219 188 2253 204
rect 1763 119 1797 170
rect 1907 139 1965 170
rect 1907 136 1989 139
rect 1773 85 1797 119
rect 1931 102 1955 136
rect 1595 60 1629 76
rect 1835 60 1869 76
rect 1955 73 1989 89
rect 2051 123 2085 170
rect 2051 73 2085 89
rect 2627 136 2661 144
rect 2627 78 2661 94
rect 2819 106 2853 122
rect 2819 17 2853 72
rect 2915 60 2949 76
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
rect 1443 -17 1501 17
rect 1535 -17 1593 17
rect 1627 -17 1685 17
rect 1719 -17 1777 17
rect 1811 -17 1869 17
rect 1903 -17 1961 17
rect 1995 -17 2053 17
rect 2087 -17 2145 17
rect 2179 -17 2237 17
rect 2271 -17 2329 17
rect 2363 -17 2421 17
rect 2455 -17 2513 17
rect 2547 -17 2605 17
rect 2639 -17 2697 17
rect 2731 -17 2789 17
rect 2823 -17 2881 17
rect 2915 -17 2973 17
rect 3007 -17 3036 17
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
rect 1501 527 1535 561
rect 1593 527 1627 561
rect 1685 527 1719 561
rect 1777 527 1811 561
rect 1869 527 1903 561
rect 1961 527 1995 561
rect 2053 527 2087 561
rect 2145 527 2179 561
rect 2237 527 2271 561
rect 2329 527 2363 561
rect 2421 527 2455 561
rect 2513 527 2547 561
rect 2605 527 2639 561
rect 2697 527 2731 561
rect 2789 527 2823 561
rect 2881 527 2915 561
rect 2973 527 3007 561
rect 131 391 165 425
rect 251 434 285 442
rect 251 408 285 434
rect 443 434 477 442
rect 443 408 477 434
rect 539 408 573 442
rect 635 434 669 442
rect 635 408 669 434
rect 755 434 789 452
rect 755 418 789 434
rect 995 434 1029 442
rect 995 408 1029 434
rect 1235 434 1269 452
rect 1235 418 1269 434
rect 1955 444 1989 459
rect 1955 425 1989 444
rect 1715 391 1749 425
rect 371 323 405 357
rect 851 340 885 374
rect 1115 323 1149 357
rect 1451 357 1485 391
rect 227 289 261 323
rect 2051 342 2085 357
rect 2051 323 2085 342
rect 2171 444 2205 459
rect 2171 425 2205 444
rect 2507 434 2541 442
rect 2507 408 2541 434
rect 2387 323 2421 357
rect 2771 357 2805 391
rect 467 272 501 289
rect 467 255 491 272
rect 491 255 501 272
rect 659 255 683 289
rect 683 255 693 289
rect 1019 272 1053 306
rect 1451 272 1485 306
rect 299 187 333 221
rect 899 204 933 238
rect 491 170 525 204
rect 131 119 165 153
rect 995 170 1029 204
rect 1475 187 1509 204
rect 251 110 285 136
rect 251 102 285 110
rect 635 110 669 136
rect 635 102 669 110
rect 1475 170 1509 187
rect 1115 102 1149 136
rect 1355 110 1389 126
rect 1355 92 1389 110
rect 1955 238 1989 272
rect 2219 204 2253 238
rect 2771 221 2805 255
rect 2867 255 2901 289
rect 1667 170 1701 204
rect 2051 170 2085 204
rect 1739 85 1773 119
rect 1835 110 1869 126
rect 1835 92 1869 110
rect 1955 123 1989 136
rect 1955 102 1989 123
rect 2627 128 2661 136
rect 2627 102 2661 128
rect 2915 110 2949 136
rect 2915 102 2949 110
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
rect 1501 -17 1535 17
rect 1593 -17 1627 17
rect 1685 -17 1719 17
rect 1777 -17 1811 17
rect 1869 -17 1903 17
rect 1961 -17 1995 17
rect 2053 -17 2087 17
rect 2145 -17 2179 17
rect 2237 -17 2271 17
rect 2329 -17 2363 17
rect 2421 -17 2455 17
rect 2513 -17 2547 17
rect 2605 -17 2639 17
rect 2697 -17 2731 17
rect 2789 -17 2823 17
rect 2881 -17 2915 17
rect 2973 -17 3007 17
<< metal1 >>
rect 0 561 3036 592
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
rect 1443 527 1501 561
rect 1535 527 1593 561
rect 1627 527 1685 561
rect 1719 527 1777 561
rect 1811 527 1869 561
rect 1903 527 1961 561
rect 1995 527 2053 561
rect 2087 527 2145 561
rect 2179 527 2237 561
rect 2271 527 2329 561
rect 2363 527 2421 561
rect 2455 527 2513 561
rect 2547 527 2605 561
rect 2639 527 2697 561
rect 2731 527 2789 561
rect 2823 527 2881 561
rect 2915 527 2973 561
rect 3007 527 3036 561
rect 0 496 3036 527
rect 239 442 297 448
rect 119 425 177 431
rect 119 391 131 425
rect 165 391 177 425
rect 239 408 251 442
rect 285 408 297 442
rect 431 442 489 448
rect 533 442 579 454
rect 749 452 795 464
rect 623 442 681 448
rect 431 408 443 442
rect 477 408 501 442
rect 239 402 333 408
rect 431 402 501 408
rect 119 385 177 391
rect 131 357 177 385
rect 251 374 333 402
rect 299 363 357 374
rect 299 357 417 363
rect 131 323 189 357
rect 299 340 371 357
rect 155 204 189 323
rect 221 323 267 335
rect 323 323 371 340
rect 405 323 417 357
rect 467 357 501 402
rect 533 408 539 442
rect 573 408 635 442
rect 669 408 681 442
rect 533 396 579 408
rect 623 402 681 408
rect 749 418 755 452
rect 789 418 795 452
rect 1229 452 1275 464
rect 983 442 1041 448
rect 635 357 717 374
rect 467 323 717 357
rect 221 289 227 323
rect 261 306 267 323
rect 359 317 417 323
rect 261 289 285 306
rect 455 289 513 295
rect 221 277 467 289
rect 227 272 467 277
rect 251 255 467 272
rect 501 255 513 289
rect 647 289 717 323
rect 647 255 659 289
rect 693 255 717 289
rect 455 249 513 255
rect 287 221 345 227
rect 635 221 717 255
rect 251 204 299 221
rect 131 187 299 204
rect 333 187 345 221
rect 515 210 669 221
rect 131 181 345 187
rect 479 204 669 210
rect 131 170 285 181
rect 479 170 491 204
rect 525 187 669 204
rect 525 170 549 187
rect 131 159 177 170
rect 479 164 537 170
rect 119 153 177 159
rect 119 119 131 153
rect 165 119 177 153
rect 119 113 177 119
rect 239 136 297 142
rect 623 136 681 142
rect 239 102 251 136
rect 285 102 635 136
rect 669 102 681 136
rect 239 96 297 102
rect 623 96 681 102
rect 749 48 795 418
rect 971 408 995 442
rect 1029 408 1041 442
rect 971 402 1041 408
rect 1229 418 1235 452
rect 1269 418 1275 452
rect 971 391 1005 402
rect 845 374 891 386
rect 845 340 851 374
rect 885 340 891 374
rect 947 357 1005 391
rect 1103 357 1161 363
rect 947 340 981 357
rect 1103 340 1115 357
rect 845 328 891 340
rect 845 323 885 328
rect 827 289 885 323
rect 923 306 981 340
rect 1091 323 1115 340
rect 1149 323 1161 357
rect 1013 306 1059 318
rect 827 153 861 289
rect 923 272 1019 306
rect 1053 272 1059 306
rect 923 250 957 272
rect 1013 260 1059 272
rect 1091 317 1161 323
rect 1091 306 1149 317
rect 893 238 957 250
rect 893 204 899 238
rect 933 204 957 238
rect 1091 221 1125 306
rect 989 204 1035 216
rect 1067 204 1125 221
rect 893 192 939 204
rect 989 170 995 204
rect 1029 187 1125 204
rect 1029 170 1101 187
rect 989 158 1035 170
rect 827 119 957 153
rect 1103 136 1161 142
rect 1103 119 1115 136
rect 923 102 1115 119
rect 1149 102 1161 136
rect 923 96 1161 102
rect 923 85 1149 96
rect 1229 48 1275 418
rect 1349 126 1395 496
rect 1703 425 1761 431
rect 1667 408 1715 425
rect 1439 391 1497 397
rect 1595 391 1715 408
rect 1749 391 1761 425
rect 1439 357 1451 391
rect 1485 385 1761 391
rect 1485 374 1701 385
rect 1485 357 1629 374
rect 1439 351 1497 357
rect 1439 306 1497 312
rect 1439 272 1451 306
rect 1485 289 1701 306
rect 1485 272 1749 289
rect 1439 266 1497 272
rect 1667 255 1797 272
rect 1715 238 1797 255
rect 1463 204 1521 210
rect 1655 204 1713 210
rect 1463 170 1475 204
rect 1509 170 1667 204
rect 1701 170 1713 204
rect 1463 164 1521 170
rect 1655 164 1713 170
rect 1349 92 1355 126
rect 1389 92 1395 126
rect 1763 125 1797 238
rect 1349 80 1395 92
rect 1727 119 1797 125
rect 1727 85 1739 119
rect 1773 85 1797 119
rect 1829 126 1875 496
rect 1943 459 2001 465
rect 2159 459 2217 465
rect 1943 425 1955 459
rect 1989 425 2171 459
rect 2205 425 2217 459
rect 1943 419 2001 425
rect 2159 419 2217 425
rect 2495 442 2553 448
rect 2495 408 2507 442
rect 2541 425 2553 442
rect 2541 408 2565 425
rect 2495 402 2661 408
rect 2507 391 2661 402
rect 2759 391 2817 397
rect 2531 374 2771 391
rect 2039 357 2097 363
rect 2375 357 2433 363
rect 2627 357 2771 374
rect 2805 357 2817 391
rect 2039 323 2051 357
rect 2085 323 2097 357
rect 2363 323 2387 357
rect 2421 323 2433 357
rect 2759 351 2817 357
rect 2039 317 2097 323
rect 2039 289 2085 317
rect 1979 278 2085 289
rect 1943 272 2085 278
rect 2315 289 2433 323
rect 2675 306 2901 323
rect 2651 295 2901 306
rect 2651 289 2913 295
rect 2315 272 2709 289
rect 1943 238 1955 272
rect 1989 255 2085 272
rect 2267 255 2685 272
rect 2759 255 2817 261
rect 1989 238 2013 255
rect 1943 232 2001 238
rect 2051 210 2085 255
rect 2219 244 2349 255
rect 2207 238 2349 244
rect 2039 204 2097 210
rect 2039 170 2051 204
rect 2085 170 2097 204
rect 2207 204 2219 238
rect 2253 221 2301 238
rect 2759 221 2771 255
rect 2805 221 2817 255
rect 2855 255 2867 289
rect 2901 255 2913 289
rect 2855 249 2913 255
rect 2253 204 2265 221
rect 2759 215 2829 221
rect 2207 198 2265 204
rect 2771 204 2829 215
rect 2771 187 2901 204
rect 2795 170 2901 187
rect 2039 164 2097 170
rect 2867 153 2901 170
rect 2867 142 2925 153
rect 1829 92 1835 126
rect 1869 92 1875 126
rect 1943 136 2001 142
rect 2615 136 2673 142
rect 1943 102 1955 136
rect 1989 102 2627 136
rect 2661 102 2673 136
rect 2867 136 2961 142
rect 2867 119 2915 136
rect 2891 102 2915 119
rect 2949 102 2961 136
rect 1943 96 2001 102
rect 2615 96 2673 102
rect 2903 96 2961 102
rect 1727 79 1785 85
rect 1829 80 1875 92
rect 0 17 3036 48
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
rect 1443 -17 1501 17
rect 1535 -17 1593 17
rect 1627 -17 1685 17
rect 1719 -17 1777 17
rect 1811 -17 1869 17
rect 1903 -17 1961 17
rect 1995 -17 2053 17
rect 2087 -17 2145 17
rect 2179 -17 2237 17
rect 2271 -17 2329 17
rect 2363 -17 2421 17
rect 2455 -17 2513 17
rect 2547 -17 2605 17
rect 2639 -17 2697 17
rect 2731 -17 2789 17
rect 2823 -17 2881 17
rect 2915 -17 2973 17
rect 3007 -17 3036 17
rect 0 -48 3036 -17
<< labels >>
flabel locali 395 238 429 272 0 FreeSans 800 0 0 0 D
port 1 nsew signal input
flabel locali 83 289 117 323 0 FreeSans 800 0 0 0 GATE
port 2 nsew signal input
flabel viali 2219 204 2253 238 0 FreeSans 800 0 0 0 SLEEP
port 3 nsew signal input
flabel metal1 29 -17 63 17 0 FreeSans 800 0 0 0 VGND
port 4 nsew ground bidirectional
flabel pwell 29 -17 63 17 0 FreeSans 800 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell 29 527 63 561 0 FreeSans 800 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 800 0 0 0 VPWR
port 7 nsew power bidirectional
flabel locali 2051 376 2085 410 0 FreeSans 800 0 0 0 Q
port 8 nsew signal output
<< properties >>
string MASKHINTS_NSDM 0 -38 3036 192
string MASKHINTS_PSDM 0 272 3036 582
string MASKHINTS_HVTP 0 250 3036 544
string FIXED_BBOX 0 0 3036 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
<< end >>
