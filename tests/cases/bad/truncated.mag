magic
tech sky130A
magscale 1 2
timestamp 1797391213
<< nwell >>
rect -38 261 314 582
<< pwell >>
rect 0 -17 276 203
<< scnmos >>
rect 121 47 151 131
<< scpmoshvt >>
rect 121 329 151 497
<< ndiff >>
rect 61 106 121 131
rect 61 72 73 106
rect 107 72 121 106
rect 61 47 121 72
rect 151 106 211 131
rect 151 72 165 106
rect 199 72 211 106
rect 151 47 211 72
<< pdiff >>
rect 61 430 121 497
rect 61 396 73 430
rect 107 396 121 430
rect 61 329 121 396
rect 151 430 211 497
rect 151 396 165 430
rect 199 396 211 430
rect 151 329 211 396
