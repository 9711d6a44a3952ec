# Mutrim LEF writer
#
# Runs inside Magic. Writes the LEF of the cell in the layout window with Magic's lef
# write, as tcl/layout.tcl and mutrim views both need it, and heads it with a line that
# names its generator.

namespace eval mutrim::lef {}

# Write the loaded cell's LEF
proc mutrim::lef::write {path header} {
    file delete -force $path
    lef write $path -hide

    # Head the LEF with its generator
    if {![file isfile $path]} {
        return -code error -errorcode {MUTRIM BUILD} "Magic did not write $path"
    }
    set channel [open $path r]
    set body [read $channel]
    close $channel
    set channel [open $path w]
    puts $channel $header
    puts -nonewline $channel $body
    close $channel
}
