* mu_exor2_1, extracted by Magic
.subckt mu_exor2_1 B A VGND VNB VPB VPWR Y
X0 VPWR A an VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0945 pd=0.87 as=0.1302 ps=1.46 w=0.42 l=0.15
X1 an B x VPB sky130_fd_pr__pfet_01v8 ad=0.1302 pd=1.46 as=0.1323 ps=1.05 w=0.42 l=0.15
X2 Y x VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1302 pd=1.46 as=0.0945 ps=0.87 w=0.42 l=0.15
X3 VGND A an VNB sky130_fd_pr__nfet_01v8 ad=0.0945 pd=0.87 as=0.1302 ps=1.46 w=0.42 l=0.15
X4 Y x VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1302 pd=1.46 as=0.0945 ps=0.87 w=0.42 l=0.15
X5 x A B VNB sky130_fd_pr__nfet_01v8 ad=0.1323 pd=1.05 as=0.1302 ps=1.46 w=0.42 l=0.15
X6 A B x VNB sky130_fd_pr__nfet_01v8 ad=0.1302 pd=1.46 as=0.1323 ps=1.05 w=0.42 l=0.15
X7 x an B VPB sky130_fd_pr__pfet_01v8 ad=0.1323 pd=1.05 as=0.1302 ps=1.46 w=0.42 l=0.15
Cw0 A B 1.689e-16
Cw1 A VGND 1.6563e-16
Cw2 A VNB 2.2392e-16
Cw3 A VPB 1.0356e-16
Cw4 A VPWR 2.276e-17
Cw5 A Y 3.759e-17
Cw6 A an 1.1614e-16
Cw7 A x 2.5866e-16
Cw8 B VGND 4.152e-17
Cw9 B VNB 1.7782e-16
Cw10 B VPB 7.825e-17
Cw11 B VPWR 1.734e-17
Cw12 B Y 1.37e-18
Cw13 B an 6.429e-17
Cw14 B x 1.2373e-16
Cw15 VGND VNB 4.5559e-16
Cw16 VGND VPB 1.594e-17
Cw17 VGND VPWR 2.975e-17
Cw18 VGND Y 7.407e-17
Cw19 VGND an 4.577e-17
Cw20 VGND x 1.0413e-16
Cw21 VNB VPB 7.8196e-16
Cw22 VNB VPWR 3.591e-16
Cw23 VNB Y 1.4822e-16
Cw24 VNB an 6.85e-17
Cw25 VNB x 1.8617e-16
Cw26 VPB VPWR 1.1681e-16
Cw27 VPB Y 3.197e-17
Cw28 VPB an 1.4685e-16
Cw29 VPB x 1.3095e-16
Cw30 VPWR Y 7.404e-17
Cw31 VPWR an 1.8895e-16
Cw32 VPWR x 1.6119e-16
Cw33 Y an 2.423e-17
Cw34 Y x 1.2907e-16
Cw35 an x 1.2342e-16
.ends mu_exor2_1
