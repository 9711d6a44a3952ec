magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 314 582
<< pwell >>
rect 29 -17 63 17
<< scnmos >>
rect 123 47 153 131
<< scpmos >>
rect 123 318 153 402
<< ndiff >>
rect 61 47 215 131
<< pdiff >>
rect 61 318 215 402
<< ndiffc >>
rect 73 82 107 116
rect 169 82 203 116
<< pdiffc >>
rect 73 343 107 377
rect 169 343 203 377
<< poly >>
rect 123 21 153 47
rect 123 131 153 318
rect 123 402 153 428
rect 70 200 153 266
<< polycont >>
rect 80 216 114 250
<< locali >>
rect 0 -17 276 17
rect 0 527 276 561
rect 73 51 107 166
rect 29 200 114 293
rect 73 327 107 493
rect 169 51 203 493
<< viali >>
rect 29 -17 63 17
rect 29 527 63 561
rect 121 -17 155 17
rect 121 527 155 561
rect 213 -17 247 17
rect 213 527 247 561
<< metal1 >>
rect 0 -48 276 48
rect 0 496 276 592
<< labels >>
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 6 nsew power bidirectional
rlabel metal1 s 0 -48 276 48 1 VGND
port 4 nsew ground bidirectional abutment
rlabel metal1 s 0 496 276 592 1 VPWR
port 7 nsew power bidirectional abutment
flabel locali s 73 327 107 493 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 73 51 107 166 0 FreeSans 200 0 0 0 B
port 2 nsew signal input
flabel locali s 29 200 114 293 0 FreeSans 200 0 0 0 S
port 3 nsew signal input
flabel locali s 169 51 203 493 0 FreeSans 200 0 0 0 Y
port 8 nsew signal output
rlabel comment s 90 130 186 131 0 h.MNB.n
rlabel comment s 90 318 186 319 0 h.MPA.s
<< properties >>
string MASKHINTS_NSDM 0 -38 276 203
string MASKHINTS_PSDM 0 271 276 582
string MASKHINTS_HVTP 0 250 87 544 189 250 276 544 87 468 189 544
string FIXED_BBOX 0 0 276 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
<< end >>
