magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 1050 582
<< pwell >>
rect 29 -17 63 17
<< scnmos >>
rect 93 47 123 131
rect 321 47 351 131
rect 437 47 467 131
rect 553 47 583 131
rect 637 47 667 131
rect 733 47 763 131
rect 829 47 859 131
<< scpmoshvt >>
rect 93 413 123 497
rect 321 413 351 497
rect 437 413 467 497
rect 553 413 583 497
rect 637 413 667 497
rect 733 413 763 497
rect 829 413 859 497
<< ndiff >>
rect 31 47 185 131
rect 239 47 921 131
<< pdiff >>
rect 31 413 185 497
rect 239 413 921 497
<< ndiffc >>
rect 43 82 77 116
rect 139 82 173 116
rect 251 82 285 116
rect 387 82 421 116
rect 503 82 537 116
rect 683 82 717 116
rect 779 82 813 116
rect 875 82 909 116
<< pdiffc >>
rect 43 428 77 462
rect 139 428 173 462
rect 251 428 285 462
rect 387 428 421 462
rect 503 428 537 462
rect 683 428 717 462
rect 779 428 813 462
rect 875 428 909 462
<< poly >>
rect 93 21 123 47
rect 93 131 123 413
rect 93 497 123 523
rect 321 21 351 47
rect 321 131 351 413
rect 321 497 351 523
rect 437 21 467 47
rect 437 131 467 413
rect 437 497 467 523
rect 553 21 583 47
rect 553 131 583 413
rect 553 497 583 523
rect 637 21 667 47
rect 637 131 667 413
rect 637 497 667 523
rect 733 21 763 47
rect 733 131 763 413
rect 733 497 763 523
rect 829 21 859 47
rect 829 131 859 413
rect 829 497 859 523
rect 309 164 363 230
rect 409 166 463 232
rect 409 316 463 382
rect 101 248 155 314
rect 541 164 595 230
rect 837 166 891 232
rect 637 166 763 232
<< polycont >>
rect 319 180 353 214
rect 419 182 453 216
rect 419 332 453 366
rect 111 264 145 298
rect 551 180 585 214
rect 847 182 881 216
rect 683 182 717 216
<< locali >>
rect 0 -17 1012 17
rect 0 527 1012 561
rect 43 66 77 132
rect 43 412 77 478
rect 139 66 173 132
rect 139 412 173 478
rect 251 66 285 132
rect 251 412 285 478
rect 387 66 421 132
rect 387 412 421 478
rect 503 66 537 132
rect 503 412 537 478
rect 683 66 717 132
rect 683 412 717 478
rect 779 66 813 132
rect 779 412 813 478
rect 875 66 909 132
rect 875 412 909 478
rect 139 -17 173 132
rect 139 412 173 561
rect 683 -17 717 132
rect 683 412 717 561
rect 875 -17 909 132
rect 875 412 909 561
rect 43 66 77 478
rect 319 164 353 230
rect 319 180 353 214
rect 43 182 77 216
rect 387 66 421 216
rect 403 182 469 216
rect 387 182 452 216
rect 387 332 421 478
rect 403 332 469 366
rect 111 332 421 366
rect 111 248 145 366
rect 251 264 813 298
rect 251 66 285 298
rect 779 66 813 298
rect 503 264 537 478
rect 251 428 285 462
rect 779 428 813 462
rect 503 82 537 116
rect 551 164 585 230
rect 847 166 881 232
rect 551 180 585 214
rect 847 182 881 216
rect 667 182 733 216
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
rect 765 -17 799 17
rect 765 527 799 561
rect 857 -17 891 17
rect 857 527 891 561
rect 949 -17 983 17
rect 949 527 983 561
rect 319 180 353 214
rect 43 182 77 216
rect 251 428 285 462
rect 779 428 813 462
rect 503 82 537 116
rect 551 180 585 214
rect 847 182 881 216
<< metal1 >>
rect 0 -48 1012 48
rect 0 496 1012 592
rect 313 168 359 226
rect 37 170 83 228
rect 37 170 359 228
rect 239 422 297 468
rect 767 422 825 468
rect 239 422 825 468
rect 491 76 549 122
rect 390 76 549 122
rect 390 76 418 468
rect 545 168 591 226
rect 841 170 887 228
rect 545 168 887 228
<< labels >>
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
rlabel metal1 s 0 -48 1012 48 1 VGND
port 3 nsew ground bidirectional abutment
rlabel metal1 s 0 496 1012 592 1 VPWR
port 6 nsew power bidirectional abutment
flabel locali s 551 164 585 180 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 667 182 733 216 0 FreeSans 200 0 0 0 B
port 2 nsew signal input
flabel locali s 43 260 77 320 0 FreeSans 200 0 0 0 Y
port 7 nsew signal output
rlabel comment s 31 130 156 131 0 h.MNO.n
rlabel comment s 31 413 156 414 0 h.MPO.s
rlabel comment s 239 130 404 131 0 h.MNT1.n
rlabel comment s 239 413 404 414 0 h.MPT0.s
rlabel comment s 404 130 520 131 0 h.MNT0.n
rlabel comment s 404 413 520 414 0 h.MPT1.s
rlabel comment s 520 130 610 131 0 h.MNNA.n
rlabel comment s 520 413 610 414 0 h.MPRA.s
rlabel comment s 610 130 700 131 0 h.MNNB.n
rlabel comment s 610 413 700 414 0 h.MPRB.s
rlabel comment s 700 130 796 131 0 h.MNRB.n
rlabel comment s 700 413 796 414 0 h.MPNB.s
rlabel comment s 796 130 921 131 0 h.MNRA.n
rlabel comment s 796 413 921 414 0 h.MPNA.s
<< properties >>
string MASKHINTS_NSDM 0 -38 1012 203
string MASKHINTS_PSDM 0 271 1012 582
string MASKHINTS_HVTP 0 250 1012 544
string FIXED_BBOX 0 0 1012 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
<< end >>
