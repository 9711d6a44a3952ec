* Stand-in for mu_gdimux2_1 without its output
* The subcircuit has no port Y, so the deck's instance has one node too many and ngspice
* must stop before any figure.
.subckt mu_gdimux2_1 A B S VGND VNB VPB VPWR
RS S VGND 1meg
.ends
