# fifo4 SDF writer

# Stop with a message and a failing status
proc fail {message} {
    puts stderr "sdf: $message"
    exit 1
}

# Read the corner
if {![info exists ::env(FIFO4_CORNER)] || $::env(FIFO4_CORNER) eq ""} {
    fail "name the corner in FIFO4_CORNER, as in FIFO4_CORNER=tt_025C_1v80"
}
set corner $::env(FIFO4_CORNER)
if {![regexp {^(tt|ss|ff|fs|sf)_n?[0-9]+C_[0-9]v[0-9]+$} $corner]} {
    fail "FIFO4_CORNER $corner is not a corner name such as tt_025C_1v80"
}
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set, so the kit's Liberty cannot be found"
}

# Name the inputs
set root [file normalize [file join [file dirname [info script]] ..]]
set kit_liberty [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib \
    sky130_fd_sc_hd__$corner.lib]
set row_liberty [file join $root build lib mutrim__$corner.lib]
set gdi_liberty [file join $root build lib mutrim_gdi__$corner.lib]
set netlist [file join $root build fifo4 6_final.v]
set spef [file join $root build fifo4 6_final.spef]
set sdc [file join $root fifo4 fifo4.sdc]
set sdf [file join $root build fifo4 fifo4__$corner.sdf]

# Check every input before reading any
set missing {}
foreach path [list $kit_liberty $row_liberty $gdi_liberty $netlist $spef $sdc] {
    if {![file isfile $path]} {
        lappend missing $path
    }
}
if {[llength $missing] > 0} {
    fail "missing input: [join $missing {, }]"
}

# Read, link and annotate
puts "sdf $corner: reading [file tail $kit_liberty], [file tail $row_liberty], [file tail $gdi_liberty]"
if {[catch {
    read_liberty $kit_liberty
    read_liberty $row_liberty
    read_liberty $gdi_liberty
    read_verilog $netlist
    link_design fifo4
    read_sdc $sdc
    read_spef $spef
} message]} {
    fail "reading the inputs at $corner failed: $message"
}

# Refuse a partial annotation
# report_parasitic_annotation also lists the outputs left open in the netlist (the Cd and Pd
# of latches 1 to 3 of each stage), so a listed driver passes only when it has no net.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set report [sta::redirect_string_end]
if {![regexp {Found (\d+) unannotated drivers\.(.*)Found (\d+) partially unannotated drivers} \
          $report -> unannotated listed partial]} {
    fail "report_parasitic_annotation gave no counts of unannotated drivers: $report"
}
set open_outputs 0
foreach name $listed {
    set net [get_nets -quiet -of_objects [get_pins $name]]
    if {$net ne "NULL"} {
        fail "driver $name of net [get_full_name $net] has no parasitics in [file tail $spef]"
    }
    incr open_outputs
}
if {$open_outputs != $unannotated} {
    fail "report_parasitic_annotation counted $unannotated unannotated drivers and listed $open_outputs"
}
if {$partial != 0} {
    fail "$partial drivers are partly annotated from [file tail $spef]"
}
puts "sdf $corner: every connected driver annotated from [file tail $spef], $open_outputs open outputs"

# Find the arcs cut to break loops
# Every stage's handshake closes a loop through the next stage, and STA cuts one arc in
# each loop. write_sdf gives a cut arc a zero delay, so each is filled in below from
# report_dcalc, which still computes it from the propagated slews.
sta::redirect_string_begin
report_disabled_edges
set disabled [sta::redirect_string_end]
set cut_arcs {}
foreach line [split $disabled \n] {
    if {[string trim $line] eq ""} {
        continue
    }
    if {![regexp {^\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> instance from to reason]} {
        fail "unparsed line of report_disabled_edges: $line"
    }
    if {$reason ne "loop"} {
        fail "arc $instance $from to $to is disabled ($reason), so its delay would be lost"
    }
    lappend cut_arcs [list $instance $from $to]
}

# Compute one cut arc's delays
# Reads each "FROM ^ -> TO v" heading of report_dcalc and the first "Delay =" line after it,
# and returns the output's rise and fall as SDF triples of min and max.
proc cut_arc_delays {instance from to} {
    set delays {}
    foreach min_max {min max} {
        sta::redirect_string_begin
        report_dcalc -from $instance/$from -to $instance/$to -$min_max -digits 4
        set report [sta::redirect_string_end]
        set output ""
        foreach line [split $report \n] {
            if {[regexp "^$from (\\^|v) -> $to (\\^|v)\$" [string trim $line] -> input output]} {
                continue
            }
            if {$output ne "" && [regexp {^Delay = ([-0-9.]+)$} [string trim $line] -> delay]} {
                dict set delays [expr {$output eq "^" ? "rise" : "fall"}] $min_max $delay
                set output ""
            }
        }
    }
    set triples {}
    foreach key {rise fall} {
        foreach min_max {min max} {
            if {![dict exists $delays $key $min_max]} {
                fail "report_dcalc -$min_max for $instance $from to $to gave no $key delay"
            }
        }
        lappend triples "([dict get $delays $key min]::[dict get $delays $key max])"
    }
    return $triples
}

# Write the SDF
set draft $sdf.draft
file delete -force $sdf $draft
if {[catch {write_sdf -divider . -digits 4 $draft} message]} {
    fail "write_sdf at $corner failed: $message"
}
if {![file isfile $draft] || [file size $draft] == 0} {
    fail "write_sdf left no $draft"
}
set channel [open $draft]
set text [read $channel]
close $channel
file delete $draft

# Fill in the cut arcs
# Each cut arc's zero IOPATH line is found inside its own instance's CELL entry.
foreach arc $cut_arcs {
    lassign $arc instance from to
    lassign [cut_arc_delays $instance $from $to] rise fall
    set start [string first "(INSTANCE $instance)" $text]
    set end [string first "(CELL" $text $start]
    if {$start < 0} {
        fail "the SDF has no entry for $instance"
    }
    if {$end < 0} {
        set end [string length $text]
    }
    set zero "(IOPATH $from $to (0.0000::0.0000))"
    set at [string first $zero $text $start]
    if {$at < 0 || $at > $end} {
        fail "found no zero IOPATH $from $to of $instance in the SDF to fill in"
    }
    set text [string replace $text $at [expr {$at + [string length $zero] - 1}] \
        "(IOPATH $from $to $rise $fall)"]
    puts "sdf $corner: filled in $instance $from to $to, cut for a loop: rise $rise fall $fall"
}

# Merge two IOPATH entries of one pin pair
# A pin pair with arcs of both senses, such as mu_cplat_1's C to Q, gets one entry an arc,
# and Icarus keeps only the last of them. One entry with the least minimum and the greatest
# maximum of each output edge takes the slower arc in the simulation.
proc parse_triples {values where} {
    set triples [regexp -all -inline {\(([-0-9.]*)::([-0-9.]*)\)} $values]
    if {[llength $triples] == 3} {
        lappend triples {*}[lrange $triples 0 2]
    }
    if {[llength $triples] != 6} {
        fail "unparsed IOPATH delays at $where: $values"
    }
    return [list [lindex $triples 1] [lindex $triples 2] [lindex $triples 4] [lindex $triples 5]]
}
set merged_lines {}
set entries {}
set instance ""
set merged 0
foreach line [split $text \n] {
    if {[regexp {^\s*\(INSTANCE\s*(\S*)\)} $line -> instance]} {
        set entries {}
    }
    if {![regexp {^(\s*)\(IOPATH (\S+) (\S+) (.*)\)\s*$} $line -> indent from to values]} {
        lappend merged_lines $line
        continue
    }
    set delays [parse_triples $values "$instance $from $to"]
    if {![dict exists $entries "$from $to"]} {
        dict set entries "$from $to" [list [llength $merged_lines] $delays]
        lappend merged_lines $line
        continue
    }
    lassign [dict get $entries "$from $to"] index kept
    set worst {}
    foreach old $kept new $delays pick {min max min max} {
        lappend worst [format %.4f [tcl::mathfunc::$pick $old $new]]
    }
    dict set entries "$from $to" [list $index $worst]
    lassign $worst rise_min rise_max fall_min fall_max
    lset merged_lines $index "${indent}(IOPATH $from $to (${rise_min}::${rise_max}) (${fall_min}::${fall_max}))"
    incr merged
}
set text [join $merged_lines \n]
puts "sdf $corner: merged $merged second IOPATH entries of a pin pair into the first, at the slower arc"

# Refuse any zero path delay left
if {[regexp {\(IOPATH (\S+ \S+) \(0\.0000::0\.0000\)} $text -> pair]} {
    fail "the SDF still has a zero IOPATH $pair"
}

# Save the SDF
set channel [open $sdf w]
puts -nonewline $channel $text
close $channel
set cells [llength [get_cells *]]
set paths [regexp -all {\(IOPATH } $text]
puts "sdf $corner: wrote $sdf: $cells instances, $paths IOPATH entries, [llength $cut_arcs] cut arcs filled in"
exit 0
