* mu_exor2_1: event XOR, the OR for two-phase events, in pass-transistor form
* X = A ? B : !B is passed by a transmission gate (MNT, MPT) and by the pair MNB, MPB
* whose sources are A and !A; the output inverter restores it as Y = A ^ B.
* Widths are parameters in um; sizes/mu_exor2_1.sizes overrides them by device name.
.subckt mu_exor2_1 A B VGND VNB VPB VPWR Y
+ w_MNA=0.42 w_MPA=0.42 w_MNT=0.42 w_MPT=0.42 w_MNB=0.42 w_MPB=0.42 w_MNO=0.42 w_MPO=0.42
XMNA AN A VGND VNB sky130_fd_pr__nfet_01v8 w={w_MNA} l=0.15
XMPA AN A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={w_MPA} l=0.15
XMNT X A B VNB sky130_fd_pr__nfet_01v8 w={w_MNT} l=0.15
XMPT X AN B VPB sky130_fd_pr__pfet_01v8 w={w_MPT} l=0.15
XMNB X B A VNB sky130_fd_pr__nfet_01v8 w={w_MNB} l=0.15
XMPB X B AN VPB sky130_fd_pr__pfet_01v8 w={w_MPB} l=0.15
XMNO Y X VGND VNB sky130_fd_pr__nfet_01v8 w={w_MNO} l=0.15
XMPO Y X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={w_MPO} l=0.15
.ends
