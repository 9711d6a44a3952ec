* mu_c2b_1: two-input Muller C-element with a bubbled input B, as a pass-gate select
* Y = C(A, !B): Y copies A when A differs from B and holds while A = B. Input B selects the
* storage node's source through two transmission gates: while B = 1 the gate MNT1, MPT1
* passes NAND(A, Y), and while B = 0 the gate MNT0, MPT0 passes NOR(A, Y). Y = !X. Whenever
* the element must hold, the selected gate's output already equals X, so no input edge
* reaches X unless A differs from B. BN = !B drives the gates.
* Widths are parameters in um; sizes/mu_c2b_1.sizes overrides them by device name.
.subckt mu_c2b_1 A B VGND VNB VPB VPWR Y
+ w_MNNY=0.42 w_MNNA=0.42 w_MPNA=0.42 w_MPNY=0.42
+ w_MNRA=0.42 w_MNRY=0.42 w_MPRY=0.42 w_MPRA=0.42
+ w_MNT0=0.42 w_MPT0=0.42 w_MNT1=0.42 w_MPT1=0.42
+ w_MNO=0.42 w_MPO=0.42 w_MNI=0.42 w_MPI=0.42
XMNNY ND Y N1 VNB sky130_fd_pr__nfet_01v8 w={w_MNNY} l=0.15
XMNNA N1 A VGND VNB sky130_fd_pr__nfet_01v8 w={w_MNNA} l=0.15
XMPNA ND A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={w_MPNA} l=0.15
XMPNY ND Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={w_MPNY} l=0.15
XMNRA NR A VGND VNB sky130_fd_pr__nfet_01v8 w={w_MNRA} l=0.15
XMNRY NR Y VGND VNB sky130_fd_pr__nfet_01v8 w={w_MNRY} l=0.15
XMPRY NR Y P1 VPB sky130_fd_pr__pfet_01v8_hvt w={w_MPRY} l=0.15
XMPRA P1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={w_MPRA} l=0.15
XMNT0 X BN NR VNB sky130_fd_pr__nfet_01v8 w={w_MNT0} l=0.15
XMPT0 X B NR VPB sky130_fd_pr__pfet_01v8 w={w_MPT0} l=0.15
XMNT1 X B ND VNB sky130_fd_pr__nfet_01v8 w={w_MNT1} l=0.15
XMPT1 X BN ND VPB sky130_fd_pr__pfet_01v8 w={w_MPT1} l=0.15
XMNO Y X VGND VNB sky130_fd_pr__nfet_01v8 w={w_MNO} l=0.15
XMPO Y X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={w_MPO} l=0.15
XMNI BN B VGND VNB sky130_fd_pr__nfet_01v8 w={w_MNI} l=0.15
XMPI BN B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={w_MPI} l=0.15
.ends
