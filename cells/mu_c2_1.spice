* mu_c2_1: two-input Muller C-element as a pass-gate select
* The storage node X is driven through one of two transmission gates, selected by the
* state itself: while Y = 0 the gate MNT0, MPT0 passes NAND(A, B), and while Y = 1 the
* gate MNT1, MPT1 passes NOR(A, B). Y = !X. The selected input equals X whenever the
* element must hold, so no input edge can reach X unless both inputs agree.
* Widths are parameters in um; sizes/mu_c2_1.sizes overrides them by device name.
.subckt mu_c2_1 A B VGND VNB VPB VPWR Y
+ w_MNNA=0.42 w_MNNB=0.42 w_MPNA=0.42 w_MPNB=0.42
+ w_MNRA=0.42 w_MNRB=0.42 w_MPRA=0.42 w_MPRB=0.42
+ w_MNT0=0.42 w_MPT0=0.42 w_MNT1=0.42 w_MPT1=0.42 w_MNO=0.42 w_MPO=0.42
XMNNA ND A N1 VNB sky130_fd_pr__nfet_01v8 w={w_MNNA} l=0.15
XMNNB N1 B VGND VNB sky130_fd_pr__nfet_01v8 w={w_MNNB} l=0.15
XMPNA ND A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={w_MPNA} l=0.15
XMPNB ND B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={w_MPNB} l=0.15
XMNRA NR A VGND VNB sky130_fd_pr__nfet_01v8 w={w_MNRA} l=0.15
XMNRB NR B VGND VNB sky130_fd_pr__nfet_01v8 w={w_MNRB} l=0.15
XMPRA NR A P1 VPB sky130_fd_pr__pfet_01v8_hvt w={w_MPRA} l=0.15
XMPRB P1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={w_MPRB} l=0.15
XMNT0 X X ND VNB sky130_fd_pr__nfet_01v8 w={w_MNT0} l=0.15
XMPT0 X Y ND VPB sky130_fd_pr__pfet_01v8_hvt w={w_MPT0} l=0.15
XMNT1 X Y NR VNB sky130_fd_pr__nfet_01v8 w={w_MNT1} l=0.15
XMPT1 X X NR VPB sky130_fd_pr__pfet_01v8_hvt w={w_MPT1} l=0.15
XMNO Y X VGND VNB sky130_fd_pr__nfet_01v8 w={w_MNO} l=0.15
XMPO Y X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={w_MPO} l=0.15
.ends
