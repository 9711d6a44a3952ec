* mu_gdimux2_1 ports, a stand-in netlist for tests/disturb.test
.subckt mu_gdimux2_1 A B S VGND VNB VPB VPWR Y
.ends
