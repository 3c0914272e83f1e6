magic
tech sky130A
magscale 1 2
timestamp 1797391213
<< checkpaint >>
rect -1298 1821 1574 1842
rect -1298 -1277 2774 1821
rect -842 -1298 2774 -1277
use case_inv  f
timestamp 0
transform 1 0 1200 0 -1 544
box -38 -17 314 582
use case_inv  m
timestamp 0
transform -1 0 276 0 1 0
box -38 -17 314 582
use case_inv  r
timestamp 0
transform 0 -1 1000 1 0 0
box -38 -17 314 582
<< labels >>
flabel locali 170 230 200 260 0 FreeSans 200 0 0 0 A_m
port 1 nsew signal input
flabel locali 80 300 105 320 0 FreeSans 200 0 0 0 Y_m
port 2 nsew signal output
flabel locali 100 -17 130 17 0 FreeSans 200 0 0 0 VGND_m
port 3 nsew ground bidirectional
flabel locali 100 527 130 561 0 FreeSans 200 0 0 0 VPWR_m
port 4 nsew power bidirectional
flabel nwell 100 527 130 561 0 FreeSans 200 0 0 0 VPB_m
port 5 nsew power bidirectional
flabel locali 740 70 770 110 0 FreeSans 200 0 0 0 A_r
port 6 nsew signal input
flabel locali 700 170 720 195 0 FreeSans 200 0 0 0 Y_r
port 7 nsew signal output
flabel locali 990 100 1010 130 0 FreeSans 200 0 0 0 VGND_r
port 8 nsew ground bidirectional
flabel locali 445 100 465 130 0 FreeSans 200 0 0 0 VPWR_r
port 9 nsew power bidirectional
flabel nwell 500 250 520 270 0 FreeSans 200 0 0 0 VPB_r
port 10 nsew power bidirectional
flabel pwell 100 20 130 40 0 FreeSans 200 0 0 0 VNB
port 11 nsew ground bidirectional
<< properties >>
string FIXED_BBOX -38 -38 1514 582
<< end >>
