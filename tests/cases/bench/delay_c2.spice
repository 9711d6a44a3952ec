* Fake C-element with known delays and dips
*
* A test case for the cell bench's mu_c2_1 deck, with the cells' ports. Y is an exact
* function of the inputs and its own past. The inputs are delayed per edge as in
* delay_xor.spice, and on levels scaled to 1
*
*   y = a b + c (a + b - 2 a b) + g
*
* where c is 1 if y was above half the supply 1 ns before, and 0 if not. While c = 0,
* y = a b, so y stays 0 until both inputs are high; while c = 1, y = a + b - a b, so y stays
* 1 until both are low. The switching input's ramp reaches Y unchanged, because c moves only
* 1 ns after y, when that ramp (83 ps) is over and its factor (a + b - 2 a b) is 0. c is a
* step rather than y itself, so that a bump does not circulate through the 1 ns loop.
*
* g is a known bump while one input moves alone and Y holds: 4 x (1 - x) times a height,
* which peaks at the height halfway through the moving input's ramp and is 0 at both ends.
* It is 0 whenever the move switches Y, so the delays stay exact.
*
*  edge     delay      input moving alone   bump
*  A rise   300 ps     A, Y held at 0       +0.05
*  A fall   200 ps     A, Y held at 1       -0.04
*  B rise   700 ps     B, Y held at 0       +0.03
*  B fall   500 ps     B, Y held at 1       -0.02
*  Y rise   +0 ps
*  Y fall   +50 ps

.subckt delay_c2 A B VGND VNB VPB VPWR Y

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

* Pick each input's later rise and earlier fall, scaled to 1
BAD AD VGND V=min(v(A200,VGND),v(A300,VGND))/v(VPWR,VGND)
BBD BD VGND V=min(v(B500,VGND),v(B700,VGND))/v(VPWR,VGND)

* Keep the state 1 ns late, as 0 or 1
TX1N X VGND X1N VGND Z0=50 TD=1n
RX1N X1N VGND 50
BC C VGND V=u(v(X1N,VGND)-v(VPWR,VGND)/2)

* Switch when both inputs agree
BS S VGND V=v(AD,VGND)*v(BD,VGND)+v(C,VGND)*(v(AD,VGND)+v(BD,VGND)-2*v(AD,VGND)*v(BD,VGND))

* Bump while one input moves alone
BGA GA VGND V=4*v(AD,VGND)*(1-v(AD,VGND))*(0.05*(1-v(BD,VGND))*(1-v(C,VGND))-0.04*v(BD,VGND)*v(C,VGND))
BGB GB VGND V=4*v(BD,VGND)*(1-v(BD,VGND))*(0.03*(1-v(AD,VGND))*(1-v(C,VGND))-0.02*v(AD,VGND)*v(C,VGND))

* Scale back to the supply
BX X VGND V=v(VPWR,VGND)*(v(S,VGND)+v(GA,VGND)+v(GB,VGND))

* Delay Y's falling edges by 50 ps
TX50 X VGND X50 VGND Z0=50 TD=50p
RX50 X50 VGND 50
BY Y VGND V=max(v(X,VGND),v(X50,VGND))

.ends
