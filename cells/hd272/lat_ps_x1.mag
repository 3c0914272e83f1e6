magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 2062 582
<< pwell >>
rect 0 -17 2024 203
<< scnmos >>
rect 85 47 115 131
rect 181 47 211 131
rect 277 47 307 157
rect 373 47 403 157
rect 589 47 619 131
rect 685 47 715 131
rect 781 47 811 131
rect 877 47 907 131
rect 1093 47 1123 157
rect 1189 47 1219 157
rect 1285 47 1315 131
rect 1381 47 1411 131
rect 1597 47 1627 131
rect 1693 47 1723 131
rect 1789 47 1819 131
rect 1885 47 1915 131
<< scpmoshvt >>
rect 85 369 115 497
rect 181 369 211 497
rect 277 297 307 497
rect 373 297 403 497
rect 589 369 619 497
rect 685 369 715 497
rect 781 413 811 497
rect 877 413 907 497
rect 1093 413 1123 497
rect 1189 413 1219 497
rect 1285 413 1315 497
rect 1381 413 1411 497
rect 1597 413 1627 497
rect 1693 413 1723 497
rect 1789 413 1819 497
rect 1885 413 1915 497
<< ndiff >>
rect 227 131 277 157
rect 27 110 85 131
rect 27 76 35 110
rect 69 76 85 110
rect 27 47 85 76
rect 115 47 181 131
rect 211 106 277 131
rect 211 72 227 106
rect 261 72 277 106
rect 211 47 277 72
rect 307 47 373 157
rect 403 123 461 157
rect 403 89 419 123
rect 453 89 461 123
rect 403 47 461 89
rect 531 110 589 131
rect 531 76 539 110
rect 573 76 589 110
rect 531 47 589 76
rect 619 47 685 131
rect 715 110 781 131
rect 715 76 731 110
rect 765 76 781 110
rect 715 47 781 76
rect 811 47 877 131
rect 907 110 965 131
rect 907 76 923 110
rect 957 76 965 110
rect 907 47 965 76
rect 1035 123 1093 157
rect 1035 89 1043 123
rect 1077 89 1093 123
rect 1035 47 1093 89
rect 1123 47 1189 157
rect 1219 131 1269 157
rect 1219 106 1285 131
rect 1219 72 1235 106
rect 1269 72 1285 106
rect 1219 47 1285 72
rect 1315 47 1381 131
rect 1411 110 1469 131
rect 1411 76 1427 110
rect 1461 76 1469 110
rect 1411 47 1469 76
rect 1539 110 1597 131
rect 1539 76 1547 110
rect 1581 76 1597 110
rect 1539 47 1597 76
rect 1627 47 1693 131
rect 1723 106 1789 131
rect 1723 72 1739 106
rect 1773 72 1789 106
rect 1723 47 1789 72
rect 1819 47 1885 131
rect 1915 110 1973 131
rect 1915 76 1931 110
rect 1965 76 1973 110
rect 1915 47 1973 76
<< pdiff >>
rect 27 446 85 497
rect 27 412 35 446
rect 69 412 85 446
rect 27 369 85 412
rect 115 369 181 497
rect 211 484 277 497
rect 211 450 227 484
rect 261 450 277 484
rect 211 416 277 450
rect 211 382 227 416
rect 261 382 277 416
rect 211 369 277 382
rect 227 297 277 369
rect 307 297 373 497
rect 403 444 461 497
rect 403 410 419 444
rect 453 410 461 444
rect 403 376 461 410
rect 403 342 419 376
rect 453 342 461 376
rect 531 446 589 497
rect 531 412 539 446
rect 573 412 589 446
rect 531 369 589 412
rect 619 369 685 497
rect 715 468 781 497
rect 715 434 731 468
rect 765 434 781 468
rect 715 413 781 434
rect 811 413 877 497
rect 907 468 965 497
rect 907 434 923 468
rect 957 434 965 468
rect 907 413 965 434
rect 1035 468 1093 497
rect 1035 434 1043 468
rect 1077 434 1093 468
rect 1035 413 1093 434
rect 1123 413 1189 497
rect 1219 472 1285 497
rect 1219 438 1235 472
rect 1269 438 1285 472
rect 1219 413 1285 438
rect 1315 413 1381 497
rect 1411 468 1469 497
rect 1411 434 1427 468
rect 1461 434 1469 468
rect 1411 413 1469 434
rect 1539 468 1597 497
rect 1539 434 1547 468
rect 1581 434 1597 468
rect 1539 413 1597 434
rect 1627 413 1693 497
rect 1723 472 1789 497
rect 1723 438 1739 472
rect 1773 438 1789 472
rect 1723 413 1789 438
rect 1819 413 1885 497
rect 1915 468 1973 497
rect 1915 434 1931 468
rect 1965 434 1973 468
rect 1915 413 1973 434
rect 715 369 765 413
rect 403 297 461 342
<< ndiffc >>
rect 35 76 69 110
rect 227 72 261 106
rect 419 89 453 123
rect 539 76 573 110
rect 731 76 765 110
rect 923 76 957 110
rect 1043 89 1077 123
rect 1235 72 1269 106
rect 1427 76 1461 110
rect 1547 76 1581 110
rect 1739 72 1773 106
rect 1931 76 1965 110
<< pdiffc >>
rect 35 412 69 446
rect 227 450 261 484
rect 227 382 261 416
rect 419 410 453 444
rect 419 342 453 376
rect 539 412 573 446
rect 731 434 765 468
rect 923 434 957 468
rect 1043 434 1077 468
rect 1235 438 1269 472
rect 1427 434 1461 468
rect 1547 434 1581 468
rect 1739 438 1773 472
rect 1931 434 1965 468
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
rect 1381 497 1411 523
rect 1597 497 1627 523
rect 1693 497 1723 523
rect 1789 497 1819 523
rect 1885 497 1915 523
rect 85 237 115 369
rect 181 254 211 369
rect 589 322 619 369
rect 685 322 715 369
rect 577 306 727 322
rect 277 254 307 297
rect 373 254 403 297
rect 577 272 587 306
rect 621 272 683 306
rect 717 272 727 306
rect 781 288 811 413
rect 877 288 907 413
rect 1093 288 1123 413
rect 1189 288 1219 413
rect 577 256 727 272
rect 769 272 919 288
rect 169 238 223 254
rect 169 237 179 238
rect 73 221 179 237
rect 73 187 83 221
rect 117 204 179 221
rect 213 204 223 238
rect 117 188 223 204
rect 265 238 415 254
rect 265 204 275 238
rect 309 204 371 238
rect 405 204 415 238
rect 265 188 415 204
rect 117 187 127 188
rect 73 171 127 187
rect 85 131 115 171
rect 181 131 211 188
rect 277 157 307 188
rect 373 157 403 188
rect 589 131 619 256
rect 685 131 715 256
rect 769 238 779 272
rect 813 238 875 272
rect 909 238 919 272
rect 769 222 919 238
rect 1081 272 1231 288
rect 1081 238 1091 272
rect 1125 238 1187 272
rect 1221 238 1231 272
rect 1285 271 1315 413
rect 1381 271 1411 413
rect 1597 373 1627 413
rect 1693 373 1723 413
rect 1585 357 1735 373
rect 1585 323 1595 357
rect 1629 323 1691 357
rect 1725 323 1735 357
rect 1585 307 1735 323
rect 1081 222 1231 238
rect 1273 255 1423 271
rect 781 131 811 222
rect 877 131 907 222
rect 1093 157 1123 222
rect 1189 157 1219 222
rect 1273 221 1283 255
rect 1317 221 1379 255
rect 1413 221 1423 255
rect 1273 205 1423 221
rect 1285 131 1315 205
rect 1381 131 1411 205
rect 1597 131 1627 307
rect 1693 131 1723 307
rect 1789 271 1819 413
rect 1777 255 1831 271
rect 1777 221 1787 255
rect 1821 254 1831 255
rect 1885 254 1915 413
rect 1821 238 1927 254
rect 1821 221 1883 238
rect 1777 205 1883 221
rect 1789 131 1819 205
rect 1873 204 1883 205
rect 1917 204 1927 238
rect 1873 188 1927 204
rect 1885 131 1915 188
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
rect 1381 21 1411 47
rect 1597 21 1627 47
rect 1693 21 1723 47
rect 1789 21 1819 47
rect 1885 21 1915 47
<< polycont >>
rect 587 272 621 306
rect 683 272 717 306
rect 83 187 117 221
rect 179 204 213 238
rect 275 204 309 238
rect 371 204 405 238
rect 779 238 813 272
rect 875 238 909 272
rect 1091 238 1125 272
rect 1187 238 1221 272
rect 1595 323 1629 357
rect 1691 323 1725 357
rect 1283 221 1317 255
rect 1379 221 1413 255
rect 1787 221 1821 255
rect 1883 204 1917 238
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
rect 1995 527 2024 561
rect 227 484 261 527
rect 35 446 69 462
rect 731 468 765 484
rect 227 416 261 450
rect 227 366 261 382
rect 419 444 453 460
rect 419 376 453 410
rect 539 446 573 462
rect 923 468 957 484
rect 1043 468 1077 484
rect 1019 442 1043 459
rect 995 434 1043 442
rect 1235 472 1269 527
rect 1077 434 1125 442
rect 995 425 1125 434
rect 995 408 1149 425
rect 1235 422 1269 438
rect 1427 468 1461 484
rect 1547 468 1581 484
rect 1523 434 1547 442
rect 1523 408 1581 434
rect 1739 472 1773 527
rect 1739 422 1773 438
rect 1931 468 1965 484
rect 995 374 1029 408
rect 1091 391 1149 408
rect 453 342 477 357
rect 419 323 477 342
rect 179 238 213 254
rect 83 221 117 237
rect 179 188 213 204
rect 275 238 309 254
rect 275 188 309 204
rect 371 238 405 254
rect 371 188 405 204
rect 83 171 117 187
rect 443 153 477 323
rect 683 340 1029 374
rect 1115 374 1149 391
rect 1115 357 1341 374
rect 1115 340 1485 357
rect 587 306 621 322
rect 683 306 717 340
rect 621 272 683 306
rect 587 256 621 272
rect 683 256 717 272
rect 779 272 813 288
rect 779 222 813 238
rect 875 272 909 288
rect 875 222 909 238
rect 515 204 573 221
rect 947 204 981 340
rect 1307 323 1485 340
rect 1451 289 1485 323
rect 1091 272 1125 288
rect 1187 272 1221 288
rect 1125 238 1187 272
rect 1091 222 1125 238
rect 1187 222 1221 238
rect 1283 255 1317 271
rect 1379 255 1413 271
rect 1283 205 1317 221
rect 1379 204 1461 221
rect 1523 204 1557 408
rect 1931 391 1965 434
rect 1595 357 1629 373
rect 1595 307 1629 323
rect 1691 357 1725 373
rect 1931 357 1989 391
rect 1691 307 1725 323
rect 1787 255 1821 271
rect 1787 205 1821 221
rect 1883 238 1917 254
rect 515 187 645 204
rect 539 170 741 187
rect 611 153 765 170
rect 861 153 885 187
rect 947 170 971 204
rect 1379 187 1557 204
rect 1883 188 1917 204
rect 419 123 477 153
rect 707 136 765 153
rect 35 60 69 76
rect 227 106 261 122
rect 453 119 477 123
rect 539 119 573 126
rect 419 73 453 89
rect 539 110 635 119
rect 573 85 635 110
rect 731 110 765 136
rect 227 17 261 72
rect 539 60 573 76
rect 851 136 885 153
rect 1427 170 1557 187
rect 1067 139 1101 153
rect 851 110 957 136
rect 851 102 923 110
rect 731 60 765 76
rect 923 60 957 76
rect 1043 123 1101 139
rect 1523 136 1557 170
rect 1955 136 1989 357
rect 1077 102 1101 123
rect 1235 106 1269 122
rect 1427 119 1461 126
rect 1043 73 1077 89
rect 1389 110 1461 119
rect 1389 85 1427 110
rect 1235 17 1269 72
rect 1523 110 1581 136
rect 1523 102 1547 110
rect 1427 60 1461 76
rect 1547 60 1581 76
rect 1739 106 1773 122
rect 1739 17 1773 72
rect 1965 102 1989 136
rect 1931 60 1965 76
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
rect 1995 -17 2024 17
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
rect 35 412 69 425
rect 35 391 69 412
rect 539 412 573 425
rect 539 391 573 412
rect 731 434 765 442
rect 731 408 765 434
rect 923 434 957 442
rect 923 408 957 434
rect 1427 434 1461 442
rect 1427 408 1461 434
rect 83 187 117 221
rect 179 204 213 238
rect 275 204 309 238
rect 371 204 405 238
rect 515 221 549 255
rect 779 238 813 272
rect 875 238 909 272
rect 1451 255 1485 289
rect 1283 221 1317 255
rect 1355 221 1379 255
rect 1379 221 1389 255
rect 1595 323 1629 357
rect 1691 323 1725 357
rect 1787 221 1821 255
rect 827 153 861 187
rect 971 170 1005 204
rect 1883 204 1917 238
rect 35 110 69 136
rect 35 102 69 110
rect 635 85 669 119
rect 1067 153 1101 187
rect 1355 85 1389 119
rect 1931 110 1965 136
rect 1931 102 1965 110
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
<< metal1 >>
rect 0 561 2024 592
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
rect 1995 527 2024 561
rect 0 496 2024 527
rect 719 442 777 448
rect 23 425 81 431
rect 527 425 585 431
rect 23 391 35 425
rect 69 391 539 425
rect 573 391 585 425
rect 23 385 81 391
rect 527 385 585 391
rect 719 408 731 442
rect 765 408 777 442
rect 719 402 777 408
rect 911 442 969 448
rect 1415 442 1473 448
rect 911 408 923 442
rect 957 425 981 442
rect 1355 425 1427 442
rect 957 408 1427 425
rect 1461 408 1473 442
rect 911 402 1473 408
rect 719 374 765 402
rect 947 391 1389 402
rect 707 357 765 374
rect 1427 363 1605 374
rect 1427 357 1641 363
rect 1679 357 1737 363
rect 683 340 1595 357
rect 563 323 1461 340
rect 1571 323 1595 340
rect 1629 323 1691 357
rect 1725 323 1737 357
rect 443 306 717 323
rect 1583 317 1641 323
rect 1679 317 1737 323
rect 443 289 597 306
rect 1439 289 1497 295
rect 443 272 561 289
rect 371 255 561 272
rect 371 244 515 255
rect 167 238 225 244
rect 71 221 129 227
rect 167 221 179 238
rect 71 187 83 221
rect 117 204 179 221
rect 213 204 225 238
rect 117 198 225 204
rect 263 238 321 244
rect 359 238 515 244
rect 263 204 275 238
rect 309 204 371 238
rect 405 221 515 238
rect 549 221 561 255
rect 767 272 825 278
rect 863 272 921 278
rect 767 238 779 272
rect 813 238 875 272
rect 909 255 1125 272
rect 1271 255 1401 261
rect 909 238 1197 255
rect 767 232 825 238
rect 863 232 921 238
rect 1091 221 1197 238
rect 405 204 417 221
rect 503 215 561 221
rect 959 204 1017 210
rect 263 198 321 204
rect 359 198 417 204
rect 117 187 213 198
rect 755 193 861 204
rect 755 187 873 193
rect 71 181 129 187
rect 467 170 827 187
rect 443 153 827 170
rect 861 153 873 187
rect 959 170 971 204
rect 1005 193 1029 204
rect 1005 187 1113 193
rect 1005 170 1067 187
rect 959 164 1067 170
rect 995 153 1067 164
rect 1101 153 1113 187
rect 1163 187 1197 221
rect 1271 221 1283 255
rect 1317 221 1355 255
rect 1389 221 1401 255
rect 1439 255 1451 289
rect 1485 272 1509 289
rect 1485 255 1557 272
rect 1775 255 1833 261
rect 1439 249 1787 255
rect 1475 238 1787 249
rect 1523 221 1787 238
rect 1821 244 1845 255
rect 1821 238 1929 244
rect 1821 221 1883 238
rect 1271 215 1401 221
rect 1775 215 1883 221
rect 1811 204 1883 215
rect 1917 204 1929 238
rect 1871 198 1929 204
rect 1163 170 1485 187
rect 1163 153 1845 170
rect 35 142 501 153
rect 815 147 873 153
rect 1055 147 1113 153
rect 23 136 501 142
rect 1451 142 1941 153
rect 1451 136 1977 142
rect 23 102 35 136
rect 69 119 477 136
rect 623 119 681 125
rect 1343 119 1401 125
rect 1811 119 1931 136
rect 69 102 81 119
rect 23 96 81 102
rect 623 85 635 119
rect 669 85 1355 119
rect 1389 85 1401 119
rect 1907 102 1931 119
rect 1965 102 1977 136
rect 1919 96 1977 102
rect 623 79 681 85
rect 1343 79 1401 85
rect 0 17 2024 48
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
rect 1995 -17 2024 17
rect 0 -48 2024 -17
<< labels >>
flabel viali 83 187 117 221 0 FreeSans 800 0 0 0 D
port 1 nsew signal input
flabel locali 1091 238 1125 272 0 FreeSans 800 0 0 0 GATE
port 2 nsew signal input
flabel metal1 29 -17 63 17 0 FreeSans 800 0 0 0 VGND
port 3 nsew ground bidirectional
flabel pwell 29 -17 63 17 0 FreeSans 800 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell 29 527 63 561 0 FreeSans 800 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 800 0 0 0 VPWR
port 6 nsew power bidirectional
flabel locali 419 376 453 410 0 FreeSans 800 0 0 0 Q
port 7 nsew signal output
<< properties >>
string MASKHINTS_NSDM 0 -38 2024 182
string MASKHINTS_PSDM 0 272 2024 582
string MASKHINTS_HVTP 0 250 2024 544
string FIXED_BBOX 0 0 2024 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
<< end >>
