# fifo4 routed netlist generator
#
# Writes a SPICE netlist of the routed block from build/fifo4/6_final.odb. OpenROAD's
# write_cdl gives every instance as a subcircuit call, with its pins in the order of the CDL
# that names its master: build/views/CELL/CELL.cdl for a Mutrim cell and the kit's
# sky130_fd_sc_hd.cdl for a kit cell. Each Mutrim cell is bound to build/extracted/CELL.spice,
# the netlist that `signoff extract` writes, and each kit cell to the kit's SPICE, once the
# subcircuit's ports are found in the CDL's order. Each routed net of 6_final.spef becomes
# one capacitor to ground holding the net's whole capacitance: its ground capacitance and
# every coupling capacitor on it counted in full, as if each neighbour stood still. A
# coupling capacitor thus counts in both of its nets. write_cdl leaves out the kit's fill
# cells, and the generator leaves out the tap cells: the kit's SPICE of both holds no
# device, and each ties only the rails and wells, which the decks' supplies hold.
#
# Usage: tclsh benches/fifo4/netlist.tcl ?-odb PATH? ?-spef PATH? ?-extracted DIR?
#            ?-views DIR? ?-kit DIR? ?-out DIR?
#
#   -odb PATH       the routed block (default build/fifo4/6_final.odb)
#   -spef PATH      its parasitics (default build/fifo4/6_final.spef)
#   -extracted DIR  extracted Mutrim cells CELL.spice (default build/extracted)
#   -views DIR      Mutrim views, DIR/CELL/CELL.cdl (default build/views)
#   -kit DIR        the kit's sky130_fd_sc_hd folder (default $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd)
#   -out DIR        where the netlist goes (default build/fifo4/netlist)
#
# It writes, into -out only:
#
#   fifo4.cdl     write_cdl's netlist, as OpenROAD wrote it
#   fifo4.spice   .subckt fifo4 with every instance and one capacitor a routed net
#   cells.spice   the subcircuit of every master used, copied from the extracted netlists and the kit's SPICE
#   fifo4.dict    the same netlist as a Tcl dict, which the fifo4 benches read

set bench_dir [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $bench_dir]]
source [file join $bench_dir fifo4.tcl]

# Stop here when sourced
# The tests call the procedures of fifo4.tcl and run this file as a command.
if {[info script] ne $::argv0} {
    return
}

# Read the options
set kit_default ""
if {[info exists env(PDK_ROOT)]} {
    set kit_default [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]
}
set usage "usage: tclsh benches/fifo4/netlist.tcl ?-odb PATH? ?-spef PATH? ?-extracted DIR? ?-views DIR? ?-kit DIR? ?-out DIR?"
set options [dict create \
    -odb [file join $root build fifo4 6_final.odb] \
    -spef [file join $root build fifo4 6_final.spef] \
    -extracted [file join $root build extracted] \
    -views [file join $root build views] \
    -kit $kit_default \
    -out [file join $root build fifo4 netlist]]
if {[llength $argv] % 2} {
    puts stderr "netlist.tcl: Error: $usage"
    exit 1
}
foreach {option value} $argv {
    if {![dict exists $options $option]} {
        puts stderr "netlist.tcl: Error: $usage"
        exit 1
    }
    dict set options $option [file normalize $value]
}

# Write the netlist
if {[catch {mutrim::fifo4::write_netlist $options} summary]} {
    puts stderr "netlist.tcl: Error: $summary"
    exit 1
}
puts "netlist: $summary"
exit 0
