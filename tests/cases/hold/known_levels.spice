* Known-answer stand-in for mu_c2_1 in the long-hold deck
* Behavioural sources set each probed node to a known share of the supply, whatever the inputs:
* X at 0.25, NR at 0.1 and Y at 0.75 of VPWR, and ND on a ramp from 0.5 of VPWR at time 0 to
* 0.7 of VPWR at 1 ms. Over the deck's window, 10 ns to 1.000007 ms, at 1.6 V the deck must
* give x 0.400 V, nr 0.160 V and y 1.200 V as least and greatest, nd_min_v 0.800 V and
* nd_max_v 1.120 V, each within 1 mV.
.subckt mu_c2_1 A B VGND VNB VPB VPWR Y
BX x VGND V=0.25*V(VPWR,VGND)
BND nd VGND V=V(VPWR,VGND)*(0.5+0.2*time/1m)
BNR nr VGND V=0.1*V(VPWR,VGND)
BY Y VGND V=0.75*V(VPWR,VGND)
.ends
