magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 774 582
<< pwell >>
rect 29 -17 63 17
<< scnmos >>
rect 93 47 123 131
rect 249 47 279 131
rect 457 47 487 131
rect 577 47 607 131
<< scpmos >>
rect 93 318 123 402
rect 249 318 279 402
<< scpmoshvt >>
rect 457 413 487 497
rect 577 413 607 497
<< ndiff >>
rect 31 47 341 131
rect 395 47 669 131
<< pdiff >>
rect 31 318 341 402
rect 395 413 669 497
<< ndiffc >>
rect 43 82 77 116
rect 139 82 173 116
rect 295 82 329 116
rect 407 82 441 116
rect 515 82 549 116
rect 623 82 657 116
<< pdiffc >>
rect 43 343 77 377
rect 139 343 173 377
rect 295 343 329 377
rect 407 428 441 462
rect 515 428 549 462
rect 623 428 657 462
<< poly >>
rect 93 21 123 47
rect 93 131 123 213
rect 111 159 177 213
rect 93 292 123 318
rect 93 402 123 493
rect 111 439 177 493
rect 249 21 279 47
rect 249 131 279 318
rect 249 402 279 428
rect 457 21 487 47
rect 457 131 487 413
rect 457 497 487 523
rect 577 21 607 47
rect 577 131 607 413
rect 577 497 607 523
rect 231 227 297 281
rect 481 166 535 232
rect 575 254 641 308
<< polycont >>
rect 127 169 161 203
rect 127 449 161 483
rect 247 237 281 271
rect 491 182 525 216
rect 591 264 625 298
<< locali >>
rect 0 -17 736 17
rect 0 527 736 561
rect 43 66 77 393
rect 43 237 297 271
rect 111 169 329 203
rect 295 66 329 203
rect 139 66 173 132
rect 139 327 173 393
rect 111 449 441 483
rect 295 327 329 483
rect 407 66 441 483
rect 475 182 541 216
rect 515 -17 549 132
rect 515 412 549 561
rect 515 264 641 298
rect 623 66 657 230
rect 623 332 657 478
<< viali >>
rect 29 -17 63 17
rect 29 527 63 561
rect 121 -17 155 17
rect 121 527 155 561
rect 213 -17 247 17
rect 213 527 247 561
rect 305 -17 339 17
rect 305 527 339 561
rect 397 -17 431 17
rect 397 527 431 561
rect 489 -17 523 17
rect 489 527 523 561
rect 581 -17 615 17
rect 581 527 615 561
rect 673 -17 707 17
rect 673 527 707 561
rect 295 169 329 203
rect 491 182 525 216
rect 139 82 173 116
rect 139 343 173 377
rect 515 264 549 298
rect 623 82 657 116
rect 623 428 657 462
<< metal1 >>
rect 0 -48 736 48
rect 0 496 736 592
rect 283 163 537 209
rect 479 176 537 222
rect 127 76 185 383
rect 127 337 561 383
rect 503 258 561 383
rect 611 76 669 468
<< labels >>
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
rlabel metal1 s 0 -48 736 48 1 VGND
port 3 nsew ground bidirectional abutment
rlabel metal1 s 0 496 736 592 1 VPWR
port 6 nsew power bidirectional abutment
flabel locali s 43 140 77 220 0 FreeSans 200 0 0 0 B
port 2 nsew signal input
flabel locali s 190 169 250 203 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 623 140 657 220 0 FreeSans 200 0 0 0 Y
port 7 nsew signal output
rlabel comment s 31 130 156 131 0 h.MNT.n
rlabel comment s 156 130 341 131 0 h.MNB.n
rlabel comment s 395 130 532 131 0 h.MNA.n
rlabel comment s 532 130 669 131 0 h.MNO.n
rlabel comment s 31 318 156 319 0 h.MPT.s
rlabel comment s 156 318 341 319 0 h.MPB.s
rlabel comment s 395 413 532 414 0 h.MPA.s
rlabel comment s 532 413 669 414 0 h.MPO.s
<< properties >>
string MASKHINTS_NSDM 0 -38 736 203
string MASKHINTS_PSDM 0 271 736 582
string MASKHINTS_HVTP 340 250 500 544 576 250 736 544 500 350 576 544 0 468 340 544
string FIXED_BBOX 0 0 736 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
<< end >>
