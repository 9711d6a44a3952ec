* Stand-in for mu_gdimux2_1 whose output is driven by nothing
* Y is a port that no element inside touches, so only the deck's load holds it.
.subckt mu_gdimux2_1 A B S VGND VNB VPB VPWR Y
RS S VGND 1meg
.ends
