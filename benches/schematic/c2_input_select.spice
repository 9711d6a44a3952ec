* c2_input_select: the C-element selected by input B, for the form study
* B selects NOR(A, Y) while B = 1 and NAND(A, Y) while B = 0 onto the storage node X, and
* Y = !X. This is the form that the second review of the plan suggests. The selected input
* equals X whenever the element must hold, and the select is driven by the input B and
* its inverse BN, not by the state.
* Every device is 0.42 um wide and every pfet is pfet_01v8_hvt. The form is not drawn.
.subckt c2_input_select A B VGND VNB VPB VPWR Y

* Form NAND(A, Y) and NOR(A, Y)
XMNNA ND A N1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNNB N1 Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPNA ND A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPNB ND Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNRA NR A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNRB NR Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPRA NR A P1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPRB P1 Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* Select by the input B
XMNT0 X BN ND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPT0 X B ND VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNT1 X B NR VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPT1 X BN NR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* Restore the output and invert B
XMNO Y X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPO Y X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNI BN B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPI BN B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
