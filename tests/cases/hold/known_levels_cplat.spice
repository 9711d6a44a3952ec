* Known-answer stand-in for mu_cplat_1 in the long-hold deck
* Behavioural sources set each probed node to a known share of the supply, whatever the inputs:
* U at 0.05, UB at 0.15, UF at 0.25, L at 0.35, LB at 0.45, LF at 0.55 and Q at 0.95 of VPWR,
* and M on a ramp from 0.6 of VPWR at time 0 to 0.8 of VPWR at 1 ms. Over the deck's window,
* 10 ns to 1.000007 ms, at 1.6 V the deck must give u 0.080 V, ub 0.240 V, uf 0.400 V,
* l 0.560 V, lb 0.720 V, lf 0.880 V and q 1.520 V as least and greatest, m_min_v 0.960 V and
* m_max_v 1.280 V, each within 1 mV.
.subckt mu_cplat_1 C D P VGND VNB VPB VPWR Cd Pd Q
BU u VGND V=0.05*V(VPWR,VGND)
BUB ub VGND V=0.15*V(VPWR,VGND)
BUF uf VGND V=0.25*V(VPWR,VGND)
BL l VGND V=0.35*V(VPWR,VGND)
BLB lb VGND V=0.45*V(VPWR,VGND)
BLF lf VGND V=0.55*V(VPWR,VGND)
BM m VGND V=V(VPWR,VGND)*(0.6+0.2*time/1m)
BQ Q VGND V=0.95*V(VPWR,VGND)
.ends
