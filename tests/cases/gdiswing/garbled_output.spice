* Stand-in for mu_gdimux2_1 whose output is no number
* Y is the square root of a negative voltage, so ngspice reports an error at every time
* point, every sample of Y fails, and the deck must print no figure.
.subckt mu_gdimux2_1 A B S VGND VNB VPB VPWR Y
BY Y VGND V=sqrt(V(S,VGND)-V(VPWR,VGND)-1)
.ends
