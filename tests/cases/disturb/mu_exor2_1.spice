* mu_exor2_1 ports, a stand-in netlist for tests/disturb.test
.subckt mu_exor2_1 A B VGND VNB VPB VPWR Y
.ends
