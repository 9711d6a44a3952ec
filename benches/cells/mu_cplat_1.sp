* mu_cplat_1 cell bench

* Read the runner's settings
* The runner writes bench.inc beside the deck with the kit's model section, .param vdd, .temp
* and the subcircuit dut (the cell as extracted or as its schematic, or the cell with C and P
* swapped at the instance), so that one deck serves every corner and netlist.
.include bench.inc

* Set the full ramp time
* A linear ramp spends 60 % of its time between 20 and 80 %.
.param tfast={50p/0.6}

* Drive the supply and the inputs
* The first four events capture and pass D = 0 through both latches, so that both hold 0
* and C = P = 0 when the measured events begin.
VPWR vpwr 0 {vdd}
VC c 0 PWL(0 0
+ 1n 0 {1n+tfast} {vdd}
+ 13n {vdd} {13n+tfast} 0
+ 31n 0 {31n+tfast} {vdd}
+ 55n {vdd} {55n+tfast} 0
+ 73n 0 {73n+tfast} {vdd}
+ 97n {vdd} {97n+tfast} 0)
VP p 0 PWL(0 0
+ 7n 0 {7n+tfast} {vdd}
+ 19n {vdd} {19n+tfast} 0
+ 43n 0 {43n+tfast} {vdd}
+ 67n {vdd} {67n+tfast} 0
+ 85n 0 {85n+tfast} {vdd}
+ 109n {vdd} {109n+tfast} 0)
VD d 0 PWL(0 0
+ 25n 0 {25n+tfast} {vdd}
+ 37n {vdd} {37n+tfast} 0
+ 49n 0 {49n+tfast} {vdd}
+ 61n {vdd} {61n+tfast} 0
+ 79n 0 {79n+tfast} {vdd}
+ 91n {vdd} {91n+tfast} 0
+ 103n 0 {103n+tfast} {vdd}
+ 115n {vdd} {115n+tfast} 0)

* Place the cell and its loads
XDUT c d p 0 0 vpwr vpwr cd pd q dut
CLOADQ q 0 5f
CLOADC cd 0 5f
CLOADP pd 0 5f

* Sense the simulated temperature
BTEMP tsense 0 V=temper

* Limit the time step to 10 ps
.tran 1p 121n 0 10p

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

* Time the arcs to Q
* Crossings are counted from time zero, so an output edge that came early or went missing
* makes a delay negative or longer than a step.
meas tran d1 trig v(d) val=$&half rise=1 targ v(q) val=$&half rise=1
meas tran d4 trig v(p) val=$&half rise=2 targ v(q) val=$&half fall=1
meas tran d5 trig v(d) val=$&half rise=2 targ v(q) val=$&half rise=2
meas tran d8 trig v(p) val=$&half fall=2 targ v(q) val=$&half fall=2
meas tran d11 trig v(p) val=$&half rise=3 targ v(q) val=$&half rise=3
meas tran d12 trig v(d) val=$&half fall=3 targ v(q) val=$&half fall=3
meas tran d15 trig v(p) val=$&half fall=3 targ v(q) val=$&half rise=4
meas tran d16 trig v(d) val=$&half fall=4 targ v(q) val=$&half fall=4
let cplat_delay_d_rise_q_rise_u_ps = d1*1e12
let cplat_delay_p_rise_q_fall_ps = d4*1e12
let cplat_delay_d_rise_q_rise_l_ps = d5*1e12
let cplat_delay_p_fall_q_fall_ps = d8*1e12
let cplat_delay_p_rise_q_rise_ps = d11*1e12
let cplat_delay_d_fall_q_fall_l_ps = d12*1e12
let cplat_delay_p_fall_q_rise_ps = d15*1e12
let cplat_delay_d_fall_q_fall_u_ps = d16*1e12
print cplat_delay_d_rise_q_rise_u_ps
print cplat_delay_p_rise_q_fall_ps
print cplat_delay_d_rise_q_rise_l_ps
print cplat_delay_p_fall_q_fall_ps
print cplat_delay_p_rise_q_rise_ps
print cplat_delay_d_fall_q_fall_l_ps
print cplat_delay_p_fall_q_rise_ps
print cplat_delay_d_fall_q_fall_u_ps

* Time the amplified controls
* The second edge of each control is the first measured one; the first belongs to the
* preamble.
meas tran dc2 trig v(c) val=$&half rise=2 targ v(cd) val=$&half rise=2
meas tran dc6 trig v(c) val=$&half fall=2 targ v(cd) val=$&half fall=2
meas tran dp4 trig v(p) val=$&half rise=2 targ v(pd) val=$&half rise=2
meas tran dp8 trig v(p) val=$&half fall=2 targ v(pd) val=$&half fall=2
let cplat_delay_c_rise_cd_rise_ps = dc2*1e12
let cplat_delay_c_fall_cd_fall_ps = dc6*1e12
let cplat_delay_p_rise_pd_rise_ps = dp4*1e12
let cplat_delay_p_fall_pd_fall_ps = dp8*1e12
print cplat_delay_c_rise_cd_rise_ps
print cplat_delay_c_fall_cd_fall_ps
print cplat_delay_p_rise_pd_rise_ps
print cplat_delay_p_fall_pd_fall_ps

* Sample the levels after switching
meas tran cplat_level_d_rise_q_rise_u_v find v(q) at=28n
meas tran cplat_level_p_rise_q_fall_v find v(q) at=46n
meas tran cplat_level_d_rise_q_rise_l_v find v(q) at=52n
meas tran cplat_level_p_fall_q_fall_v find v(q) at=70n
meas tran cplat_level_p_rise_q_rise_v find v(q) at=88n
meas tran cplat_level_d_fall_q_fall_l_v find v(q) at=94n
meas tran cplat_level_p_fall_q_rise_v find v(q) at=112n
meas tran cplat_level_d_fall_q_fall_u_v find v(q) at=118n
print cplat_level_d_rise_q_rise_u_v
print cplat_level_p_rise_q_fall_v
print cplat_level_d_rise_q_rise_l_v
print cplat_level_p_fall_q_fall_v
print cplat_level_p_rise_q_rise_v
print cplat_level_d_fall_q_fall_l_v
print cplat_level_p_fall_q_rise_v
print cplat_level_d_fall_q_fall_u_v

* Sample the holds
meas tran cplat_hold_c_rise_q1_v find v(q) at=34n
meas tran cplat_hold_d_fall_u_v find v(q) at=40n
meas tran cplat_hold_c_fall_q1_v find v(q) at=58n
meas tran cplat_hold_d_fall_l_v find v(q) at=64n
meas tran cplat_hold_c_rise_q0_v find v(q) at=76n
meas tran cplat_hold_d_rise_u_v find v(q) at=82n
meas tran cplat_hold_c_fall_q0_v find v(q) at=100n
meas tran cplat_hold_d_rise_l_v find v(q) at=106n
print cplat_hold_c_rise_q1_v
print cplat_hold_d_fall_u_v
print cplat_hold_c_fall_q1_v
print cplat_hold_d_fall_l_v
print cplat_hold_c_rise_q0_v
print cplat_hold_d_rise_u_v
print cplat_hold_c_fall_q0_v
print cplat_hold_d_rise_l_v
quit
.endc

.end
