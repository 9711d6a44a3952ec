# fifo4 routed netlist generator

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
