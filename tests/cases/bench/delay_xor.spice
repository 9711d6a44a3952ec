* Fake event XOR with known delays
*
* A test case for the cell bench's mu_exor2_1 deck, with the cells' ports. Y is an
* exact function of the inputs: each input is delayed by a lossless line per edge, the XOR
* is taken on the analog levels, and Y's falling edges are delayed once more. Every ramp
* keeps its shape, so each 50 % crossing of Y lies a known time after the input's.
*
*  edge     delay
*  A rise   300 ps
*  A fall   200 ps
*  B rise   700 ps
*  B fall   500 ps
*  Y rise   +0 ps
*  Y fall   +50 ps
*
* A line driven by an ideal source and ended in its own impedance repeats its input exactly,
* TD later. The lesser of two delayed copies of an edge rises with the later copy and falls
* with the earlier one, and the greater does the opposite.

.subckt delay_xor A B VGND VNB VPB VPWR Y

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

* Pick each input's later rise and earlier fall
BAD AD VGND V=min(v(A200,VGND),v(A300,VGND))
BBD BD VGND V=min(v(B500,VGND),v(B700,VGND))

* Take the XOR on the levels
* a + b - 2ab/VDD equals b while a = 0 and VDD - b while a = VDD, and the same with a and
* b swapped, so Y's crossing is the moving input's crossing.
BX X VGND V=v(AD,VGND)+v(BD,VGND)-2*v(AD,VGND)*v(BD,VGND)/v(VPWR,VGND)

* Delay Y's falling edges by 50 ps
TX50 X VGND X50 VGND Z0=50 TD=50p
RX50 X50 VGND 50
BY Y VGND V=max(v(X,VGND),v(X50,VGND))

.ends
