* Fake capture-pass latch with known delays
*
* A test case for the cell bench's mu_cplat_1 deck, with the cell's ports. On levels scaled
* to 1, latch U follows D while C = 0 and latch L while C = 1, each holding through a 1 ns
* delay line while closed:
*
*   u = (1 - c) d + c u(t - 1 ns)      l = c d + (1 - c) l(t - 1 ns)
*
* and Q passes l, delayed 100 ps more, while P = 1 and u while P = 0:
*
*   q = p l(t - 100 ps) + (1 - p) u
*
* D, P, Cd and Pd are delayed per edge as in delay_xor.spice, and Q's falling edges by
* 50 ps more. The deck holds D still around every C edge, so the latches' mixes during C's
* ramp are of two equal values.
*
*  edge     delay
*  D rise   300 ps, to both latches
*  D fall   200 ps
*  L        +100 ps on the way to Q
*  P rise   700 ps, for Q's select
*  P fall   500 ps
*  Q fall   +50 ps
*  C to Cd  rise 400 ps, fall 250 ps
*  P to Pd  rise 600 ps, fall 350 ps

.subckt delay_cplat C D P VGND VNB VPB VPWR Cd Pd Q

* Delay D by 200 and 300 ps
TD200 D VGND D200 VGND Z0=50 TD=200p
RD200 D200 VGND 50
TD300 D VGND D300 VGND Z0=50 TD=300p
RD300 D300 VGND 50

* Delay P by 350, 500, 600 and 700 ps
TP350 P VGND P350 VGND Z0=50 TD=350p
RP350 P350 VGND 50
TP500 P VGND P500 VGND Z0=50 TD=500p
RP500 P500 VGND 50
TP600 P VGND P600 VGND Z0=50 TD=600p
RP600 P600 VGND 50
TP700 P VGND P700 VGND Z0=50 TD=700p
RP700 P700 VGND 50

* Delay C by 250 and 400 ps
TC250 C VGND C250 VGND Z0=50 TD=250p
RC250 C250 VGND 50
TC400 C VGND C400 VGND Z0=50 TD=400p
RC400 C400 VGND 50

* Pick each input's later rise and earlier fall, scaled to 1
BDD DD VGND V=min(v(D200,VGND),v(D300,VGND))/v(VPWR,VGND)
BPS PS VGND V=min(v(P500,VGND),v(P700,VGND))/v(VPWR,VGND)
BCS CS VGND V=v(C,VGND)/v(VPWR,VGND)

* Keep both latches through 1 ns delay lines
TU1 U VGND U1 VGND Z0=50 TD=1n
RU1 U1 VGND 50
TL1 L VGND L1 VGND Z0=50 TD=1n
RL1 L1 VGND 50
BU U VGND V=(1-v(CS,VGND))*v(DD,VGND)+v(CS,VGND)*v(U1,VGND)
BL L VGND V=v(CS,VGND)*v(DD,VGND)+(1-v(CS,VGND))*v(L1,VGND)

* Delay L by 100 ps on its way to Q
TL100 L VGND L100 VGND Z0=50 TD=100p
RL100 L100 VGND 50

* Select the latch and delay Q's falling edges by 50 ps
BS S VGND V=v(PS,VGND)*v(L100,VGND)+(1-v(PS,VGND))*v(U,VGND)
TS50 S VGND S50 VGND Z0=50 TD=50p
RS50 S50 VGND 50
BQ Q VGND V=v(VPWR,VGND)*max(v(S,VGND),v(S50,VGND))

* Copy C and P to Cd and Pd
BCD Cd VGND V=min(v(C250,VGND),v(C400,VGND))
BPD Pd VGND V=min(v(P350,VGND),v(P600,VGND))

.ends
