* GDI power comparison bench

* Place the kit models and the cells
* benches/gdipower/run.tcl fills in the fields at @CORNER@. Event k starts at
* @OFFSET_NS@ + @PERIOD_NS@ k ns and the sequence ends at @STOP_NS@ ns.
.lib "@MODELS@" @PROCESS@
.param vdd=@VDD@
.temp @TEMP@
.include "@KIT_CELLS@"
.include "@NETLIST@"

* Integrate with Gear's method
* The default trapezoidal method can ring on the small pin nodes.
.options method=gear

* Give each instance supplies of its own
@SUPPLIES@

* Drive each inverter's input
@INPUTS@

* Place the inverters and the select
Xinv_a a_in vgnd_inv_a vnb_inv_a vpb_inv_a vpwr_inv_a a sky130_fd_sc_hd__inv_1
Xinv_b b_in vgnd_inv_b vnb_inv_b vpb_inv_b vpwr_inv_b b sky130_fd_sc_hd__inv_1
Xinv_s s_in vgnd_inv_s vnb_inv_s vpb_inv_s vpwr_inv_s s sky130_fd_sc_hd__inv_1
Xmux a b s vgnd_mux vnb_mux vpb_mux vpwr_mux y mu_gdimux2_1

* Load Y through a 0 V sense source
* The sense source gives the charge into the load, and at 0 V it delivers no energy.
Vyload y yload 0
Cload yload 0 @LOAD_FF@f

* Sense the simulated temperature
* The sensor drives no load, so it delivers no energy.
BTEMP tsense 0 V=temper

.control
* Limit the time step to 5 ps
tran 1p @STOP_NS@n 0 5p

* Report the corner as simulated
meas tran vdd_v find v(vpwr_mux) at=0.5n
meas tran temp_c find v(tsense) at=0.5n
print vdd_v
print temp_c

* Integrate the energy of every source
@ENERGIES@

* Take the charge into Y's load
let load_current = i(vyload) * (i(vyload) gt 0)
meas tran y_load_charge integ load_current from=0 to=@STOP_NS@n
print y_load_charge

* Sample every pin before each next event
@LEVELS@
quit
.endc

.end
