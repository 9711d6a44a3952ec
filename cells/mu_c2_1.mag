magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 1234 582
<< pwell >>
rect 29 -17 63 17
<< scnmos >>
rect 93 47 123 131
rect 321 47 351 131
rect 437 47 467 131
rect 625 47 655 131
rect 733 47 763 131
rect 829 47 859 131
rect 925 47 955 131
rect 1033 47 1063 131
<< scpmoshvt >>
rect 93 413 123 497
rect 321 413 351 497
rect 437 413 467 497
rect 625 413 655 497
rect 733 413 763 497
rect 829 413 859 497
rect 925 413 955 497
rect 1033 413 1063 497
<< ndiff >>
rect 31 47 205 131
rect 259 47 1145 131
<< pdiff >>
rect 31 413 205 497
rect 259 413 1145 497
<< ndiffc >>
rect 43 82 77 116
rect 159 82 193 116
rect 271 82 305 116
rect 387 82 421 116
rect 483 82 517 116
rect 779 82 813 116
rect 875 82 909 116
rect 971 82 1005 116
rect 1099 82 1133 116
<< pdiffc >>
rect 43 428 77 462
rect 159 428 193 462
rect 271 428 305 462
rect 387 428 421 462
rect 483 428 517 462
rect 779 428 813 462
rect 875 428 909 462
rect 971 428 1005 462
rect 1099 428 1133 462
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
rect 625 21 655 47
rect 625 131 655 413
rect 625 497 655 523
rect 733 21 763 47
rect 733 131 763 413
rect 733 497 763 523
rect 829 21 859 47
rect 829 131 859 413
rect 829 497 859 523
rect 925 21 955 47
rect 925 131 955 413
rect 925 497 955 523
rect 1033 21 1063 47
rect 1033 131 1063 413
rect 1033 497 1063 523
rect 419 254 485 308
rect 81 248 135 314
rect 287 322 353 376
rect 999 322 1065 376
rect 903 248 957 314
rect 633 250 687 316
rect 733 256 859 310
<< polycont >>
rect 435 264 469 298
rect 91 264 125 298
rect 303 332 337 366
rect 1015 332 1049 366
rect 913 264 947 298
rect 643 266 677 300
rect 779 266 813 300
<< locali >>
rect 0 -17 1196 17
rect 0 527 1196 561
rect 43 66 77 132
rect 43 412 77 478
rect 159 66 193 132
rect 159 412 193 478
rect 271 66 305 132
rect 271 412 305 478
rect 387 66 421 132
rect 387 412 421 478
rect 483 66 517 132
rect 483 412 517 478
rect 779 66 813 132
rect 779 412 813 478
rect 875 66 909 132
rect 875 412 909 478
rect 971 66 1005 132
rect 971 412 1005 478
rect 1099 66 1133 132
rect 1099 412 1133 478
rect 43 -17 77 132
rect 43 412 77 561
rect 779 -17 813 132
rect 779 412 813 561
rect 971 -17 1005 132
rect 971 412 1005 561
rect 159 66 193 478
rect 159 264 485 298
rect 419 264 485 298
rect 91 248 125 314
rect 287 332 353 366
rect 271 182 909 216
rect 271 66 305 216
rect 875 66 909 216
rect 711 182 745 478
rect 483 412 745 478
rect 387 332 421 478
rect 387 332 605 366
rect 999 332 1065 366
rect 1099 66 1133 478
rect 897 264 1116 298
rect 897 264 963 298
rect 643 250 677 316
rect 779 250 813 316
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
rect 1041 -17 1075 17
rect 1041 527 1075 561
rect 1133 -17 1167 17
rect 1133 527 1167 561
rect 91 264 125 298
rect 303 332 337 366
rect 271 428 305 462
rect 875 428 909 462
rect 483 82 517 116
rect 387 82 421 116
rect 387 332 421 366
rect 555 332 589 366
rect 1015 332 1049 366
rect 913 264 947 298
rect 643 266 677 300
<< metal1 >>
rect 0 -48 1196 48
rect 0 496 1196 592
rect 85 252 131 310
rect 297 320 343 378
rect 85 252 131 363
rect 85 335 343 363
rect 259 422 317 468
rect 863 422 921 468
rect 259 422 921 468
rect 471 76 529 122
rect 486 76 514 468
rect 375 76 433 122
rect 381 320 427 378
rect 390 76 418 378
rect 543 326 601 372
rect 572 335 1032 363
rect 1003 326 1061 372
rect 901 258 959 304
rect 631 260 689 306
rect 660 267 930 295
<< labels >>
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
rlabel metal1 s 0 -48 1196 48 1 VGND
port 3 nsew ground bidirectional abutment
rlabel metal1 s 0 496 1196 592 1 VPWR
port 6 nsew power bidirectional abutment
flabel locali s 779 250 813 266 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 91 248 125 264 0 FreeSans 200 0 0 0 B
port 2 nsew signal input
flabel locali s 1099 140 1133 220 0 FreeSans 200 0 0 0 Y
port 7 nsew signal output
rlabel comment s 31 130 205 131 0 h.MNI.n
rlabel comment s 31 413 205 414 0 h.MPI.s
rlabel comment s 259 130 404 131 0 h.MNT1.n
rlabel comment s 259 413 404 414 0 h.MPT0.s
rlabel comment s 404 130 500 131 0 h.MNT0.n
rlabel comment s 404 413 500 414 0 h.MPT1.s
rlabel comment s 500 130 694 131 0 h.MNNY.n
rlabel comment s 500 413 694 414 0 h.MPRY.s
rlabel comment s 694 130 796 131 0 h.MNNA.n
rlabel comment s 694 413 796 414 0 h.MPRA.s
rlabel comment s 796 130 892 131 0 h.MNRA.n
rlabel comment s 796 413 892 414 0 h.MPNA.s
rlabel comment s 892 130 988 131 0 h.MNRY.n
rlabel comment s 892 413 988 414 0 h.MPNY.s
rlabel comment s 988 130 1145 131 0 h.MNO.n
rlabel comment s 988 413 1145 414 0 h.MPO.s
<< properties >>
string MASKHINTS_NSDM 0 -38 1196 203
string MASKHINTS_PSDM 0 271 1196 582
string MASKHINTS_HVTP 0 250 1196 544
string FIXED_BBOX 0 0 1196 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
<< end >>
