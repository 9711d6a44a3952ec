* mu_gdimux2_1: two-transistor GDI select, Y = S ? B : A
* MPA passes A to Y while S = 0 and MNB passes B to Y while S = 1. There is no restoring
* inverter, so Y reaches only a stated swing: A = 0 leaves Y near the pfet's threshold
* and B = 1 leaves it near vdd less the nfet's (Mutrim architecture, section 1).
* Widths are parameters in um; sizes/mu_gdimux2_1.sizes overrides them by device name.
.subckt mu_gdimux2_1 A B S VGND VNB VPB VPWR Y
+ w_MPA=0.42 w_MNB=0.42
XMPA Y S A VPB sky130_fd_pr__pfet_01v8 w={w_MPA} l=0.15
XMNB Y S B VNB sky130_fd_pr__nfet_01v8 w={w_MNB} l=0.15
.ends
