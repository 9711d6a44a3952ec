* mu_exor2_1 cell bench

* Read the runner's settings
* The runner writes bench.inc beside the deck with the kit's model section, .param vdd, .temp
* and the subcircuit dut (the cell as extracted or as its schematic), so that one deck serves
* every corner and netlist.
.include bench.inc

* Set the full ramp time
* A linear ramp spends 60 % of its time between 20 and 80 %.
.param tfast={50p/0.6}

* Drive the supply and the inputs
* Events 1 to 4 move A first and events 5 to 8 move B first, so each input's edge meets both
* levels of the other.
VPWR vpwr 0 {vdd}
VA a 0 PWL(0 0
+ 1n 0 {1n+tfast} {vdd}
+ 13n {vdd} {13n+tfast} 0
+ 31n 0 {31n+tfast} {vdd}
+ 43n {vdd} {43n+tfast} 0)
VB b 0 PWL(0 0
+ 7n 0 {7n+tfast} {vdd}
+ 19n {vdd} {19n+tfast} 0
+ 25n 0 {25n+tfast} {vdd}
+ 37n {vdd} {37n+tfast} 0)

* Place the cell and its load
XDUT a b 0 0 vpwr vpwr y dut
CLOAD y 0 5f

* Sense the simulated temperature
BTEMP tsense 0 V=temper

* Limit the time step to 10 ps
.tran 1p 49n 0 10p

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

* Time every arc
* Crossings are counted from time zero, so a Y edge that came early or went missing makes a
* delay negative or longer than a step.
meas tran d1 trig v(a) val=$&half rise=1 targ v(y) val=$&half rise=1
meas tran d2 trig v(b) val=$&half rise=1 targ v(y) val=$&half fall=1
meas tran d3 trig v(a) val=$&half fall=1 targ v(y) val=$&half rise=2
meas tran d4 trig v(b) val=$&half fall=1 targ v(y) val=$&half fall=2
meas tran d5 trig v(b) val=$&half rise=2 targ v(y) val=$&half rise=3
meas tran d6 trig v(a) val=$&half rise=2 targ v(y) val=$&half fall=3
meas tran d7 trig v(b) val=$&half fall=2 targ v(y) val=$&half rise=4
meas tran d8 trig v(a) val=$&half fall=2 targ v(y) val=$&half fall=4
let xor_delay_a_rise_y_rise_ps = d1*1e12
let xor_delay_b_rise_y_fall_ps = d2*1e12
let xor_delay_a_fall_y_rise_ps = d3*1e12
let xor_delay_b_fall_y_fall_ps = d4*1e12
let xor_delay_b_rise_y_rise_ps = d5*1e12
let xor_delay_a_rise_y_fall_ps = d6*1e12
let xor_delay_b_fall_y_rise_ps = d7*1e12
let xor_delay_a_fall_y_fall_ps = d8*1e12
print xor_delay_a_rise_y_rise_ps
print xor_delay_b_rise_y_fall_ps
print xor_delay_a_fall_y_rise_ps
print xor_delay_b_fall_y_fall_ps
print xor_delay_b_rise_y_rise_ps
print xor_delay_a_rise_y_fall_ps
print xor_delay_b_fall_y_rise_ps
print xor_delay_a_fall_y_fall_ps

* Sample the levels mid-step
meas tran xor_level_a_rise_y_rise_v find v(y) at=4n
meas tran xor_level_b_rise_y_fall_v find v(y) at=10n
meas tran xor_level_a_fall_y_rise_v find v(y) at=16n
meas tran xor_level_b_fall_y_fall_v find v(y) at=22n
meas tran xor_level_b_rise_y_rise_v find v(y) at=28n
meas tran xor_level_a_rise_y_fall_v find v(y) at=34n
meas tran xor_level_b_fall_y_rise_v find v(y) at=40n
meas tran xor_level_a_fall_y_fall_v find v(y) at=46n
print xor_level_a_rise_y_rise_v
print xor_level_b_rise_y_fall_v
print xor_level_a_fall_y_rise_v
print xor_level_b_fall_y_fall_v
print xor_level_b_rise_y_rise_v
print xor_level_a_rise_y_fall_v
print xor_level_b_fall_y_rise_v
print xor_level_a_fall_y_fall_v
quit
.endc

.end
