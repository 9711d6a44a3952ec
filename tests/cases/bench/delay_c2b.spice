* Fake C-element with a bubbled input B, with known delays and dips
*
* A test case for the cell bench's mu_c2b_1 deck, with the cells' ports. It is
* delay_c2.spice with B inverted after its delay: the inputs are delayed per edge as there,
* and on levels scaled to 1, with n = 1 - b,
*
*   y = a n + c (a + n - 2 a n) + g
*
* where c is 1 if y was above half the supply 1 ns before, and 0 if not. While c = 0,
* y = a n, so y stays 0 until A is high and B low; while c = 1, y = a + n - a n, so y stays
* 1 until A is low and B high. Y copies A once A differs from B.
*
* g is a known bump while one input moves alone and Y holds: 4 x (1 - x) times a height,
* which peaks at the height halfway through the moving input's ramp and is 0 at both ends.
*
*  edge     delay      input moving alone   bump
*  A rise   300 ps     A, Y held at 0       +0.05
*  A fall   200 ps     A, Y held at 1       -0.04
*  B rise   700 ps     B, Y held at 1       -0.02
*  B fall   500 ps     B, Y held at 0       +0.03
*  Y rise   +0 ps
*  Y fall   +50 ps
*
* So B's fall reaches Y's rise after 500 ps and B's rise reaches Y's fall after 750 ps. A
* deck that timed B's rise to Y's rise, or B's fall to Y's fall, would land on another event.

.subckt delay_c2b A B VGND VNB VPB VPWR Y

* Delay A by 200 and 300 ps
TA200 A VGND A200 VGND Z0=50 TD=200p
RA200 A200 VGND 50
TA300 A VGND A300 VGND Z0=50 TD=300p
RA300 A300 VGND 50

* Delay B by 500 and 700 ps
TB500 B VGND B500 VGND Z0=50 TD=500p
RB500 B500 VGND 50
TB700 B VGND B700 VGND Z0=50 TD=700p
RB700 B700 VGND 50

* Pick A's later rise and earlier fall, and invert B's, scaled to 1
BAD AD VGND V=min(v(A200,VGND),v(A300,VGND))/v(VPWR,VGND)
BND ND VGND V=1-min(v(B500,VGND),v(B700,VGND))/v(VPWR,VGND)

* Keep the state 1 ns late, as 0 or 1
TX1N X VGND X1N VGND Z0=50 TD=1n
RX1N X1N VGND 50
BC C VGND V=u(v(X1N,VGND)-v(VPWR,VGND)/2)

* Switch when A differs from B
BS S VGND V=v(AD,VGND)*v(ND,VGND)+v(C,VGND)*(v(AD,VGND)+v(ND,VGND)-2*v(AD,VGND)*v(ND,VGND))

* Bump while one input moves alone
BGA GA VGND V=4*v(AD,VGND)*(1-v(AD,VGND))*(0.05*(1-v(ND,VGND))*(1-v(C,VGND))-0.04*v(ND,VGND)*v(C,VGND))
BGB GB VGND V=4*v(ND,VGND)*(1-v(ND,VGND))*(0.03*(1-v(AD,VGND))*(1-v(C,VGND))-0.02*v(AD,VGND)*v(C,VGND))

* Scale back to the supply
BX X VGND V=v(VPWR,VGND)*(v(S,VGND)+v(GA,VGND)+v(GB,VGND))

* Delay Y's falling edges by 50 ps
TX50 X VGND X50 VGND Z0=50 TD=50p
RX50 X50 VGND 50
BY Y VGND V=max(v(X,VGND),v(X50,VGND))

.ends
