* gdiswing: the swing of mu_gdimux2_1, 6 ns after each input event
* The bench of the locked spec rows gdimux_vol_* and gdimux_voh_* (Mutrim architecture,
* section 1). signoff supplies the models, the temperature, the parameter vdd and the cells
* mu_gdimux2_1 and sky130_fd_sc_hd__inv_1.
*
* The inputs walk an Euler circuit of the cube of (A, B, S): every single-input change
* between the eight input states, 24 directed changes, each state held 6 ns, the logic
* check's step. Event k starts at 6k ns and ramps over 80 ps. Y is sampled 6 ns after
* each event starts, as the next edge starts, into yKK. Y = S ? B : A.
*
*  event  time    input   A B S  Y
*  0      0 ns    start   0 0 0  0 (not sampled)
*  1      6 ns    A rise  1 0 0  1
*  2      12 ns   A fall  0 0 0  0
*  3      18 ns   B rise  0 1 0  0
*  4      24 ns   A rise  1 1 0  1
*  5      30 ns   A fall  0 1 0  0
*  6      36 ns   B fall  0 0 0  0
*  7      42 ns   S rise  0 0 1  0
*  8      48 ns   A rise  1 0 1  0
*  9      54 ns   A fall  0 0 1  0
*  10     60 ns   B rise  0 1 1  1
*  11     66 ns   A rise  1 1 1  1
*  12     72 ns   B fall  1 0 1  0
*  13     78 ns   B rise  1 1 1  1
*  14     84 ns   S fall  1 1 0  1
*  15     90 ns   B fall  1 0 0  1
*  16     96 ns   S rise  1 0 1  0
*  17     102 ns  S fall  1 0 0  1
*  18     108 ns  B rise  1 1 0  1
*  19     114 ns  S rise  1 1 1  1
*  20     120 ns  A fall  0 1 1  1
*  21     126 ns  S fall  0 1 0  0
*  22     132 ns  S rise  0 1 1  1
*  23     138 ns  B fall  0 0 1  0
*  24     144 ns  S fall  0 0 0  0
*
* vol_v is the highest sample where Y is 0 and voh_v the lowest where Y is 1.

* Drive the supply and the inputs
VPWR vpwr 0 {vdd}
VA a 0 PWL(0 0
+ 6n 0 6.08n {vdd} 12n {vdd} 12.08n 0
+ 24n 0 24.08n {vdd} 30n {vdd} 30.08n 0
+ 48n 0 48.08n {vdd} 54n {vdd} 54.08n 0
+ 66n 0 66.08n {vdd} 120n {vdd} 120.08n 0)
VB b 0 PWL(0 0
+ 18n 0 18.08n {vdd} 36n {vdd} 36.08n 0
+ 60n 0 60.08n {vdd} 72n {vdd} 72.08n 0
+ 78n 0 78.08n {vdd} 90n {vdd} 90.08n 0
+ 108n 0 108.08n {vdd} 138n {vdd} 138.08n 0)
VS s 0 PWL(0 0
+ 42n 0 42.08n {vdd} 84n {vdd} 84.08n 0
+ 96n 0 96.08n {vdd} 102n {vdd} 102.08n 0
+ 114n 0 114.08n {vdd} 126n {vdd} 126.08n 0
+ 132n 0 132.08n {vdd} 144n {vdd} 144.08n 0)

* Place the cell and its load
XDUT a b s 0 0 vpwr vpwr y mu_gdimux2_1
XLOAD y 0 0 vpwr vpwr yn sky130_fd_sc_hd__inv_1
CLOAD y 0 2f

* Limit the time step to 20 ps
.tran 10p 151n 0 20p

.control
run

* Sample Y 6 ns after each event
meas tran y01 find v(y) at=12n
meas tran y02 find v(y) at=18n
meas tran y03 find v(y) at=24n
meas tran y04 find v(y) at=30n
meas tran y05 find v(y) at=36n
meas tran y06 find v(y) at=42n
meas tran y07 find v(y) at=48n
meas tran y08 find v(y) at=54n
meas tran y09 find v(y) at=60n
meas tran y10 find v(y) at=66n
meas tran y11 find v(y) at=72n
meas tran y12 find v(y) at=78n
meas tran y13 find v(y) at=84n
meas tran y14 find v(y) at=90n
meas tran y15 find v(y) at=96n
meas tran y16 find v(y) at=102n
meas tran y17 find v(y) at=108n
meas tran y18 find v(y) at=114n
meas tran y19 find v(y) at=120n
meas tran y20 find v(y) at=126n
meas tran y21 find v(y) at=132n
meas tran y22 find v(y) at=138n
meas tran y23 find v(y) at=144n
meas tran y24 find v(y) at=150n

* Pick the highest 0 and the lowest 1
compose lows values $&y02 $&y03 $&y05 $&y06 $&y07 $&y08 $&y09 $&y12 $&y16 $&y21 $&y23 $&y24
compose highs values $&y01 $&y04 $&y10 $&y11 $&y13 $&y14 $&y15 $&y17 $&y18 $&y19 $&y20 $&y22
let vol_v = vecmax(lows)
let voh_v = vecmin(highs)
print vol_v
print voh_v
quit
.endc

.end
