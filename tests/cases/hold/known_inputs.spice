* Known-answer stand-in for mu_c2b_1 in the long-hold deck
* The probed nodes show the inputs that the deck drives. X follows A and ND follows B, so
* over the deck's window, 10 ns to 1.000007 ms, they give the inputs in the hold. NR and Y
* keep the levels that A and B had at 5 ns, between the setting edges at 1 ns and the hold
* edge at 7 ns: a switch closes onto each capacitor until 5 ns and then opens. At 1.6 V the
* deck must give, as least and greatest, x = 1.6 V times a_hold, nd = 1.6 V times b_hold,
* nr = 1.6 V times y_set and y = 1.6 V times (1 - y_set), each within 1 mV. A deck that set
* B to y_set, as the mu_c2_1 deck does, would give y = 1.6 V times y_set.
.subckt mu_c2b_1 A B VGND VNB VPB VPWR Y
BX x VGND V=V(A,VGND)
BND nd VGND V=V(B,VGND)
VSAMPLE sample VGND PWL(0 1 5n 1 5.01n 0)
SNR A nr sample VGND hold_switch
CNR nr VGND 1p
SY B Y sample VGND hold_switch
CY Y VGND 1p
.model hold_switch sw vt=0.5 vh=0 ron=1 roff=1e18
.ends
