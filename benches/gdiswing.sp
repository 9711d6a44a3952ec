* gdiswing: swing bench of mu_gdimux2_1

* Drive the supply and the inputs
* signoff supplies the models, the temperature, the parameter vdd and the cells mu_gdimux2_1
* and sky130_fd_sc_hd__inv_1. Event k starts at 6k ns and ramps over 80 ps.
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
* Each sample yKK is taken as the next edge starts.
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
