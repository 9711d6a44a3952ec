# fifo4 block checks

namespace eval fifo4 {
    variable liberty {build/lib/mutrim__tt_025C_1v80.lib build/lib/mutrim_gdi__tt_025C_1v80.lib}
}

# Stop with a message
proc fifo4::fail {message} {
    puts stderr "fifo4: $message"
    exit 1
}

# Read a text file
proc fifo4::read_text {path what {hint {}}} {
    if {![file isfile $path]} {
        fail "no $what $path$hint"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# List a netlist's instances
#
# Returns a dict from instance name to cell, for the cells of Mutrim and the kit.
proc fifo4::instances {path} {
    set text [read_text $path netlist]
    set result {}
    foreach line [split $text \n] {
        if {![regexp {^\s*((?:mu|sky130_fd_sc_hd)_\S+)\s+(\S+)\s*\(} $line -> cell name]} {
            continue
        }
        if {[dict exists $result $name]} {
            fail "$path: instance $name appears twice"
        }
        dict set result $name $cell
    }
    if {[dict size $result] == 0} {
        fail "$path: no instance of a Mutrim or kit cell"
    }
    return $result
}

# Check each Mutrim cell's views
proc fifo4::inputs {netlist} {
    variable liberty
    set used {}
    dict for {name cell} [instances $netlist] {
        if {[string match mu_* $cell]} {
            dict lappend used $cell $name
        }
    }

    # Read the tt Liberty
    set cells {}
    foreach path $liberty {
        set text [read_text $path Liberty " (run make views-all)"]
        foreach {match cell} [regexp -all -inline {\n\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)} $text] {
            dict set cells $cell $path
        }
    }

    # Check the LEF, GDS and Liberty of each cell
    foreach cell [lsort [dict keys $used]] {
        set first [lindex [dict get $used $cell] 0]
        foreach {path what} [list build/lef/$cell.lef LEF build/gds/$cell.gds GDS] {
            if {![file isfile $path]} {
                fail "no $what $path for $cell, used by $first (run make build)"
            }
        }
        if {![dict exists $cells $cell]} {
            fail "no Liberty of $cell, used by $first, in [join $liberty { or }] (run make views-all)"
        }
        puts "fifo4: $cell: [llength [dict get $used $cell]] instances; build/lef/$cell.lef, build/gds/$cell.gds, [dict get $cells $cell]"
    }
}

# Compare the routed instances with the netlist's
proc fifo4::kept {netlist routed} {
    set written [instances $netlist]
    set placed [instances $routed]
    set problems {}
    dict for {name cell} $written {
        if {![dict exists $placed $name]} {
            lappend problems "$name ($cell) is missing"
        } elseif {[dict get $placed $name] ne $cell} {
            lappend problems "$name is [dict get $placed $name], not $cell"
        }
    }
    dict for {name cell} $placed {
        if {![dict exists $written $name]} {
            lappend problems "$name ($cell) was added"
        }
    }
    if {[llength $problems] > 0} {
        fail "$routed differs from $netlist: [join $problems {; }]"
    }
    puts "fifo4: $routed keeps all [dict size $written] instances of $netlist, each with its own cell"
}

# Print the block's figures
proc fifo4::summary {report} {
    set text [read_text $report "final report"]
    set figures {}
    foreach key {
        finish__design__instance__count__stdcell
        finish__design__instance__area__stdcell
        finish__design__instance__utilization__stdcell
        finish__design__core__area
        finish__design__die__area
    } {
        if {![regexp "\"$key\": (\[0-9.eE+-\]+)" $text -> value]} {
            fail "$report has no figure $key"
        }
        dict set figures $key $value
    }
    puts [format "fifo4: %d cells with taps, %.1f um2 of cells in a core of %.1f um2 (utilisation %.1f %%), die %.1f um2" \
        [dict get $figures finish__design__instance__count__stdcell] \
        [dict get $figures finish__design__instance__area__stdcell] \
        [dict get $figures finish__design__core__area] \
        [expr {100.0 * [dict get $figures finish__design__instance__utilization__stdcell]}] \
        [dict get $figures finish__design__die__area]]
}

# Run the subcommand
set usage "usage: tclsh fifo4/block.tcl inputs NETLIST | kept NETLIST ROUTED | summary REPORT"
switch -- [lindex $argv 0] {
    inputs {
        if {[llength $argv] != 2} { fifo4::fail $usage }
        fifo4::inputs [lindex $argv 1]
    }
    kept {
        if {[llength $argv] != 3} { fifo4::fail $usage }
        fifo4::kept [lindex $argv 1] [lindex $argv 2]
    }
    summary {
        if {[llength $argv] != 2} { fifo4::fail $usage }
        fifo4::summary [lindex $argv 1]
    }
    default {
        fifo4::fail $usage
    }
}
