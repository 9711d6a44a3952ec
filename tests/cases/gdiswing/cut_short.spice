* Stand-in for mu_gdimux2_1 that is cut short
* The subcircuit has no .ends, so ngspice must stop before any figure.
.subckt mu_gdimux2_1 A B S VGND VNB VPB VPWR Y
RTOP A Y 10k
