* Held-input disturbance bench

* @CELL@ held-input disturbance at @CORNER@, written by benches/disturb/run.tcl
* The first event starts at @FIRST_NS@ ns and each next one @EVENT_NS@ ns later.
.lib "@MODELS@" @PROCESS@
.param vdd=@VDD@
.temp @TEMP@
.include "@KIT_CELLS@"
.include "@NETLIST@"

* Integrate with Gear's method
* The default trapezoidal method can ring on the small pin nodes, which would show as a
* disturbance with nothing behind it.
.options method=gear

* Drive the supplies
VVPWR vpwr 0 {vdd}
VVPB vpb 0 {vdd}
VVGND vgnd 0 0
VVNB vnb 0 0

* Drive each input through a kit inverter
@DRIVERS@

* Place the cell and its loads
@INSTANCE@
@LOADS@

* Sense the simulated temperature
BTEMP tsense 0 V=temper

.control
* Limit the time step to 5 ps
* A held pin's bump lasts a few hundred ps, so 5 ps steps place its peak to well under 1 mV.
tran 1p @STOP@n 0 5p

* Report the corner as simulated
meas tran vdd_v find v(vpwr) at=0.5n
meas tran temp_c find v(tsense) at=0.5n
print vdd_v
print temp_c

* Measure every event
@MEASURES@
quit
.endc

.end
