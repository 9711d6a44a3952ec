* mu_c2_1 cell bench

* Read the runner's settings
* The runner writes bench.inc beside the deck with the kit's model section, .param vdd, .temp
* and the subcircuit dut (the cell as extracted or as its schematic, or a study form of the
* C-element), so that one deck serves every corner and netlist.
.include bench.inc

* Set the full ramp times
* A linear ramp spends 60 % of its time between 20 and 80 %.
.param tfast={50p/0.6}
.param tslow={1.5n/0.6}

* Drive the supply and the inputs
VPWR vpwr 0 {vdd}
VA a 0 PWL(0 0
+ 1n 0 {1n+tfast} {vdd}
+ 13n {vdd} {13n+tfast} 0
+ 31n 0 {31n+tfast} {vdd}
+ 43n {vdd} {43n+tfast} 0
+ 49n 0 {49n+tslow} {vdd}
+ 55n {vdd} {55n+tfast} 0
+ 73n 0 {73n+tfast} {vdd}
+ 85n {vdd} {85n+tslow} 0
+ 91n 0 {91n+tfast} {vdd})
VB b 0 PWL(0 0
+ 7n 0 {7n+tfast} {vdd}
+ 19n {vdd} {19n+tfast} 0
+ 25n 0 {25n+tfast} {vdd}
+ 37n {vdd} {37n+tfast} 0
+ 61n 0 {61n+tslow} {vdd}
+ 67n {vdd} {67n+tfast} 0
+ 79n 0 {79n+tfast} {vdd}
+ 97n {vdd} {97n+tslow} 0)

* Place the cell and its load
XDUT a b 0 0 vpwr vpwr y dut
CLOAD y 0 5f

* Sense the simulated temperature
BTEMP tsense 0 V=temper

* Limit the time step to 10 ps
.tran 1p 103n 0 10p

.control
run

* Report the corner as simulated
meas tran vdd_v find v(vpwr) at=0.5n
meas tran temp_c find v(tsense) at=0.5n
let step_ps = 6000
let half = vdd_v/2
print vdd_v
print temp_c
print step_ps

* Time the switching arcs
* Crossings are counted from time zero, so a Y edge that came early makes the delay negative
* or longer than a step.
meas tran d2 trig v(b) val=$&half rise=1 targ v(y) val=$&half rise=1
meas tran d4 trig v(b) val=$&half fall=1 targ v(y) val=$&half fall=1
meas tran d6 trig v(a) val=$&half rise=2 targ v(y) val=$&half rise=2
meas tran d8 trig v(a) val=$&half fall=2 targ v(y) val=$&half fall=2
let c2_delay_b_rise_y_rise_ps = d2*1e12
let c2_delay_b_fall_y_fall_ps = d4*1e12
let c2_delay_a_rise_y_rise_ps = d6*1e12
let c2_delay_a_fall_y_fall_ps = d8*1e12
print c2_delay_b_rise_y_rise_ps
print c2_delay_b_fall_y_fall_ps
print c2_delay_a_rise_y_rise_ps
print c2_delay_a_fall_y_fall_ps

* Sample the levels after switching
meas tran c2_level_b_rise_y_rise_v find v(y) at=10n
meas tran c2_level_b_fall_y_fall_v find v(y) at=22n
meas tran c2_level_a_rise_y_rise_v find v(y) at=34n
meas tran c2_level_a_fall_y_fall_v find v(y) at=46n
print c2_level_b_rise_y_rise_v
print c2_level_b_fall_y_fall_v
print c2_level_a_rise_y_rise_v
print c2_level_a_fall_y_fall_v

* Sample the holds mid-step
meas tran c2_hold_a_rise_v find v(y) at=4n
meas tran c2_hold_a_fall_v find v(y) at=16n
meas tran c2_hold_b_rise_v find v(y) at=28n
meas tran c2_hold_b_fall_v find v(y) at=40n
print c2_hold_a_rise_v
print c2_hold_a_fall_v
print c2_hold_b_rise_v
print c2_hold_b_fall_v

* Find the slow-edge dips
meas tran ymax9 max v(y) from=49n to=55n
meas tran ymax11 max v(y) from=61n to=67n
meas tran ymin15 min v(y) from=85n to=91n
meas tran ymin17 min v(y) from=97n to=103n
let c2_hold_dip_a_rise_v = ymax9
let c2_hold_dip_b_rise_v = ymax11
let c2_hold_dip_a_fall_v = vdd_v - ymin15
let c2_hold_dip_b_fall_v = vdd_v - ymin17
print c2_hold_dip_a_rise_v
print c2_hold_dip_b_rise_v
print c2_hold_dip_a_fall_v
print c2_hold_dip_b_fall_v
quit
.endc

.end
