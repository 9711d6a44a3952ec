* case_xor2 ports, a stand-in netlist for tests/datasheet.test
.subckt case_xor2 A B VGND VNB VPB VPWR Y
.ends
