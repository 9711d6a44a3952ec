* c2_state_select: first drawing of mu_c2_1
.subckt c2_state_select A B VGND VNB VPB VPWR Y
* Form NAND(A, B) and NOR(A, B)
* Every device is 0.42 um wide and every pfet is pfet_01v8_hvt, as that drawing had them.
XMNNA ND A N1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNNB N1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPNA ND A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPNB ND B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNRA NR A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNRB NR B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPRA NR A P1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPRB P1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* Select the storage node's source by the state
* While Y = 0 a transmission gate passes NAND(A, B) and while Y = 1 one passes NOR(A, B).
* The gates are driven by Y and by the stored node X itself, so X falls and rises through a
* device whose gate is its own drain.
XMNT0 X X ND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPT0 X Y ND VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNT1 X Y NR VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPT1 X X NR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNO Y X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPO Y X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
