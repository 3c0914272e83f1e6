magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 1970 582
<< pwell >>
rect 0 -17 1932 203
<< scnmos >>
rect 85 47 115 131
rect 181 47 211 131
rect 397 47 427 131
rect 493 47 523 131
rect 709 47 739 131
rect 1141 47 1171 131
rect 1237 47 1267 131
rect 1369 47 1399 131
rect 1621 47 1651 131
rect 1717 47 1747 131
rect 1813 47 1843 157
<< scpmoshvt >>
rect 85 413 115 497
rect 181 369 211 497
rect 397 413 427 497
rect 493 413 523 497
rect 925 297 955 497
rect 1141 413 1171 497
rect 1237 413 1267 497
rect 1369 377 1399 497
rect 1621 413 1651 497
rect 1717 413 1747 497
rect 1813 297 1843 497
<< ndiff >>
rect 1763 131 1813 157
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
rect 427 110 493 131
rect 427 76 443 110
rect 477 76 493 110
rect 427 47 493 76
rect 523 110 581 131
rect 523 76 539 110
rect 573 76 581 110
rect 523 47 581 76
rect 651 110 709 131
rect 651 76 659 110
rect 693 76 709 110
rect 651 47 709 76
rect 739 110 797 131
rect 739 76 755 110
rect 789 76 797 110
rect 739 47 797 76
rect 1083 110 1141 131
rect 1083 76 1091 110
rect 1125 76 1141 110
rect 1083 47 1141 76
rect 1171 106 1237 131
rect 1171 72 1187 106
rect 1221 72 1237 106
rect 1171 47 1237 72
rect 1267 110 1369 131
rect 1267 76 1283 110
rect 1317 76 1369 110
rect 1267 47 1369 76
rect 1399 110 1493 131
rect 1399 76 1451 110
rect 1485 76 1493 110
rect 1399 47 1493 76
rect 1563 110 1621 131
rect 1563 76 1571 110
rect 1605 76 1621 110
rect 1563 47 1621 76
rect 1651 47 1717 131
rect 1747 106 1813 131
rect 1747 72 1763 106
rect 1797 72 1813 106
rect 1747 47 1813 72
rect 1843 123 1901 157
rect 1843 89 1859 123
rect 1893 89 1901 123
rect 1843 47 1901 89
<< pdiff >>
rect 27 468 85 497
rect 27 434 35 468
rect 69 434 85 468
rect 27 413 85 434
rect 115 472 181 497
rect 115 438 131 472
rect 165 438 181 472
rect 115 413 181 438
rect 131 369 181 413
rect 211 446 269 497
rect 211 412 227 446
rect 261 412 269 446
rect 339 468 397 497
rect 339 434 347 468
rect 381 434 397 468
rect 339 413 397 434
rect 427 468 493 497
rect 427 434 443 468
rect 477 434 493 468
rect 427 413 493 434
rect 523 468 581 497
rect 523 434 539 468
rect 573 434 581 468
rect 523 413 581 434
rect 867 444 925 497
rect 211 369 269 412
rect 867 410 875 444
rect 909 410 925 444
rect 867 376 925 410
rect 867 342 875 376
rect 909 342 925 376
rect 867 297 925 342
rect 955 444 1013 497
rect 955 410 971 444
rect 1005 410 1013 444
rect 1083 468 1141 497
rect 1083 434 1091 468
rect 1125 434 1141 468
rect 1083 413 1141 434
rect 1171 472 1237 497
rect 1171 438 1187 472
rect 1221 438 1237 472
rect 1171 413 1237 438
rect 1267 468 1369 497
rect 1267 434 1283 468
rect 1317 434 1369 468
rect 1267 413 1369 434
rect 955 376 1013 410
rect 955 342 971 376
rect 1005 342 1013 376
rect 955 297 1013 342
rect 1319 377 1369 413
rect 1399 450 1493 497
rect 1399 416 1451 450
rect 1485 416 1493 450
rect 1399 377 1493 416
rect 1563 472 1621 497
rect 1563 438 1571 472
rect 1605 438 1621 472
rect 1563 413 1621 438
rect 1651 468 1717 497
rect 1651 434 1667 468
rect 1701 434 1717 468
rect 1651 413 1717 434
rect 1747 472 1813 497
rect 1747 438 1763 472
rect 1797 438 1813 472
rect 1747 413 1813 438
rect 1763 297 1813 413
rect 1843 444 1901 497
rect 1843 410 1859 444
rect 1893 410 1901 444
rect 1843 376 1901 410
rect 1843 342 1859 376
rect 1893 342 1901 376
rect 1843 297 1901 342
<< ndiffc >>
rect 35 76 69 110
rect 131 72 165 106
rect 227 76 261 110
rect 347 76 381 110
rect 443 76 477 110
rect 539 76 573 110
rect 659 76 693 110
rect 755 76 789 110
rect 1091 76 1125 110
rect 1187 72 1221 106
rect 1283 76 1317 110
rect 1451 76 1485 110
rect 1571 76 1605 110
rect 1763 72 1797 106
rect 1859 89 1893 123
<< pdiffc >>
rect 35 434 69 468
rect 131 438 165 472
rect 227 412 261 446
rect 347 434 381 468
rect 443 434 477 468
rect 539 434 573 468
rect 875 410 909 444
rect 875 342 909 376
rect 971 410 1005 444
rect 1091 434 1125 468
rect 1187 438 1221 472
rect 1283 434 1317 468
rect 971 342 1005 376
rect 1451 416 1485 450
rect 1571 438 1605 472
rect 1667 434 1701 468
rect 1763 438 1797 472
rect 1859 410 1893 444
rect 1859 342 1893 376
<< poly >>
rect 85 497 115 523
rect 181 497 211 523
rect 397 497 427 523
rect 493 497 523 523
rect 925 497 955 523
rect 1141 497 1171 523
rect 1237 497 1267 523
rect 1369 497 1399 523
rect 1621 497 1651 523
rect 1717 497 1747 523
rect 1813 497 1843 523
rect 85 271 115 413
rect 73 255 127 271
rect 73 221 83 255
rect 117 221 127 255
rect 181 237 211 369
rect 397 305 427 413
rect 385 289 439 305
rect 385 255 395 289
rect 429 255 439 289
rect 385 239 439 255
rect 493 254 523 413
rect 697 289 751 305
rect 697 255 707 289
rect 741 255 751 289
rect 925 270 955 297
rect 73 205 127 221
rect 169 221 223 237
rect 85 131 115 205
rect 169 187 179 221
rect 213 187 223 221
rect 169 171 223 187
rect 181 131 211 171
rect 397 131 427 239
rect 481 238 535 254
rect 697 239 751 255
rect 901 254 955 270
rect 889 240 955 254
rect 481 204 491 238
rect 525 204 535 238
rect 481 188 535 204
rect 493 131 523 188
rect 709 131 739 239
rect 889 238 943 240
rect 889 204 899 238
rect 933 204 943 238
rect 1141 237 1171 413
rect 1237 356 1267 413
rect 1225 340 1279 356
rect 1369 355 1399 377
rect 1225 306 1235 340
rect 1269 306 1279 340
rect 1225 290 1279 306
rect 1357 325 1399 355
rect 1357 305 1387 325
rect 1621 322 1651 413
rect 889 188 943 204
rect 1129 221 1183 237
rect 1129 187 1139 221
rect 1173 187 1183 221
rect 1129 171 1183 187
rect 1141 131 1171 171
rect 1237 131 1267 290
rect 1321 289 1387 305
rect 1321 255 1331 289
rect 1365 257 1387 289
rect 1609 306 1663 322
rect 1609 272 1619 306
rect 1653 272 1663 306
rect 1365 255 1375 257
rect 1609 256 1663 272
rect 1321 239 1375 255
rect 1441 221 1495 237
rect 1441 219 1451 221
rect 1429 187 1451 219
rect 1485 187 1495 221
rect 1429 185 1495 187
rect 1369 171 1495 185
rect 1369 155 1459 171
rect 1369 131 1399 155
rect 1621 131 1651 256
rect 1717 254 1747 413
rect 1813 254 1843 297
rect 1705 238 1759 254
rect 1705 204 1715 238
rect 1749 204 1759 238
rect 1705 188 1759 204
rect 1801 238 1855 254
rect 1801 204 1811 238
rect 1845 204 1855 238
rect 1801 188 1855 204
rect 1717 131 1747 188
rect 1813 157 1843 188
rect 85 21 115 47
rect 181 21 211 47
rect 397 21 427 47
rect 493 21 523 47
rect 709 21 739 47
rect 1141 21 1171 47
rect 1237 21 1267 47
rect 1369 21 1399 47
rect 1621 21 1651 47
rect 1717 21 1747 47
rect 1813 21 1843 47
<< polycont >>
rect 83 221 117 255
rect 395 255 429 289
rect 707 255 741 289
rect 179 187 213 221
rect 491 204 525 238
rect 899 204 933 238
rect 1235 306 1269 340
rect 1139 187 1173 221
rect 1331 255 1365 289
rect 1619 272 1653 306
rect 1451 187 1485 221
rect 1715 204 1749 238
rect 1811 204 1845 238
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
rect 1903 527 1932 561
rect 35 468 69 484
rect 131 472 165 527
rect 347 468 381 484
rect 131 422 165 438
rect 227 446 261 462
rect 443 468 477 484
rect 539 468 573 484
rect 347 408 371 434
rect 443 408 467 434
rect 1091 468 1125 484
rect 875 444 909 460
rect 323 357 501 374
rect 539 357 573 434
rect 179 340 573 357
rect 683 374 717 408
rect 875 376 909 410
rect 683 340 741 374
rect 827 342 875 357
rect 827 340 909 342
rect 213 323 357 340
rect 467 323 573 340
rect 707 323 909 340
rect 971 444 1005 460
rect 971 376 1005 410
rect 1187 472 1221 527
rect 1187 422 1221 438
rect 1283 468 1317 484
rect 1571 472 1605 527
rect 1451 450 1485 466
rect 1571 422 1605 438
rect 1667 468 1701 484
rect 1763 472 1797 527
rect 1763 422 1797 438
rect 1859 444 1893 460
rect 1859 408 1893 410
rect 1367 357 1401 374
rect 1005 342 1053 357
rect 971 340 1053 342
rect 1235 340 1269 356
rect 707 306 861 323
rect 971 306 1235 340
rect 1367 323 1461 357
rect 1859 326 1893 342
rect 395 289 429 305
rect 707 289 757 306
rect 83 255 117 271
rect 83 205 117 221
rect 179 221 213 237
rect 179 171 213 187
rect 275 170 309 255
rect 395 239 429 255
rect 691 255 707 289
rect 741 255 757 289
rect 491 238 525 255
rect 899 238 933 254
rect 467 204 491 238
rect 803 221 899 238
rect 501 188 525 204
rect 563 187 587 221
rect 683 204 899 221
rect 683 187 837 204
rect 899 188 933 204
rect 251 136 309 170
rect 563 136 597 187
rect 683 170 717 187
rect 35 60 69 76
rect 131 106 165 122
rect 131 17 165 72
rect 227 110 285 136
rect 261 102 285 110
rect 227 60 261 76
rect 347 60 381 76
rect 443 119 477 126
rect 443 60 477 76
rect 539 110 597 136
rect 573 102 597 110
rect 659 136 717 170
rect 539 60 573 76
rect 659 60 693 76
rect 755 119 789 126
rect 971 119 1005 306
rect 1235 290 1269 306
rect 1427 289 1461 323
rect 1619 306 1653 322
rect 1307 255 1331 289
rect 1365 255 1381 289
rect 1427 255 1485 289
rect 1557 272 1619 306
rect 1619 256 1653 272
rect 1139 221 1173 237
rect 1307 204 1341 255
rect 1139 171 1173 187
rect 1283 170 1341 204
rect 1451 221 1485 255
rect 1715 238 1749 254
rect 1715 188 1749 204
rect 1811 188 1845 204
rect 1451 171 1485 187
rect 755 110 1005 119
rect 789 85 1005 110
rect 1091 119 1125 126
rect 755 60 789 76
rect 1091 60 1125 76
rect 1187 106 1221 122
rect 1187 17 1221 72
rect 1283 110 1317 170
rect 1283 60 1317 76
rect 1451 60 1485 76
rect 1571 60 1605 76
rect 1763 106 1797 122
rect 1859 73 1893 89
rect 1763 17 1797 72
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
rect 1903 -17 1932 17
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
rect 35 434 69 442
rect 35 408 69 434
rect 227 412 261 425
rect 227 391 261 412
rect 371 434 381 442
rect 381 434 405 442
rect 371 408 405 434
rect 467 434 477 442
rect 477 434 501 442
rect 467 408 501 434
rect 683 408 717 442
rect 179 306 213 340
rect 1091 434 1125 442
rect 1091 408 1125 434
rect 1283 434 1317 442
rect 1283 408 1317 434
rect 1451 416 1485 425
rect 1667 434 1701 442
rect 1367 374 1401 408
rect 1451 391 1485 416
rect 1667 408 1701 434
rect 1859 376 1893 408
rect 1859 374 1893 376
rect 275 255 309 289
rect 179 187 213 221
rect 395 255 429 289
rect 491 255 525 289
rect 467 170 501 204
rect 587 187 621 221
rect 35 110 69 136
rect 35 102 69 110
rect 347 110 381 136
rect 347 102 381 110
rect 443 110 477 119
rect 443 85 477 110
rect 659 110 693 136
rect 659 102 693 110
rect 1523 272 1557 306
rect 1139 187 1173 221
rect 1691 204 1715 238
rect 1715 204 1725 238
rect 1811 238 1845 255
rect 1811 221 1845 238
rect 1091 110 1125 119
rect 1091 85 1125 110
rect 1451 110 1485 136
rect 1451 102 1485 110
rect 1571 110 1605 136
rect 1859 123 1893 153
rect 1571 102 1605 110
rect 1859 119 1893 123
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
<< metal1 >>
rect 0 561 1932 592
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
rect 1903 527 1932 561
rect 0 496 1932 527
rect 23 442 81 448
rect 23 408 35 442
rect 69 408 81 442
rect 359 442 417 448
rect 23 402 81 408
rect 35 374 81 402
rect 215 425 273 431
rect 215 391 227 425
rect 261 391 285 425
rect 359 408 371 442
rect 405 408 417 442
rect 359 402 417 408
rect 455 442 513 448
rect 671 442 729 448
rect 1079 442 1137 448
rect 455 408 467 442
rect 501 408 683 442
rect 717 408 729 442
rect 1019 425 1091 442
rect 455 402 513 408
rect 671 402 729 408
rect 923 408 1091 425
rect 1125 408 1137 442
rect 923 402 1137 408
rect 1271 442 1329 448
rect 1271 408 1283 442
rect 1317 408 1329 442
rect 1655 442 1713 448
rect 1439 425 1497 431
rect 1361 408 1407 420
rect 1271 402 1367 408
rect 215 385 285 391
rect 35 357 93 374
rect 35 352 213 357
rect 35 340 219 352
rect 59 323 179 340
rect 173 306 179 323
rect 213 306 219 340
rect 251 340 285 385
rect 371 357 405 402
rect 923 391 1053 402
rect 779 374 957 391
rect 1283 374 1367 402
rect 1401 374 1407 408
rect 1439 391 1451 425
rect 1485 408 1497 425
rect 1655 408 1667 442
rect 1701 408 1725 442
rect 1853 408 1899 420
rect 1485 391 1605 408
rect 1655 402 1749 408
rect 1439 385 1605 391
rect 1451 374 1605 385
rect 1691 391 1749 402
rect 1691 374 1797 391
rect 1853 374 1859 408
rect 1893 391 1899 408
rect 1893 374 1917 391
rect 443 357 549 374
rect 731 357 957 374
rect 1361 362 1407 374
rect 371 340 813 357
rect 1571 340 1653 374
rect 1715 357 1821 374
rect 1853 362 1917 374
rect 1859 357 1917 362
rect 1763 340 1821 357
rect 251 306 309 340
rect 371 323 477 340
rect 515 323 765 340
rect 851 306 1341 323
rect 1511 306 1569 312
rect 173 294 219 306
rect 263 295 309 306
rect 263 289 321 295
rect 383 289 441 295
rect 263 255 275 289
rect 309 255 395 289
rect 429 255 441 289
rect 263 249 321 255
rect 383 249 441 255
rect 479 289 537 295
rect 827 289 1523 306
rect 479 255 491 289
rect 525 272 885 289
rect 1307 272 1523 289
rect 1557 272 1569 306
rect 525 255 861 272
rect 1511 266 1569 272
rect 479 249 537 255
rect 1619 244 1653 340
rect 1787 323 1821 340
rect 1787 289 1845 323
rect 1805 267 1845 289
rect 1805 255 1851 267
rect 1619 238 1737 244
rect 167 221 225 227
rect 575 221 633 227
rect 1127 221 1185 227
rect 167 187 179 221
rect 213 204 309 221
rect 455 204 513 210
rect 213 187 467 204
rect 167 181 225 187
rect 275 170 467 187
rect 501 170 513 204
rect 575 187 587 221
rect 621 187 765 221
rect 1127 187 1139 221
rect 1173 204 1185 221
rect 1475 204 1691 238
rect 1725 204 1737 238
rect 1173 187 1221 204
rect 575 181 633 187
rect 455 164 513 170
rect 731 170 885 187
rect 1127 181 1341 187
rect 1139 170 1341 181
rect 731 153 933 170
rect 1187 153 1341 170
rect 1475 153 1509 204
rect 1679 198 1737 204
rect 1787 221 1811 255
rect 1845 221 1851 255
rect 1787 209 1851 221
rect 1787 170 1821 209
rect 1763 153 1821 170
rect 1883 165 1917 357
rect 563 148 693 153
rect 23 136 81 142
rect 335 136 393 142
rect 23 102 35 136
rect 69 102 347 136
rect 381 102 393 136
rect 563 136 699 148
rect 851 136 1005 153
rect 23 96 81 102
rect 335 96 393 102
rect 431 119 489 125
rect 563 119 659 136
rect 431 85 443 119
rect 477 85 597 119
rect 653 102 659 119
rect 693 102 699 136
rect 899 119 1005 136
rect 1307 136 1509 153
rect 1571 142 1821 153
rect 1079 119 1137 125
rect 1307 119 1451 136
rect 653 90 699 102
rect 971 85 1091 119
rect 1125 85 1137 119
rect 1439 102 1451 119
rect 1485 119 1509 136
rect 1559 136 1821 142
rect 1853 153 1917 165
rect 1485 102 1497 119
rect 1439 96 1497 102
rect 1559 102 1571 136
rect 1605 119 1797 136
rect 1853 119 1859 153
rect 1893 119 1917 153
rect 1605 102 1617 119
rect 1853 107 1899 119
rect 1559 96 1617 102
rect 431 79 489 85
rect 1079 79 1137 85
rect 0 17 1932 48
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
rect 1903 -17 1932 17
rect 0 -48 1932 -17
<< labels >>
flabel viali 179 187 213 221 0 FreeSans 800 0 0 0 CLK
port 1 nsew signal input
flabel locali 83 221 117 255 0 FreeSans 800 0 0 0 GATE
port 2 nsew signal input
flabel metal1 29 -17 63 17 0 FreeSans 800 0 0 0 VGND
port 3 nsew ground bidirectional
flabel pwell 29 -17 63 17 0 FreeSans 800 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell 29 527 63 561 0 FreeSans 800 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 800 0 0 0 VPWR
port 6 nsew power bidirectional
flabel locali 1859 376 1893 410 0 FreeSans 800 0 0 0 GCLK
port 7 nsew signal output
<< properties >>
string MASKHINTS_NSDM 0 -38 1932 182
string MASKHINTS_PSDM 0 272 1932 582
string MASKHINTS_HVTP 0 250 1932 544
string FIXED_BBOX 0 0 1932 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
<< end >>
