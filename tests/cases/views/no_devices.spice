* Case netlist of the views tests: mu_c2_1's subcircuit with wiring capacitance and no
* device, as an extraction that lost its devices would give.
.subckt mu_c2_1 A B VGND VNB VPB VPWR Y
Cw0 A VGND 3.339e-17
Cw1 B VGND 4.358e-17
Cw2 Y VGND 1.2e-16
.ends
