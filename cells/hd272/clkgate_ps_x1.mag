magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 2522 582
<< pwell >>
rect 0 -17 2484 203
<< scnmos >>
rect 85 47 115 131
rect 181 47 211 131
rect 277 47 307 131
rect 373 47 403 131
rect 589 47 619 157
rect 685 47 715 157
rect 781 47 811 131
rect 877 47 907 131
rect 1093 47 1123 131
rect 1189 47 1219 131
rect 1405 47 1435 131
rect 1501 47 1531 131
rect 1717 47 1747 131
rect 1813 47 1843 131
rect 1909 47 1939 131
rect 2005 47 2035 131
rect 2221 47 2251 131
rect 2317 47 2347 131
<< scpmoshvt >>
rect 85 413 115 497
rect 181 413 211 497
rect 277 413 307 497
rect 373 413 403 497
rect 589 297 619 497
rect 685 297 715 497
rect 781 413 811 497
rect 877 413 907 497
rect 1093 369 1123 497
rect 1189 369 1219 497
rect 1405 413 1435 497
rect 1501 413 1531 497
rect 1717 413 1747 497
rect 1813 413 1843 497
rect 1909 369 1939 497
rect 2005 369 2035 497
rect 2221 369 2251 497
rect 2317 369 2347 497
<< ndiff >>
rect 27 110 85 131
rect 27 76 35 110
rect 69 76 85 110
rect 27 47 85 76
rect 115 47 181 131
rect 211 47 277 131
rect 307 47 373 131
rect 403 106 461 131
rect 403 72 419 106
rect 453 72 461 106
rect 403 47 461 72
rect 531 123 589 157
rect 531 89 539 123
rect 573 89 589 123
rect 531 47 589 89
rect 619 47 685 157
rect 715 131 765 157
rect 715 106 781 131
rect 715 72 731 106
rect 765 72 781 106
rect 715 47 781 72
rect 811 47 877 131
rect 907 110 965 131
rect 907 76 923 110
rect 957 76 965 110
rect 907 47 965 76
rect 1035 106 1093 131
rect 1035 72 1043 106
rect 1077 72 1093 106
rect 1035 47 1093 72
rect 1123 47 1189 131
rect 1219 110 1277 131
rect 1219 76 1235 110
rect 1269 76 1277 110
rect 1219 47 1277 76
rect 1347 106 1405 131
rect 1347 72 1355 106
rect 1389 72 1405 106
rect 1347 47 1405 72
rect 1435 47 1501 131
rect 1531 110 1589 131
rect 1531 76 1547 110
rect 1581 76 1589 110
rect 1531 47 1589 76
rect 1659 110 1717 131
rect 1659 76 1667 110
rect 1701 76 1717 110
rect 1659 47 1717 76
rect 1747 47 1813 131
rect 1843 110 1909 131
rect 1843 76 1859 110
rect 1893 76 1909 110
rect 1843 47 1909 76
rect 1939 47 2005 131
rect 2035 110 2093 131
rect 2035 76 2051 110
rect 2085 76 2093 110
rect 2035 47 2093 76
rect 2163 110 2221 131
rect 2163 76 2171 110
rect 2205 76 2221 110
rect 2163 47 2221 76
rect 2251 47 2317 131
rect 2347 106 2405 131
rect 2347 72 2363 106
rect 2397 72 2405 106
rect 2347 47 2405 72
<< pdiff >>
rect 27 472 85 497
rect 27 438 35 472
rect 69 438 85 472
rect 27 413 85 438
rect 115 413 181 497
rect 211 468 277 497
rect 211 434 227 468
rect 261 434 277 468
rect 211 413 277 434
rect 307 413 373 497
rect 403 472 461 497
rect 403 438 419 472
rect 453 438 461 472
rect 403 413 461 438
rect 531 444 589 497
rect 531 410 539 444
rect 573 410 589 444
rect 531 376 589 410
rect 531 342 539 376
rect 573 342 589 376
rect 531 297 589 342
rect 619 297 685 497
rect 715 472 781 497
rect 715 438 731 472
rect 765 438 781 472
rect 715 413 781 438
rect 811 413 877 497
rect 907 468 965 497
rect 907 434 923 468
rect 957 434 965 468
rect 907 413 965 434
rect 1035 484 1093 497
rect 1035 450 1043 484
rect 1077 450 1093 484
rect 1035 416 1093 450
rect 715 297 765 413
rect 1035 382 1043 416
rect 1077 382 1093 416
rect 1035 369 1093 382
rect 1123 369 1189 497
rect 1219 446 1277 497
rect 1219 412 1235 446
rect 1269 412 1277 446
rect 1347 472 1405 497
rect 1347 438 1355 472
rect 1389 438 1405 472
rect 1347 413 1405 438
rect 1435 413 1501 497
rect 1531 468 1589 497
rect 1531 434 1547 468
rect 1581 434 1589 468
rect 1531 413 1589 434
rect 1659 468 1717 497
rect 1659 434 1667 468
rect 1701 434 1717 468
rect 1659 413 1717 434
rect 1747 413 1813 497
rect 1843 468 1909 497
rect 1843 434 1859 468
rect 1893 434 1909 468
rect 1843 413 1909 434
rect 1219 369 1277 412
rect 1859 369 1909 413
rect 1939 369 2005 497
rect 2035 446 2093 497
rect 2035 412 2051 446
rect 2085 412 2093 446
rect 2035 369 2093 412
rect 2163 484 2221 497
rect 2163 450 2171 484
rect 2205 450 2221 484
rect 2163 416 2221 450
rect 2163 382 2171 416
rect 2205 382 2221 416
rect 2163 369 2221 382
rect 2251 369 2317 497
rect 2347 446 2405 497
rect 2347 412 2363 446
rect 2397 412 2405 446
rect 2347 369 2405 412
<< ndiffc >>
rect 35 76 69 110
rect 419 72 453 106
rect 539 89 573 123
rect 731 72 765 106
rect 923 76 957 110
rect 1043 72 1077 106
rect 1235 76 1269 110
rect 1355 72 1389 106
rect 1547 76 1581 110
rect 1667 76 1701 110
rect 1859 76 1893 110
rect 2051 76 2085 110
rect 2171 76 2205 110
rect 2363 72 2397 106
<< pdiffc >>
rect 35 438 69 472
rect 227 434 261 468
rect 419 438 453 472
rect 539 410 573 444
rect 539 342 573 376
rect 731 438 765 472
rect 923 434 957 468
rect 1043 450 1077 484
rect 1043 382 1077 416
rect 1235 412 1269 446
rect 1355 438 1389 472
rect 1547 434 1581 468
rect 1667 434 1701 468
rect 1859 434 1893 468
rect 2051 412 2085 446
rect 2171 450 2205 484
rect 2171 382 2205 416
rect 2363 412 2397 446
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
rect 1405 497 1435 523
rect 1501 497 1531 523
rect 1717 497 1747 523
rect 1813 497 1843 523
rect 1909 497 1939 523
rect 2005 497 2035 523
rect 2221 497 2251 523
rect 2317 497 2347 523
rect 85 373 115 413
rect 181 373 211 413
rect 73 357 223 373
rect 73 323 83 357
rect 117 323 179 357
rect 213 323 223 357
rect 73 307 223 323
rect 85 131 115 307
rect 181 131 211 307
rect 277 254 307 413
rect 373 254 403 413
rect 589 254 619 297
rect 685 254 715 297
rect 781 254 811 413
rect 265 238 415 254
rect 265 204 275 238
rect 309 204 371 238
rect 405 204 415 238
rect 265 188 415 204
rect 577 238 727 254
rect 577 204 587 238
rect 621 204 683 238
rect 717 204 727 238
rect 577 188 727 204
rect 769 238 823 254
rect 769 204 779 238
rect 813 237 823 238
rect 877 237 907 413
rect 1093 322 1123 369
rect 1081 306 1135 322
rect 1081 272 1091 306
rect 1125 288 1135 306
rect 1189 288 1219 369
rect 1125 272 1231 288
rect 1081 256 1187 272
rect 813 221 919 237
rect 813 204 875 221
rect 769 188 875 204
rect 277 131 307 188
rect 373 131 403 188
rect 589 157 619 188
rect 685 157 715 188
rect 781 131 811 188
rect 865 187 875 188
rect 909 187 919 221
rect 865 171 919 187
rect 877 131 907 171
rect 1093 131 1123 256
rect 1177 238 1187 256
rect 1221 238 1231 272
rect 1177 222 1231 238
rect 1405 237 1435 413
rect 1501 237 1531 413
rect 1717 305 1747 413
rect 1813 305 1843 413
rect 1705 289 1855 305
rect 1705 255 1715 289
rect 1749 255 1811 289
rect 1845 255 1855 289
rect 1909 288 1939 369
rect 2005 305 2035 369
rect 2221 322 2251 369
rect 2209 306 2263 322
rect 1993 289 2047 305
rect 1993 288 2003 289
rect 1705 239 1855 255
rect 1897 272 2003 288
rect 1189 131 1219 222
rect 1393 221 1543 237
rect 1393 187 1403 221
rect 1437 187 1499 221
rect 1533 187 1543 221
rect 1393 171 1543 187
rect 1405 131 1435 171
rect 1501 131 1531 171
rect 1717 131 1747 239
rect 1813 131 1843 239
rect 1897 238 1907 272
rect 1941 255 2003 272
rect 2037 255 2047 289
rect 2209 272 2219 306
rect 2253 305 2263 306
rect 2317 305 2347 369
rect 2253 289 2359 305
rect 2253 272 2315 289
rect 2209 256 2315 272
rect 1941 239 2047 255
rect 1941 238 1951 239
rect 1897 222 1951 238
rect 1909 131 1939 222
rect 2005 131 2035 239
rect 2221 131 2251 256
rect 2305 255 2315 256
rect 2349 255 2359 289
rect 2305 239 2359 255
rect 2317 131 2347 239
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
rect 1405 21 1435 47
rect 1501 21 1531 47
rect 1717 21 1747 47
rect 1813 21 1843 47
rect 1909 21 1939 47
rect 2005 21 2035 47
rect 2221 21 2251 47
rect 2317 21 2347 47
<< polycont >>
rect 83 323 117 357
rect 179 323 213 357
rect 275 204 309 238
rect 371 204 405 238
rect 587 204 621 238
rect 683 204 717 238
rect 779 204 813 238
rect 1091 272 1125 306
rect 875 187 909 221
rect 1187 238 1221 272
rect 1715 255 1749 289
rect 1811 255 1845 289
rect 1403 187 1437 221
rect 1499 187 1533 221
rect 1907 238 1941 272
rect 2003 255 2037 289
rect 2219 272 2253 306
rect 2315 255 2349 289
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
rect 2455 527 2484 561
rect 35 472 69 527
rect 35 422 69 438
rect 227 468 261 484
rect 227 418 261 425
rect 419 472 453 527
rect 731 472 765 527
rect 1043 484 1077 527
rect 419 422 453 438
rect 539 444 573 460
rect 731 422 765 438
rect 923 476 957 484
rect 923 468 981 476
rect 957 459 981 468
rect 957 434 1005 459
rect 923 418 1005 434
rect 539 376 573 410
rect 83 357 117 373
rect 83 307 117 323
rect 179 357 213 373
rect 539 323 573 342
rect 179 307 213 323
rect 515 289 573 323
rect 275 238 309 254
rect 275 188 309 204
rect 371 238 405 254
rect 371 188 405 204
rect 515 153 549 289
rect 611 254 645 374
rect 587 238 645 254
rect 683 238 717 254
rect 621 204 683 238
rect 587 188 621 204
rect 659 188 717 204
rect 779 238 813 254
rect 813 204 851 238
rect 779 188 875 204
rect 35 119 69 126
rect 515 123 573 153
rect 35 60 69 76
rect 419 106 453 122
rect 515 119 539 123
rect 539 73 573 89
rect 659 119 693 188
rect 803 187 875 188
rect 909 187 925 221
rect 971 153 1005 418
rect 1355 472 1389 527
rect 2171 484 2205 527
rect 1043 416 1077 450
rect 1235 446 1269 462
rect 1547 476 1581 484
rect 1667 476 1701 484
rect 1547 468 1701 476
rect 1355 422 1389 438
rect 1235 396 1269 408
rect 1043 366 1077 382
rect 1427 374 1461 425
rect 1581 442 1667 468
rect 1547 418 1581 434
rect 1667 418 1701 434
rect 1859 468 1893 484
rect 2051 446 2085 462
rect 2171 416 2205 450
rect 2363 446 2397 462
rect 1091 306 1125 322
rect 1091 256 1125 272
rect 1187 272 1221 288
rect 1187 222 1221 238
rect 1259 153 1293 323
rect 1379 340 1461 374
rect 1571 357 1701 374
rect 2171 366 2205 382
rect 1379 306 1413 340
rect 1605 340 1725 357
rect 1667 323 1725 340
rect 1331 272 1413 306
rect 1691 289 1749 323
rect 2219 306 2253 322
rect 1811 289 1845 305
rect 1331 204 1365 272
rect 1749 255 1811 289
rect 2003 289 2037 305
rect 1715 239 1749 255
rect 1811 239 1845 255
rect 1907 272 1941 288
rect 2075 255 2099 289
rect 2219 256 2253 272
rect 2315 289 2349 305
rect 1403 221 1437 237
rect 1499 221 1533 237
rect 1907 222 1941 238
rect 1437 187 1499 221
rect 2075 204 2109 255
rect 2315 239 2349 255
rect 1403 170 1427 187
rect 1499 171 1533 187
rect 923 136 1005 153
rect 731 106 765 122
rect 419 17 453 72
rect 731 17 765 72
rect 957 119 1005 136
rect 923 60 957 76
rect 1043 106 1077 122
rect 1043 17 1077 72
rect 1235 119 1293 153
rect 1235 110 1269 119
rect 1235 60 1269 76
rect 1355 106 1389 122
rect 1355 17 1389 72
rect 1547 119 1571 136
rect 1715 136 1749 153
rect 1979 170 2109 204
rect 1979 136 2013 170
rect 1547 110 1605 119
rect 1581 102 1605 110
rect 1667 110 1749 136
rect 1907 126 2013 136
rect 1547 60 1581 76
rect 1701 102 1749 110
rect 1859 110 2013 126
rect 1667 60 1701 76
rect 1893 102 2013 110
rect 2051 119 2085 126
rect 1893 85 1941 102
rect 1859 60 1893 76
rect 2051 60 2085 76
rect 2171 60 2205 76
rect 2363 106 2397 122
rect 2363 17 2397 72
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
rect 2455 -17 2484 17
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
rect 227 434 261 459
rect 227 425 261 434
rect 83 323 117 357
rect 179 323 213 357
rect 611 374 645 408
rect 275 204 309 238
rect 371 204 405 238
rect 851 221 885 238
rect 851 204 875 221
rect 875 204 885 221
rect 35 110 69 119
rect 35 85 69 110
rect 1235 412 1269 442
rect 1427 425 1461 459
rect 1235 408 1269 412
rect 1859 434 1893 442
rect 1859 408 1893 434
rect 2051 412 2085 425
rect 2051 391 2085 412
rect 2363 412 2397 425
rect 2363 391 2397 412
rect 1259 323 1293 357
rect 1091 272 1125 306
rect 1187 238 1221 272
rect 1571 323 1605 357
rect 1907 238 1941 272
rect 2003 255 2037 272
rect 2003 238 2037 255
rect 2099 255 2133 289
rect 2219 272 2253 306
rect 2315 255 2349 289
rect 1331 170 1365 204
rect 1427 153 1461 187
rect 1715 153 1749 187
rect 659 85 693 119
rect 923 110 957 136
rect 923 102 957 110
rect 1571 119 1605 153
rect 2051 110 2085 119
rect 2051 85 2085 110
rect 2171 110 2205 136
rect 2171 102 2205 110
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
<< metal1 >>
rect 0 561 2484 592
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
rect 2455 527 2484 561
rect 0 496 2484 527
rect 215 459 273 465
rect 1415 459 1473 465
rect 215 425 227 459
rect 261 425 429 459
rect 1223 442 1281 448
rect 215 419 273 425
rect 395 408 525 425
rect 599 408 657 414
rect 395 391 611 408
rect 491 374 611 391
rect 645 374 657 408
rect 1223 408 1235 442
rect 1269 425 1293 442
rect 1415 425 1427 459
rect 1461 442 1749 459
rect 1847 442 1905 448
rect 1461 425 1859 442
rect 1269 408 1365 425
rect 1415 419 1473 425
rect 1715 408 1859 425
rect 1893 408 1905 442
rect 2039 425 2097 431
rect 2351 425 2409 431
rect 1223 402 1365 408
rect 1847 402 1965 408
rect 599 368 657 374
rect 1259 391 1365 402
rect 1259 374 1389 391
rect 1859 374 1965 402
rect 2039 391 2051 425
rect 2085 391 2363 425
rect 2397 391 2409 425
rect 2039 385 2097 391
rect 2351 385 2409 391
rect 1259 363 1509 374
rect 71 357 129 363
rect 167 357 225 363
rect 1247 357 1509 363
rect 1559 357 1617 363
rect 71 323 83 357
rect 117 323 179 357
rect 213 340 405 357
rect 213 323 741 340
rect 1247 323 1259 357
rect 1293 340 1571 357
rect 1293 323 1341 340
rect 1475 323 1571 340
rect 1605 323 1617 357
rect 1931 357 1965 374
rect 1931 340 2109 357
rect 1931 323 2133 340
rect 71 317 129 323
rect 167 317 225 323
rect 371 306 981 323
rect 1247 317 1305 323
rect 1559 317 1617 323
rect 1079 306 1137 312
rect 2075 306 2133 323
rect 707 289 1091 306
rect 947 272 1091 289
rect 1125 289 1149 306
rect 2087 295 2133 306
rect 2207 306 2265 312
rect 2087 289 2145 295
rect 1125 278 1173 289
rect 1125 272 1233 278
rect 1895 272 1953 278
rect 1991 272 2049 278
rect 1079 266 1187 272
rect 1115 255 1187 266
rect 263 238 321 244
rect 359 238 417 244
rect 839 238 897 244
rect 1139 238 1187 255
rect 1221 255 1509 272
rect 1691 255 1907 272
rect 1221 238 1907 255
rect 1941 238 2003 272
rect 2037 238 2049 272
rect 2087 255 2099 289
rect 2133 255 2145 289
rect 2207 272 2219 306
rect 2253 295 2301 306
rect 2253 289 2361 295
rect 2253 272 2315 289
rect 2207 266 2315 272
rect 2267 255 2315 266
rect 2349 255 2361 289
rect 2087 249 2145 255
rect 2303 249 2361 255
rect 263 204 275 238
rect 309 204 371 238
rect 405 204 573 238
rect 839 204 851 238
rect 885 221 981 238
rect 1175 232 1233 238
rect 1475 221 1725 238
rect 1895 232 1953 238
rect 1991 232 2049 238
rect 885 204 1029 221
rect 1319 204 1377 210
rect 263 198 321 204
rect 359 198 417 204
rect 539 170 789 204
rect 839 198 897 204
rect 947 187 1331 204
rect 995 170 1331 187
rect 1365 170 1377 204
rect 755 142 885 170
rect 1319 164 1377 170
rect 1415 187 1473 193
rect 1415 153 1427 187
rect 1461 153 1473 187
rect 1703 187 1761 193
rect 1415 147 1473 153
rect 1559 153 1617 159
rect 1703 153 1715 187
rect 1749 170 2181 187
rect 1749 153 2205 170
rect 755 136 969 142
rect 1415 136 1461 147
rect 23 119 81 125
rect 647 119 705 125
rect 23 85 35 119
rect 69 85 659 119
rect 693 85 705 119
rect 851 102 923 136
rect 957 119 1101 136
rect 1139 119 1461 136
rect 957 102 1461 119
rect 1559 119 1571 153
rect 1605 119 1653 153
rect 1703 147 1761 153
rect 2147 142 2205 153
rect 2147 136 2217 142
rect 2039 119 2097 125
rect 1559 113 2051 119
rect 911 96 969 102
rect 1067 85 1173 102
rect 1619 85 2051 113
rect 2085 85 2097 119
rect 2159 102 2171 136
rect 2205 102 2217 136
rect 2159 96 2217 102
rect 23 79 81 85
rect 647 79 705 85
rect 2039 79 2097 85
rect 0 17 2484 48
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
rect 2455 -17 2484 17
rect 0 -48 2484 -17
<< labels >>
flabel viali 83 323 117 357 0 FreeSans 800 0 0 0 CLK
port 1 nsew signal input
flabel viali 2219 272 2253 306 0 FreeSans 800 0 0 0 GATE
port 2 nsew signal input
flabel metal1 29 -17 63 17 0 FreeSans 800 0 0 0 VGND
port 3 nsew ground bidirectional
flabel pwell 29 -17 63 17 0 FreeSans 800 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell 29 527 63 561 0 FreeSans 800 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 800 0 0 0 VPWR
port 6 nsew power bidirectional
flabel locali 539 376 573 410 0 FreeSans 800 0 0 0 GCLK
port 7 nsew signal output
<< properties >>
string MASKHINTS_NSDM 0 -38 2484 182
string MASKHINTS_PSDM 0 272 2484 582
string MASKHINTS_HVTP 0 250 2484 544
string FIXED_BBOX 0 0 2484 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
<< end >>
