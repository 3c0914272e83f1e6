magic
tech sky130A
magscale 1 4
timestamp 1797391213
<< nwell >>
rect -76 522 628 1164
<< pwell >>
rect 0 -34 552 406
<< scnmos >>
rect 242 94 302 262
<< scpmoshvt >>
rect 242 658 302 994
<< ndiff >>
rect 122 212 242 262
rect 122 144 146 212
rect 214 144 242 212
rect 122 94 242 144
rect 302 212 422 261
rect 302 144 330 212
rect 398 144 422 212
rect 302 94 422 144
<< pdiff >>
rect 122 860 242 994
rect 122 792 146 860
rect 214 792 242 860
rect 122 658 242 792
rect 302 860 422 994
rect 302 792 330 860
rect 398 792 422 860
rect 302 658 422 792
<< ndiffc >>
rect 146 144 214 212
rect 330 144 398 212
<< pdiffc >>
rect 146 792 214 860
rect 330 792 398 860
<< poly >>
rect 242 994 302 1046
rect 242 540 302 658
rect 126 524 302 540
rect 126 456 146 524
rect 214 456 302 524
rect 126 440 302 456
rect 242 262 302 440
rect 242 42 302 94
<< polycont >>
rect 146 456 214 524
<< locali >>
rect 0 1054 552 1122
rect 146 860 214 1054
rect 126 524 234 540
rect 126 456 146 524
rect 214 456 234 524
rect 126 440 234 456
rect 330 212 398 792
rect 146 34 214 144
rect 0 -34 552 34
<< labels >>
flabel locali 146 456 214 524 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali 58 -34 126 34 0 FreeSans 200 0 0 0 VGND
port 2 nsew ground bidirectional
flabel pwell 58 -34 126 34 0 FreeSans 200 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell 58 1054 126 1122 0 FreeSans 200 0 0 0 VPB
port 4 nsew power bidirectional
flabel locali 58 1054 126 1122 0 FreeSans 200 0 0 0 VPWR
port 5 nsew power bidirectional
flabel locali 330 456 398 524 0 FreeSans 200 0 0 0 Y
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 552 1088
<< end >>
