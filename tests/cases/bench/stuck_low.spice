* Fake cell whose Y never moves
*
* A test case for the cell bench: Y is held at VGND through 1 kohm whatever the inputs
* do, so no delay can be measured and every high level is at 0 V.

.subckt stuck_low A B VGND VNB VPB VPWR Y

* Hold Y low
RY Y VGND 1k

.ends
