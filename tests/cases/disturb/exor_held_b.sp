* mu_exor2_1 with B held, a second simulation for tests/disturb.test
*
* Written apart from benches/disturb/run.tcl: two copies of the cell, each input driven by
* its own sky130_fd_sc_hd__inv_1, Y loaded with 5 fF. Copy 0 holds B at 0 V and copy 1 at
* the supply, while A rises at 2 ns and falls at 8 ns, each from a state settled since the
* operating point or for 6 ns. The inverters' inputs ramp over 83.3 ps. The test writes a
* head before this text with the kit's section, vdd, the temperature, the kit's cells and
* the extracted netlist, and compares B's range after each edge with the bench's figures.

.options method=gear

* Drive the supplies
VVPWR vpwr 0 {vdd}
VGROUND vgnd 0 0

* Drive A rising at 2 ns and falling at 8 ns, and B at its held level
VA a_in 0 PWL(0 {vdd} 2n {vdd} 2.08333n 0 8n 0 8.08333n {vdd})
VB0 b0_in 0 {vdd}
VB1 b1_in 0 0
XA0 a_in vgnd vgnd vpwr vpwr a0 sky130_fd_sc_hd__inv_1
XA1 a_in vgnd vgnd vpwr vpwr a1 sky130_fd_sc_hd__inv_1
XB0 b0_in vgnd vgnd vpwr vpwr b0 sky130_fd_sc_hd__inv_1
XB1 b1_in vgnd vgnd vpwr vpwr b1 sky130_fd_sc_hd__inv_1

* Place both copies
X0 a0 b0 vgnd vgnd vpwr vpwr y0 mu_exor2_1
X1 a1 b1 vgnd vgnd vpwr vpwr y1 mu_exor2_1
C0 y0 0 5f
C1 y1 0 5f

.control
tran 1p 14n 0 5p
meas tran b0_rise_max max v(b0) from=2n to=8n
meas tran b0_rise_min min v(b0) from=2n to=8n
meas tran b0_fall_max max v(b0) from=8n to=14n
meas tran b0_fall_min min v(b0) from=8n to=14n
meas tran b1_rise_max max v(b1) from=2n to=8n
meas tran b1_rise_min min v(b1) from=2n to=8n
meas tran b1_fall_max max v(b1) from=8n to=14n
meas tran b1_fall_min min v(b1) from=8n to=14n
print b0_rise_max
print b0_rise_min
print b0_fall_max
print b0_fall_min
print b1_rise_max
print b1_rise_min
print b1_fall_max
print b1_fall_min
quit
.endc

.end
