magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 1326 582
<< pwell >>
rect 29 -17 63 17
<< scnmos >>
rect 93 47 123 131
rect 321 47 351 131
rect 437 47 467 131
rect 717 47 747 131
rect 825 47 855 131
rect 921 47 951 131
rect 1017 47 1047 131
rect 1125 47 1155 131
<< scpmos >>
rect 321 318 351 402
rect 437 318 467 402
<< scpmoshvt >>
rect 93 413 123 497
rect 717 413 747 497
rect 825 413 855 497
rect 921 413 951 497
rect 1017 413 1047 497
rect 1125 413 1155 497
<< ndiff >>
rect 31 47 205 131
rect 259 47 529 131
rect 655 47 1237 131
<< pdiff >>
rect 31 413 205 497
rect 259 318 529 402
rect 655 413 1237 497
<< ndiffc >>
rect 43 82 77 116
rect 159 82 193 116
rect 271 82 305 116
rect 387 82 421 116
rect 483 82 517 116
rect 667 82 701 116
rect 871 82 905 116
rect 967 82 1001 116
rect 1063 82 1097 116
rect 1191 82 1225 116
<< pdiffc >>
rect 43 428 77 462
rect 159 428 193 462
rect 271 343 305 377
rect 387 343 421 377
rect 483 343 517 377
rect 667 428 701 462
rect 871 428 905 462
rect 967 428 1001 462
rect 1063 428 1097 462
rect 1191 428 1225 462
<< poly >>
rect 93 21 123 47
rect 93 131 123 413
rect 93 497 123 523
rect 81 248 135 314
rect 93 150 351 180
rect 321 21 351 47
rect 321 131 351 318
rect 321 402 351 428
rect 437 21 467 47
rect 437 131 467 318
rect 437 402 467 493
rect 419 439 485 493
rect 717 21 747 47
rect 717 131 747 413
rect 717 497 747 523
rect 725 250 779 316
rect 825 21 855 47
rect 825 131 855 413
rect 825 497 855 523
rect 921 21 951 47
rect 921 131 951 413
rect 921 497 951 523
rect 825 256 951 310
rect 1017 21 1047 47
rect 1017 131 1047 413
rect 1017 497 1047 523
rect 995 248 1049 314
rect 1125 21 1155 47
rect 1125 131 1155 413
rect 1125 497 1155 523
rect 1091 322 1157 376
<< polycont >>
rect 91 264 125 298
rect 435 449 469 483
rect 735 266 769 300
rect 871 266 905 300
rect 1005 264 1039 298
rect 1107 332 1141 366
<< locali >>
rect 0 -17 1288 17
rect 0 527 1288 561
rect 43 -17 77 132
rect 43 412 77 561
rect 91 248 125 314
rect 159 66 193 483
rect 159 449 485 483
rect 271 66 305 132
rect 271 169 517 203
rect 667 169 1001 203
rect 967 66 1001 203
rect 483 327 517 393
rect 483 343 621 377
rect 587 66 621 377
rect 667 169 701 478
rect 387 66 421 132
rect 387 237 421 393
rect 271 169 305 393
rect 483 66 517 203
rect 587 66 701 132
rect 967 412 1001 478
rect 871 -17 905 132
rect 1063 -17 1097 132
rect 871 412 905 561
rect 1063 412 1097 561
rect 1191 66 1225 478
rect 989 264 1208 298
rect 735 250 769 316
rect 871 250 905 316
rect 1091 332 1157 366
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
rect 1225 -17 1259 17
rect 1225 527 1259 561
rect 271 82 305 116
rect 967 428 1001 462
rect 483 343 517 377
rect 483 169 517 203
rect 667 169 701 203
rect 387 82 421 116
rect 387 237 421 271
rect 1107 332 1141 366
rect 1005 264 1039 298
rect 735 266 769 300
<< metal1 >>
rect 0 -48 1288 48
rect 0 496 1288 592
rect 259 76 317 122
rect 274 76 302 468
rect 955 422 1013 468
rect 259 422 1013 468
rect 471 337 529 383
rect 486 337 514 468
rect 471 163 713 209
rect 375 76 433 122
rect 390 76 418 277
rect 375 231 433 277
rect 390 249 591 277
rect 563 249 591 363
rect 563 335 1124 363
rect 1095 326 1153 372
rect 990 251 1054 306
rect 720 251 784 306
<< via1 >>
rect 726 251 778 303
rect 996 251 1048 303
<< metal2 >>
rect 720 251 1054 303
<< labels >>
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
rlabel metal1 s 0 -48 1288 48 1 VGND
port 3 nsew ground bidirectional abutment
rlabel metal1 s 0 496 1288 592 1 VPWR
port 6 nsew power bidirectional abutment
flabel locali s 871 250 905 266 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 91 248 125 264 0 FreeSans 200 0 0 0 B
port 2 nsew signal input
flabel locali s 1191 140 1225 220 0 FreeSans 200 0 0 0 Y
port 7 nsew signal output
rlabel comment s 31 130 205 131 0 h.MNI.n
rlabel comment s 31 413 205 414 0 h.MPI.s
rlabel comment s 259 130 404 131 0 h.MNT1.n
rlabel comment s 259 318 404 319 0 h.MPT0.s
rlabel comment s 404 130 529 131 0 h.MNT0.n
rlabel comment s 404 318 529 319 0 h.MPT1.s
rlabel comment s 655 130 786 131 0 h.MNNY.n
rlabel comment s 655 413 786 414 0 h.MPRY.s
rlabel comment s 786 130 888 131 0 h.MNNA.n
rlabel comment s 786 413 888 414 0 h.MPRA.s
rlabel comment s 888 130 984 131 0 h.MNRA.n
rlabel comment s 888 413 984 414 0 h.MPNA.s
rlabel comment s 984 130 1080 131 0 h.MNRY.n
rlabel comment s 984 413 1080 414 0 h.MPNY.s
rlabel comment s 1080 130 1237 131 0 h.MNO.n
rlabel comment s 1080 413 1237 414 0 h.MPO.s
<< properties >>
string MASKHINTS_NSDM 0 -38 1288 203
string MASKHINTS_PSDM 0 271 1288 582
string MASKHINTS_HVTP 0 250 240 544 560 250 1288 544 240 468 560 544
string FIXED_BBOX 0 0 1288 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
<< end >>
