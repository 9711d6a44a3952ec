* mu_c2_1 long-hold bench

* Read the runner's settings
* The runner writes bench.inc beside the deck with the kit's model section, .param vdd, .temp,
* the cell's netlist and the hold state, so that one deck serves every state, corner and
* netlist. The state is y_set, the level both inputs take first, and a_hold and b_hold,
* the inputs in the hold, each 0 or 1.
.include bench.inc

* Set the full ramp time
* A linear ramp spends 60 % of its time between 20 and 80 %.
.param tfast={50p/0.6}

* Drive the supply and the inputs
VPWR vpwr 0 {vdd}
VA a 0 PWL(0 {(1-y_set)*vdd} 1n {(1-y_set)*vdd} {1n+tfast} {y_set*vdd}
+ 7n {y_set*vdd} {7n+tfast} {a_hold*vdd})
VB b 0 PWL(0 {(1-y_set)*vdd} 1n {(1-y_set)*vdd} {1n+tfast} {y_set*vdd}
+ 7n {y_set*vdd} {7n+tfast} {b_hold*vdd})

* Place the cell and its load
XDUT a b 0 0 vpwr vpwr y mu_c2_1
CLOAD y 0 5f

* Sense the simulated temperature
BTEMP tsense 0 V=temper

* Integrate with Gear's method
* The default trapezoidal method rings on small nodes at 1 us steps, which widens the least
* and greatest values by tens of mV without any leakage behind it.
.options method=gear

* Limit the time step to 1 us
* The input edges are breakpoints, so ngspice takes fine steps there by itself. In the hold
* nothing moves faster than the leakage; at 100 ns steps ND's least value with XMPNY
* deleted moved by 0.1 mV with Gear integration (run of 2026-12-20 22:53 UTC).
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
meas tran x_min_v min v(xdut.x) from=10n to=1.000007m
meas tran x_max_v max v(xdut.x) from=10n to=1.000007m
meas tran nd_min_v min v(xdut.nd) from=10n to=1.000007m
meas tran nd_max_v max v(xdut.nd) from=10n to=1.000007m
meas tran nr_min_v min v(xdut.nr) from=10n to=1.000007m
meas tran nr_max_v max v(xdut.nr) from=10n to=1.000007m
meas tran y_min_v min v(y) from=10n to=1.000007m
meas tran y_max_v max v(y) from=10n to=1.000007m
print x_min_v
print x_max_v
print nd_min_v
print nd_max_v
print nr_min_v
print nr_max_v
print y_min_v
print y_max_v
quit
.endc

.end
