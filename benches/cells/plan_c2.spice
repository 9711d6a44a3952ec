* plan_c2: the plan's first C-element
.subckt plan_c2 A B VGND VNB VPB VPWR Y
* Every device is 0.42 um wide and every pfet is pfet_01v8_hvt: the cell is not sized.

* Invert the inputs
XMNIA AB A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPIA AB A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNIB BB B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPIB BB B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* Form the enable E = !(A.BB + AB.B)
XMNE1 E A N1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNE2 N1 BB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNE3 E AB N2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNE4 N2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPE1 P1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPE2 P1 BB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPE3 E AB P1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPE4 E B P1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* Invert the enable
XMNEB EB E VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPEB EB E VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* Copy A onto S while A = B
XMNT S E A VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPT S EB A VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* Store S with a keeper
* While A and B differ the gate is off and the weak keeper (L = 1 um) holds S.
XMNS SB S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPS SB S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNK S SB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1
XMPK S SB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1

* Restore the output
XMNO Y SB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPO Y SB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
