* mu_cplat_1 long-hold bench

* Read the runner's settings
* The runner writes bench.inc beside the deck with the kit's model section, .param vdd, .temp,
* the cell's netlist and the hold state, so that one deck serves every state, corner and
* netlist. The state is c_hold, the level of C in the hold (1 closes latch U, 0 closes
* latch L), d_set, the level that the closed latch captures, and p_hold, the level of P, which
* picks the latch that Q shows, each 0 or 1.
.include bench.inc

* Set the full ramp time
* A linear ramp spends 60 % of its time between 20 and 80 %.
.param tfast={50p/0.6}

* Drive the supply and the inputs
VPWR vpwr 0 {vdd}
VC c 0 PWL(0 {(1-c_hold)*vdd} 1n {(1-c_hold)*vdd} {1n+tfast} {c_hold*vdd})
VD d 0 PWL(0 {d_set*vdd} 7n {d_set*vdd} {7n+tfast} {(1-d_set)*vdd})
VP p 0 {p_hold*vdd}

* Place the cell and its loads
XDUT c d p 0 0 vpwr vpwr cd pd q mu_cplat_1
CLOADQ q 0 5f
CLOADC cd 0 5f
CLOADP pd 0 5f

* Sense the simulated temperature
BTEMP tsense 0 V=temper

* Integrate with Gear's method
* The default trapezoidal method rings on small nodes at 1 us steps, which widens the least
* and greatest values by tens of mV without any leakage behind it.
.options method=gear

* Limit the time step to 1 us
* The input edges are breakpoints, so ngspice takes fine steps there by itself. In the hold
* nothing moves faster than the leakage, as in the mu_c2_1 deck.
.tran 10p 1.000007m 0 1u

.control
run

* Report the corner and the hold as simulated
meas tran vdd_v find v(vpwr) at=0.5n
meas tran temp_c find v(tsense) at=0.5n
let hold_us = (time[length(time) - 1] - 7n)*1e6
print vdd_v
print temp_c
print hold_us

* Find each node's range over the hold
meas tran u_min_v min v(xdut.u) from=10n to=1.000007m
meas tran u_max_v max v(xdut.u) from=10n to=1.000007m
meas tran ub_min_v min v(xdut.ub) from=10n to=1.000007m
meas tran ub_max_v max v(xdut.ub) from=10n to=1.000007m
meas tran uf_min_v min v(xdut.uf) from=10n to=1.000007m
meas tran uf_max_v max v(xdut.uf) from=10n to=1.000007m
meas tran l_min_v min v(xdut.l) from=10n to=1.000007m
meas tran l_max_v max v(xdut.l) from=10n to=1.000007m
meas tran lb_min_v min v(xdut.lb) from=10n to=1.000007m
meas tran lb_max_v max v(xdut.lb) from=10n to=1.000007m
meas tran lf_min_v min v(xdut.lf) from=10n to=1.000007m
meas tran lf_max_v max v(xdut.lf) from=10n to=1.000007m
meas tran m_min_v min v(xdut.m) from=10n to=1.000007m
meas tran m_max_v max v(xdut.m) from=10n to=1.000007m
meas tran q_min_v min v(q) from=10n to=1.000007m
meas tran q_max_v max v(q) from=10n to=1.000007m
print u_min_v
print u_max_v
print ub_min_v
print ub_max_v
print uf_min_v
print uf_max_v
print l_min_v
print l_max_v
print lb_min_v
print lb_max_v
print lf_min_v
print lf_max_v
print m_min_v
print m_max_v
print q_min_v
print q_max_v
quit
.endc

.end
