# fifo4 instance guard

# Keep every instance and net from the repairs
# ORFS sources this file after the power grid (POST_PDN_TCL): set before it, the grid's
# global_connect leaves the instances' power pins unconnected.
puts "keep: dont_touch on [llength [get_cells *]] instances and [llength [get_nets *]] nets"
set_dont_touch [get_cells *]
set_dont_touch [get_nets *]
