# fifo4 constraints

# Set the ports' drive and load
# fifo4 has no clock: its stages are timed by their matched delays, which the
# transistor-level runs choose. The SDC only names the design and the drive and load
# of its ports, so that the flow's reports have a setting.
current_design fifo4
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [all_inputs]
set_load 0.005 [all_outputs]
