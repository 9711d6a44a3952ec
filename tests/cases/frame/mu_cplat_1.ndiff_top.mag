magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 1786 827
<< pwell >>
rect 29 -17 63 17
<< scnmos >>
rect 113 47 143 131
rect 361 47 391 131
rect 497 47 527 131
rect 813 47 843 131
rect 949 47 979 131
rect 1221 47 1251 131
rect 1357 47 1387 131
rect 1605 47 1635 131
rect 113 957 143 1041
rect 361 957 391 1041
rect 497 957 527 1041
rect 813 957 843 1041
rect 949 957 979 1041
rect 1221 957 1251 1041
rect 1357 957 1387 1041
<< scpmos >>
rect 361 318 391 402
rect 497 318 527 402
rect 1221 318 1251 402
rect 1357 318 1387 402
rect 361 686 391 770
rect 497 686 527 770
<< scpmoshvt >>
rect 113 413 143 497
rect 813 413 843 497
rect 949 413 979 497
rect 1605 413 1635 497
rect 113 591 143 675
rect 813 591 843 675
rect 949 591 979 675
rect 1221 591 1251 675
rect 1357 591 1387 675
<< ndiff >>
rect 31 47 225 131
rect 279 47 1469 131
rect 1523 47 1717 131
rect 31 957 225 1041
rect 31 1041 95 1075
rect 279 957 677 1041
rect 731 957 1061 1041
rect 1139 957 1469 1041
<< pdiff >>
rect 31 413 225 497
rect 279 318 609 402
rect 731 413 1061 497
rect 1139 318 1469 402
rect 1523 413 1717 497
rect 31 591 225 675
rect 279 686 609 770
rect 731 591 1061 675
rect 1139 591 1469 675
<< ndiffc >>
rect 43 82 77 116
rect 179 82 213 116
rect 291 82 325 116
rect 427 82 461 116
rect 743 82 777 116
rect 879 82 913 116
rect 1015 82 1049 116
rect 1287 82 1321 116
rect 1423 82 1457 116
rect 1535 82 1569 116
rect 1671 82 1705 116
rect 43 972 77 1006
rect 179 972 213 1006
rect 291 972 325 1006
rect 427 972 461 1006
rect 631 972 665 1006
rect 743 972 777 1006
rect 879 972 913 1006
rect 1015 972 1049 1006
rect 1151 972 1185 1006
rect 1287 972 1321 1006
rect 1423 972 1457 1006
<< pdiffc >>
rect 43 428 77 462
rect 179 428 213 462
rect 291 343 325 377
rect 427 343 461 377
rect 563 343 597 377
rect 743 428 777 462
rect 879 428 913 462
rect 1015 428 1049 462
rect 1151 343 1185 377
rect 1287 343 1321 377
rect 1423 343 1457 377
rect 1535 428 1569 462
rect 1671 428 1705 462
rect 43 626 77 660
rect 179 626 213 660
rect 291 711 325 745
rect 427 711 461 745
rect 563 711 597 745
rect 743 626 777 660
rect 879 626 913 660
rect 1015 626 1049 660
rect 1151 626 1185 660
rect 1287 626 1321 660
rect 1423 626 1457 660
<< poly >>
rect 113 21 143 47
rect 113 131 143 413
rect 113 497 143 523
rect 101 221 155 287
rect 113 565 143 591
rect 113 675 143 957
rect 113 1041 143 1067
rect 101 801 155 867
rect 361 21 391 47
rect 361 131 391 318
rect 361 402 391 686
rect 361 770 391 957
rect 361 1041 391 1067
rect 349 221 403 287
rect 349 801 403 867
rect 497 21 527 47
rect 497 131 527 318
rect 497 402 527 686
rect 497 770 527 957
rect 497 1041 527 1067
rect 485 801 539 867
rect 813 21 843 47
rect 813 131 843 413
rect 813 497 843 523
rect 801 289 855 355
rect 813 565 843 591
rect 813 675 843 957
rect 813 1041 843 1067
rect 801 733 855 799
rect 949 21 979 47
rect 949 131 979 413
rect 949 497 979 523
rect 937 153 991 219
rect 949 565 979 591
rect 949 675 979 957
rect 949 1041 979 1067
rect 937 869 991 935
rect 1221 21 1251 47
rect 1221 131 1251 318
rect 1221 402 1251 591
rect 1221 675 1251 957
rect 1221 1041 1251 1067
rect 1209 733 1263 799
rect 1357 21 1387 47
rect 1357 131 1387 318
rect 1357 402 1387 591
rect 1357 675 1387 957
rect 1357 1041 1387 1067
rect 1345 869 1399 935
rect 1605 21 1635 47
rect 1605 131 1635 413
rect 1605 497 1635 523
rect 1593 221 1647 287
<< polycont >>
rect 111 237 145 271
rect 111 817 145 851
rect 359 237 393 271
rect 359 817 393 851
rect 495 817 529 851
rect 811 305 845 339
rect 811 749 845 783
rect 947 169 981 203
rect 947 885 981 919
rect 1219 749 1253 783
rect 1355 885 1389 919
rect 1603 237 1637 271
<< locali >>
rect 0 -17 1748 17
rect 0 1071 1748 1105
rect 0 527 257 561
rect 699 527 1049 561
rect 1151 527 1748 561
rect 43 66 77 478
rect 179 -17 213 132
rect 179 412 213 561
rect 111 237 393 271
rect 111 221 145 287
rect 359 221 393 287
rect 291 66 325 132
rect 291 327 325 393
rect 427 66 461 393
rect 563 150 597 593
rect 291 559 665 593
rect 291 559 325 761
rect 631 559 665 1022
rect 743 66 777 478
rect 811 305 1049 339
rect 811 289 845 355
rect 879 -17 913 132
rect 879 412 913 676
rect 947 153 981 219
rect 1015 66 1049 478
rect 1015 610 1049 1022
rect 1015 610 1117 644
rect 1083 427 1117 644
rect 1083 427 1185 461
rect 1151 150 1185 461
rect 1287 66 1321 393
rect 1287 237 1637 271
rect 1603 221 1637 287
rect 1423 66 1457 132
rect 1423 327 1457 393
rect 1535 -17 1569 132
rect 1535 412 1569 561
rect 1671 66 1705 478
rect 43 527 77 676
rect 43 956 77 1105
rect 179 610 213 1022
rect 179 817 393 851
rect 111 801 145 867
rect 359 801 393 867
rect 291 956 325 1022
rect 427 695 461 1022
rect 495 801 529 867
rect 563 695 597 761
rect 743 610 777 1022
rect 811 749 1049 783
rect 811 733 845 799
rect 879 956 913 1105
rect 947 869 981 935
rect 1151 610 1185 1022
rect 1219 749 1457 783
rect 1219 733 1253 799
rect 1287 527 1321 676
rect 1287 956 1321 1105
rect 1355 869 1389 935
rect 1423 610 1457 1022
<< viali >>
rect 29 -17 63 17
rect 29 1071 63 1105
rect 121 -17 155 17
rect 121 1071 155 1105
rect 213 -17 247 17
rect 213 1071 247 1105
rect 305 -17 339 17
rect 305 1071 339 1105
rect 397 -17 431 17
rect 397 1071 431 1105
rect 489 -17 523 17
rect 489 1071 523 1105
rect 581 -17 615 17
rect 581 1071 615 1105
rect 673 -17 707 17
rect 673 1071 707 1105
rect 765 -17 799 17
rect 765 1071 799 1105
rect 857 -17 891 17
rect 857 1071 891 1105
rect 949 -17 983 17
rect 949 1071 983 1105
rect 1041 -17 1075 17
rect 1041 1071 1075 1105
rect 1133 -17 1167 17
rect 1133 1071 1167 1105
rect 1225 -17 1259 17
rect 1225 1071 1259 1105
rect 1317 -17 1351 17
rect 1317 1071 1351 1105
rect 1409 -17 1443 17
rect 1409 1071 1443 1105
rect 1501 -17 1535 17
rect 1501 1071 1535 1105
rect 1593 -17 1627 17
rect 1593 1071 1627 1105
rect 1685 -17 1719 17
rect 1685 1071 1719 1105
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 765 527 799 561
rect 857 527 891 561
rect 949 527 983 561
rect 1225 527 1259 561
rect 1317 527 1351 561
rect 1409 527 1443 561
rect 1501 527 1535 561
rect 1593 527 1627 561
rect 1685 527 1719 561
rect 291 82 325 116
rect 563 150 597 184
rect 427 237 461 271
rect 947 169 981 203
rect 291 343 325 377
rect 743 343 777 377
rect 1015 343 1049 377
rect 1423 343 1457 377
rect 1151 150 1185 184
rect 1423 82 1457 116
rect 111 817 145 851
rect 495 817 529 851
rect 427 891 461 925
rect 947 885 981 919
rect 291 972 325 1006
rect 743 972 777 1006
rect 563 711 597 745
rect 743 626 777 660
<< metal1 >>
rect 0 -48 1748 48
rect 0 496 1748 592
rect 0 1040 1748 1136
rect 279 76 337 190
rect 279 144 609 190
rect 415 231 993 277
rect 935 163 993 277
rect 279 337 789 383
rect 1003 337 1469 383
rect 1139 144 1469 190
rect 1411 76 1469 190
rect 99 811 157 857
rect 99 811 541 839
rect 483 811 541 857
rect 415 885 473 931
rect 415 885 993 913
rect 935 879 993 925
rect 279 966 789 1012
rect 551 705 789 751
rect 731 620 789 751
<< labels >>
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 6 nsew power bidirectional
rlabel metal1 s 0 -48 1748 48 1 VGND
port 4 nsew ground bidirectional abutment
rlabel metal1 s 0 1040 1748 1136 1 VGND
port 4 nsew ground bidirectional abutment
rlabel metal1 s 0 496 1748 592 1 VPWR
port 7 nsew power bidirectional abutment
flabel locali s 111 801 145 867 0 FreeSans 200 0 0 0 C
port 1 nsew signal input
flabel locali s 631 780 665 860 0 FreeSans 200 0 0 0 D
port 2 nsew signal input
flabel locali s 1355 869 1389 935 0 FreeSans 200 0 0 0 P
port 3 nsew signal input
flabel locali s 43 140 77 400 0 FreeSans 200 0 0 0 Cd
port 8 nsew signal output
flabel locali s 1151 690 1185 940 0 FreeSans 200 0 0 0 Pd
port 9 nsew signal output
flabel locali s 1671 140 1705 400 0 FreeSans 200 0 0 0 Q
port 10 nsew signal output
rlabel comment s 60 130 196 131 0 h.MNCD.n
rlabel comment s 308 130 444 131 0 h.MNUD.n
rlabel comment s 444 130 760 131 0 h.MNUF.n
rlabel comment s 760 130 896 131 0 h.MNUK.n
rlabel comment s 896 130 1032 131 0 h.MNUI.n
rlabel comment s 1032 130 1304 131 0 h.MNMU.n
rlabel comment s 1304 130 1440 131 0 h.MNML.n
rlabel comment s 1552 130 1688 131 0 h.MNO.n
rlabel comment s 60 413 196 414 0 h.MPCD.s
rlabel comment s 308 318 444 319 0 h.MPUF.s
rlabel comment s 444 318 580 319 0 h.MPUD.s
rlabel comment s 760 413 896 414 0 h.MPUK.s
rlabel comment s 896 413 1032 414 0 h.MPUI.s
rlabel comment s 1168 318 1304 319 0 h.MPML.s
rlabel comment s 1304 318 1440 319 0 h.MPMU.s
rlabel comment s 1552 413 1688 414 0 h.MPO.s
rlabel comment s 60 674 196 675 0 h.MPCI.n
rlabel comment s 308 769 444 770 0 h.MPLD.n
rlabel comment s 444 769 580 770 0 h.MPLF.n
rlabel comment s 760 674 896 675 0 h.MPLK.n
rlabel comment s 896 674 1032 675 0 h.MPLI.n
rlabel comment s 1168 674 1304 675 0 h.MPPD.n
rlabel comment s 1304 674 1440 675 0 h.MPPI.n
rlabel comment s 60 957 196 958 0 h.MNCI.s
rlabel comment s 308 957 444 958 0 h.MNLF.s
rlabel comment s 444 957 648 958 0 h.MNLD.s
rlabel comment s 760 957 896 958 0 h.MNLK.s
rlabel comment s 896 957 1032 958 0 h.MNLI.s
rlabel comment s 1168 957 1304 958 0 h.MNPD.s
rlabel comment s 1304 957 1440 958 0 h.MNPI.s
<< properties >>
string MASKHINTS_NSDM 0 -38 1748 203 0 885 1748 1126
string MASKHINTS_PSDM 0 271 1748 817
string MASKHINTS_HVTP 0 250 290 838 290 468 600 620 600 250 1140 838 1140 468 1470 838 1470 250 1748 838
string FIXED_BBOX 0 0 1748 1088
string LEFclass CORE
string LEFsite unithddbl
string LEFsymmetry X Y
<< end >>
