* mu_cplat_1: capture-pass latch, the dual-latch form of Figure 12 of "Micropipelines"
* Latch U follows D while C = 0 and holds while C = 1; latch L follows D while C = 1 and
* holds while C = 0. Each latch drives its storage node (U, L) through a transmission gate
* from D and, in the hold, through one from its own feedback (UF, LF), both selected by C.
* The output gates pass UB = !U while P = 0 and LB = !L while P = 1 onto M, and the output
* inverter restores Q = !M = P ? L : U. The cell is transparent while C = P and holds
* while they differ. CN = !C and PN = !P drive the gates, and Cd = !CN and Pd = !PN are C
* and P amplified by the cell's own inverter pairs, so Cd moves after CN has switched the
* capture gates.
* Widths are parameters in um; sizes/mu_cplat_1.sizes overrides them by device name.
.subckt mu_cplat_1 C D P VGND VNB VPB VPWR Cd Pd Q
+ w_MNCI=0.42 w_MPCI=0.42 w_MNCD=0.42 w_MPCD=0.42
+ w_MNPI=0.42 w_MPPI=0.42 w_MNPD=0.42 w_MPPD=0.42
+ w_MNUD=0.42 w_MPUD=0.42 w_MNUF=0.42 w_MPUF=0.42
+ w_MNUI=0.42 w_MPUI=0.42 w_MNUK=0.42 w_MPUK=0.42
+ w_MNLD=0.42 w_MPLD=0.42 w_MNLF=0.42 w_MPLF=0.42
+ w_MNLI=0.42 w_MPLI=0.42 w_MNLK=0.42 w_MPLK=0.42
+ w_MNMU=0.42 w_MPMU=0.42 w_MNML=0.42 w_MPML=0.42
+ w_MNO=0.42 w_MPO=0.42

* Invert and amplify the controls
XMNCI CN C VGND VNB sky130_fd_pr__nfet_01v8 w={w_MNCI} l=0.15
XMPCI CN C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={w_MPCI} l=0.15
XMNCD Cd CN VGND VNB sky130_fd_pr__nfet_01v8 w={w_MNCD} l=0.15
XMPCD Cd CN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={w_MPCD} l=0.15
XMNPI PN P VGND VNB sky130_fd_pr__nfet_01v8 w={w_MNPI} l=0.15
XMPPI PN P VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={w_MPPI} l=0.15
XMNPD Pd PN VGND VNB sky130_fd_pr__nfet_01v8 w={w_MNPD} l=0.15
XMPPD Pd PN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={w_MPPD} l=0.15

* Latch U: D while C = 0, its feedback UF while C = 1
XMNUD U CN D VNB sky130_fd_pr__nfet_01v8 w={w_MNUD} l=0.15
XMPUD U C D VPB sky130_fd_pr__pfet_01v8 w={w_MPUD} l=0.15
XMNUF U C UF VNB sky130_fd_pr__nfet_01v8 w={w_MNUF} l=0.15
XMPUF U CN UF VPB sky130_fd_pr__pfet_01v8 w={w_MPUF} l=0.15
XMNUI UB U VGND VNB sky130_fd_pr__nfet_01v8 w={w_MNUI} l=0.15
XMPUI UB U VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={w_MPUI} l=0.15
XMNUK UF UB VGND VNB sky130_fd_pr__nfet_01v8 w={w_MNUK} l=0.15
XMPUK UF UB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={w_MPUK} l=0.15

* Latch L: D while C = 1, its feedback LF while C = 0
XMNLD L C D VNB sky130_fd_pr__nfet_01v8 w={w_MNLD} l=0.15
XMPLD L CN D VPB sky130_fd_pr__pfet_01v8 w={w_MPLD} l=0.15
XMNLF L CN LF VNB sky130_fd_pr__nfet_01v8 w={w_MNLF} l=0.15
XMPLF L C LF VPB sky130_fd_pr__pfet_01v8 w={w_MPLF} l=0.15
XMNLI LB L VGND VNB sky130_fd_pr__nfet_01v8 w={w_MNLI} l=0.15
XMPLI LB L VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={w_MPLI} l=0.15
XMNLK LF LB VGND VNB sky130_fd_pr__nfet_01v8 w={w_MNLK} l=0.15
XMPLK LF LB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={w_MPLK} l=0.15

* Pass UB while P = 0 and LB while P = 1, and restore the output
XMNMU M PN UB VNB sky130_fd_pr__nfet_01v8 w={w_MNMU} l=0.15
XMPMU M P UB VPB sky130_fd_pr__pfet_01v8 w={w_MPMU} l=0.15
XMNML M P LB VNB sky130_fd_pr__nfet_01v8 w={w_MNML} l=0.15
XMPML M PN LB VPB sky130_fd_pr__pfet_01v8 w={w_MPML} l=0.15
XMNO Q M VGND VNB sky130_fd_pr__nfet_01v8 w={w_MNO} l=0.15
XMPO Q M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={w_MPO} l=0.15
.ends
