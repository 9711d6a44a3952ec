* A latch stage whose nfet Magic extracted as special_nfet_01v8, as it does under
* areaid.standardc at 0.36 um
.subckt stage A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__special_nfet_01v8 ad=0.0972 pd=1.26 as=0.0972 ps=1.26 w=0.36 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.27 pd=2.54 as=0.27 ps=2.54 w=1 l=0.15
.ends
