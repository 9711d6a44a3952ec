* Held-input disturbance bench
*
* One deck a cell and corner, on the netlist that `signoff extract` writes. Every input of
* the cell is driven by the kit's sky130_fd_sc_hd__inv_1, as a gate of the library would
* drive it, and each inverter's own input takes an ideal ramp of 83.3 ps (50 ps from 20 to
* 80 %). The inputs walk the cell's model (cells/CELL.views): one input edge an event,
* events EVENT_NS apart. While one input switches, every other input is held by its
* inverter, and the deck gives the least and greatest value of each held pin over the
* event, so the runner can tell how far the switching input pushed it from its rail.
*
* benches/disturb/run.tcl fills each field below, written in the deck between at signs:
*
*   CELL, CORNER      the cell and the locked corner
*   MODELS, PROCESS   the kit's combined sky130.lib.spice and its whole section of the corner
*   VDD, TEMP         the corner's supply (V) and temperature (C)
*   KIT_CELLS         the kit's sky130_fd_sc_hd.spice, for sky130_fd_sc_hd__inv_1
*   NETLIST           the extracted netlist, copied into the run folder
*   DRIVERS           a PWL source and an inv_1 for each input
*   INSTANCE          the cell, each port on the node of its lower-case name
*   LOADS             a capacitor on each output
*   FIRST_NS          the start of the first event, in ns
*   EVENT_NS          the time from one event to the next, in ns
*   STOP              the end of the walk, in ns
*   MEASURES          for each event, the range of every held input and each output's level
*                     at the end of the event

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
