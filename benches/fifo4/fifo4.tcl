# fifo4 bench procedures

if {[info commands mutrim::spice::fail] eq ""} {
    source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl spice.tcl]
}

namespace eval mutrim::fifo4 {
    # Masters left out of the netlist, with the reason
    variable omitted {
        sky130_fd_sc_hd__tapvpwrvgnd_1 "a tap cell: no device, it ties the wells to the rails"
        sky130_fd_sc_hd__fill_1 "a fill cell: no device"
        sky130_fd_sc_hd__fill_2 "a fill cell: no device"
        sky130_fd_sc_hd__fill_4 "a fill cell: no device"
        sky130_fd_sc_hd__fill_8 "a fill cell: no device"
    }

    # Nets of the block's supplies in write_cdl's netlist
    variable supplies {VSS VDD}

    # Read mu_cplat_1's setup tables at this slew on D and C, in ns
    # It is the point at which the views of the first release stated a single setup
    # time, and the routed block's latch inputs and capture pins switch about as fast.
    variable setup_slew_ns 0.05

    # Relative tolerance of a SPEF net's total against the sum of its capacitors
    variable spef_tolerance 1e-4
}

# Fail with a message
proc mutrim::fifo4::fail {message} {
    return -code error -errorcode {MUTRIM INPUT} $message
}

# Read a whole file
proc mutrim::fifo4::read_file {path} {
    if {![file exists $path]} {
        fail "$path is missing"
    }
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Write a whole file
proc mutrim::fifo4::write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Join SPICE continuation lines
proc mutrim::fifo4::logical_lines {text} {
    regsub -all {\n[ \t]*\+} $text " " text
    return [split $text \n]
}

# Read a subcircuit's ports
# Returns the ports of the subcircuit's .subckt line, in order, or fails naming the file.
proc mutrim::fifo4::subckt_ports {path name} {
    foreach line [logical_lines [read_file $path]] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $name} {
            return [lmap word [lrange $words 2 end] {
                if {[string first = $word] >= 0} break
                set word
            }]
        }
    }
    fail "$path has no subcircuit $name"
}

# Copy a subcircuit's text
# From its .subckt line to its .ends, as written.
proc mutrim::fifo4::subckt_text {path name} {
    set lines {}
    set inside 0
    foreach line [split [read_file $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$inside && $first eq ".subckt" && [lindex $words 1] eq $name} {
            set inside 1
        }
        if {$inside} {
            lappend lines $line
            if {$first eq ".ends"} {
                return [join $lines \n]
            }
        }
    }
    fail "$path has no complete subcircuit $name"
}

# Count a subcircuit's devices
proc mutrim::fifo4::device_count {text} {
    set count 0
    foreach line [logical_lines $text] {
        if {[regexp -nocase {^\s*[mx]} $line]} {
            incr count
        }
    }
    return $count
}

# Name a node for SPICE
# A bus bit din[0] becomes din_0, since ngspice's control language reads brackets as an index.
proc mutrim::fifo4::node {name} {
    return [string map {[ _ ] {}} $name]
}

# Read write_cdl's netlist
# Returns a dict of ports (the block's ports, in order) and instances, a list of
# {name master nets}. Fails on a line it cannot read.
proc mutrim::fifo4::read_cdl {path} {
    set ports {}
    set instances {}
    set inside 0
    set number 0
    foreach line [logical_lines [read_file $path]] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {[lindex $words 1] ne "fifo4"} {
                fail "$path: the block's subcircuit is [lindex $words 1], not fifo4"
            }
            set ports [lrange $words 2 end]
            set inside 1
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && [string index $first 0] eq "x" && [llength $words] >= 3} {
            lappend instances [list [string range [lindex $words 0] 1 end] [lindex $words end] \
                [lrange $words 1 end-1]]
        } else {
            fail "$path: cannot read the line '$line'"
        }
    }
    if {[llength $ports] == 0 || [llength $instances] == 0} {
        fail "$path holds no subcircuit fifo4 with instances"
    }
    return [dict create ports $ports instances $instances]
}

# Read a SPEF's net capacitance
#
# Returns a dict of net -> capacitance in F: the sum of the net's *CAP lines, its ground
# capacitors and each coupling capacitor in full. The sum must equal the net's total on its
# *D_NET line, and a net named twice, a line that is not a capacitor and a unit other than
# PF or FF fail.
proc mutrim::fifo4::read_spef {path} {
    variable spef_tolerance
    set names [dict create]
    set caps [dict create]
    set scale ""
    set section ""
    set net ""
    set number 0
    foreach line [split [read_file $path] \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string range [lindex $words 0] 0 1] eq "//"} {
            continue
        }
        set key [lindex $words 0]
        switch -- $key {
            *C_UNIT {
                lassign $words - amount unit
                switch -- [string toupper $unit] {
                    PF {set scale [expr {$amount * 1e-12}]}
                    FF {set scale [expr {$amount * 1e-15}]}
                    default {fail "$path line $number: capacitance unit $unit is neither PF nor FF"}
                }
            }
            *NAME_MAP {set section names}
            *PORTS {set section ports}
            *D_NET {
                if {$scale eq ""} {
                    fail "$path line $number: a net comes before *C_UNIT"
                }
                lassign $words - index total
                set net [expr {[dict exists $names $index] ? [dict get $names $index] : $index}]
                if {[dict exists $caps $net]} {
                    fail "$path line $number: net $net comes twice"
                }
                if {![mutrim::spice::is_number $total]} {
                    fail "$path line $number: the total of net $net is not a number: '$total'"
                }
                set net_total [expr {$total * $scale}]
                set net_sum 0.0
                set section net
            }
            *CAP {set section cap}
            *CONN - *RES {set section [string range $key 1 end]}
            *END {
                if {$section eq ""} {
                    fail "$path line $number: *END outside a net"
                }
                if {abs($net_sum - $net_total) > $spef_tolerance * max($net_total, 1e-18)} {
                    fail "$path: net $net totals [format %.6g $net_total] F on its *D_NET line,\
                        but its capacitors sum to [format %.6g $net_sum] F"
                }
                dict set caps $net $net_sum
                set section ""
            }
            default {
                if {$section eq "names" && [string index $key 0] eq "*" && [llength $words] == 2} {
                    dict set names $key [lindex $words 1]
                } elseif {$section eq "cap"} {
                    set value [lindex $words end]
                    if {[llength $words] ni {3 4} || ![mutrim::spice::is_number $value]} {
                        fail "$path line $number: cannot read the capacitor '[string trim $line]'"
                    }
                    set net_sum [expr {$net_sum + $value * $scale}]
                } elseif {[string index $key 0] eq "*" && $section in {"" names ports}} {
                    set section [expr {$section eq "names" ? "" : $section}]
                }
            }
        }
    }
    if {$section ne "" && $section ni {names ports}} {
        fail "$path ends inside net $net"
    }
    if {[dict size $caps] == 0} {
        fail "$path holds no net"
    }
    return $caps
}

# Check an input
proc mutrim::fifo4::need {path what} {
    if {$path eq ""} {
        fail "no $what given"
    }
    if {![file exists $path]} {
        fail "$what [mutrim::spice::shown [pwd] $path] is missing"
    }
}

# Run OpenROAD's write_cdl
proc mutrim::fifo4::write_cdl {odb masters out} {
    set openroad [lindex [auto_execok openroad] 0]
    if {$openroad eq ""} {
        fail "openroad is not on the PATH; it writes the block's CDL from [file tail $odb]"
    }
    set script [file join [file dirname $out] write_cdl.tcl]
    write_file $script "# Block CDL, written by benches/fifo4/netlist.tcl\nread_db {$odb}\nwrite_cdl -masters {$masters} {$out}\nexit\n"
    file delete -force $out
    if {[catch {exec $openroad -no_init -exit $script 2>@1} output]} {
        fail "openroad failed writing $out: $output"
    }
    write_file [file join [file dirname $out] write_cdl.log] $output
    if {[regexp -line {^.*\[ERROR.*$} $output line]} {
        fail "openroad: $line"
    }
    if {![file exists $out]} {
        fail "openroad wrote no $out; its output is in [file join [file dirname $out] write_cdl.log]"
    }
}

# Write the routed netlist
#
# options holds -odb, -spef, -extracted, -views, -kit and -out. Returns a line of counts.
proc mutrim::fifo4::write_netlist {options} {
    variable omitted
    variable supplies
    dict with options {}

    # Check the inputs
    need ${-odb} "routed block"
    need ${-spef} "SPEF"
    need ${-extracted} "folder of extracted netlists"
    need ${-views} "folder of Mutrim views"
    need ${-kit} "kit folder"
    set kit_cdl [file join ${-kit} cdl sky130_fd_sc_hd.cdl]
    set kit_spice [file join ${-kit} spice sky130_fd_sc_hd.spice]
    need $kit_cdl "kit CDL"
    need $kit_spice "kit SPICE"

    # Find the Mutrim views
    set views [lsort [glob -nocomplain -directory ${-views} */*.cdl]]
    set mutrim {}
    foreach path $views {
        set cell [file rootname [file tail $path]]
        if {[file tail [file dirname $path]] eq $cell} {
            lappend mutrim $cell
        }
    }
    if {[llength $mutrim] == 0} {
        fail "${-views} holds no CELL/CELL.cdl"
    }

    # Write the block's CDL
    file mkdir ${-out}
    set cdl [file join ${-out} fifo4.cdl]
    set masters [concat [lmap cell $mutrim {file join ${-views} $cell $cell.cdl}] [list $kit_cdl]]
    write_cdl ${-odb} $masters $cdl
    set block [read_cdl $cdl]

    # Bind each master
    # A Mutrim master's extracted ports and a kit master's SPICE ports must be its CDL's, in order.
    set bound [dict create]
    set kept {}
    set left_out [dict create]
    foreach instance [dict get $block instances] {
        lassign $instance name master nets
        if {[dict exists $omitted $master]} {
            dict incr left_out $master
            continue
        }
        if {![dict exists $bound $master]} {
            if {$master in $mutrim} {
                set master_cdl [file join ${-views} $master $master.cdl]
                set master_spice [file join ${-extracted} $master.spice]
                need $master_spice "extracted netlist of $master"
            } elseif {[string match sky130_fd_sc_hd__* $master]} {
                set master_cdl $kit_cdl
                set master_spice $kit_spice
            } else {
                fail "instance $name uses $master, which is neither a Mutrim cell of ${-views} nor a kit cell"
            }
            set cdl_ports [subckt_ports $master_cdl $master]
            set spice_ports [subckt_ports $master_spice $master]
            if {$cdl_ports ne $spice_ports} {
                fail "port order mismatch of $master: [mutrim::spice::shown [pwd] $master_cdl] gives\
                    {$cdl_ports}, [mutrim::spice::shown [pwd] $master_spice] gives {$spice_ports}"
            }
            set text [subckt_text $master_spice $master]
            if {[device_count $text] == 0} {
                fail "$master in [mutrim::spice::shown [pwd] $master_spice] has no device"
            }
            dict set bound $master [dict create ports $cdl_ports spice $master_spice text $text]
        }
        set ports [dict get $bound $master ports]
        if {[llength $ports] != [llength $nets]} {
            fail "instance $name of $master has [llength $nets] connections, but $master has\
                [llength $ports] ports"
        }
        lappend kept [list $name $master $nets]
    }

    # Check the omitted masters
    foreach master [dict keys $left_out] {
        if {[device_count [subckt_text $kit_spice $master]] > 0} {
            fail "$master is left out as [dict get $omitted $master], but the kit's SPICE gives it devices"
        }
    }

    # Match the nets with the SPEF
    set caps [read_spef ${-spef}]
    set signal_nets {}
    foreach instance $kept {
        foreach net [lindex $instance 2] {
            if {$net ni $supplies && ![string match _unconnected_* $net] && $net ni $signal_nets} {
                lappend signal_nets $net
            }
        }
    }
    foreach net $signal_nets {
        if {![dict exists $caps $net]} {
            fail "net $net of the block has no *D_NET in ${-spef}"
        }
    }
    foreach net [dict keys $caps] {
        if {$net ni $signal_nets && $net ni [dict get $block ports]} {
            fail "${-spef} names net $net, which no instance of the block uses"
        }
    }

    # Check the node names
    set seen [dict create]
    foreach net [concat $signal_nets [dict get $block ports]] {
        set name [node $net]
        if {[dict exists $seen $name] && [dict get $seen $name] ne $net} {
            fail "nets [dict get $seen $name] and $net both become node $name"
        }
        dict set seen $name $net
    }

    # Write the block
    set stamp [clock format [clock seconds] -format {%Y-%m-%d %H:%M UTC} -gmt 1]
    set lines [list \
        "* fifo4, routed, written by benches/fifo4/netlist.tcl at $stamp; do not edit, run the generator" \
        "* Instances from OpenROAD's write_cdl of [file tail ${-odb}], nets capacitance from [file tail ${-spef}]" \
        "* Each net's capacitor holds its ground capacitance and every coupling capacitor in full." \
        ".subckt fifo4 [join [lmap port [dict get $block ports] {node $port}]]"]
    foreach instance $kept {
        lassign $instance name master nets
        lappend lines "X$name [join [lmap net $nets {node $net}]] $master"
    }
    foreach net $signal_nets {
        lappend lines [format "Cnet_%s %s VSS %.6g" [node $net] [node $net] [dict get $caps $net]]
    }
    lappend lines ".ends fifo4"
    write_file [file join ${-out} fifo4.spice] "[join $lines \n]\n"

    # Write the masters
    set lines [list "* Masters of fifo4, copied by benches/fifo4/netlist.tcl at $stamp; do not edit"]
    foreach master [lsort [dict keys $bound]] {
        lappend lines "" "* $master from [dict get $bound $master spice]" [dict get $bound $master text]
    }
    write_file [file join ${-out} cells.spice] "[join $lines \n]\n"

    # Write the dict
    set instance_dict [dict create]
    foreach instance $kept {
        lassign $instance name master nets
        set pins [dict create]
        foreach port [dict get $bound $master ports] net $nets {
            dict set pins $port [node $net]
        }
        dict set instance_dict $name [dict create master $master pins $pins]
    }
    set net_dict [dict create]
    foreach net $signal_nets {
        dict set net_dict [node $net] [dict get $caps $net]
    }
    set master_dict [dict create]
    dict for {master spec} $bound {
        dict set master_dict $master [dict get $spec ports]
    }
    write_file [file join ${-out} fifo4.dict] [list \
        stamp $stamp odb ${-odb} spef ${-spef} \
        ports [lmap port [dict get $block ports] {node $port}] \
        instances $instance_dict nets $net_dict masters $master_dict]\n

    set omitted_count [tcl::mathop::+ 0 {*}[dict values $left_out]]
    return "[llength $kept] instances of [dict size $bound] masters, [llength $signal_nets] nets with\
        their routed capacitance, $omitted_count tap cells left out (write_cdl leaves out the fill\
        cells), in [mutrim::spice::shown [pwd] ${-out}]"
}

# Read the generator's dict
proc mutrim::fifo4::read_netlist {folder} {
    set path [file join $folder fifo4.dict]
    if {![file exists $path]} {
        fail "$path is missing: run tclsh benches/fifo4/netlist.tcl"
    }
    foreach name {fifo4.spice cells.spice} {
        if {![file exists [file join $folder $name]]} {
            fail "[file join $folder $name] is missing: run tclsh benches/fifo4/netlist.tcl"
        }
    }
    set netlist [read_file $path]
    foreach key {ports instances nets masters} {
        if {![dict exists $netlist $key]} {
            fail "$path has no $key"
        }
    }
    return $netlist
}

# Read a waveform file
#
# ngspice's wrdata with wr_singlescale and wr_vecnames: a line of names, time first, then one
# row of numbers a time point. Returns a dict of name -> list of values, names in lower case
# without v( ). A missing file, a row of the wrong length and a word that is not a number fail.
proc mutrim::fifo4::read_waves {path} {
    set lines [split [string trim [read_file $path]] \n]
    set names [lmap name [regexp -all -inline {\S+} [lindex $lines 0]] {
        string tolower [regsub {^v\((.*)\)$} $name {\1}]
    }]
    if {[lindex $names 0] ne "time" || [llength $names] < 2} {
        fail "$path does not start with a line of names, time first"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            fail "$path line $number: [llength $values] values where the names give [llength $names]"
        }
        foreach name $names value $values {
            if {![mutrim::spice::is_number $value]} {
                fail "$path line $number: '$value' is not a number"
            }
            dict lappend columns $name $value
        }
    }
    if {[llength [dict get $columns time]] < 2} {
        fail "$path holds fewer than two time points"
    }
    return $columns
}

# Find a waveform
proc mutrim::fifo4::wave {waves node} {
    set node [string tolower $node]
    if {![dict exists $waves $node]} {
        fail "the waveforms hold no node $node"
    }
    return [dict get $waves $node]
}

# Find the first crossing of a level
#
# The first time after from, and before to, where the node crosses the level in the given
# direction (rise or fall), by linear interpolation. Returns the empty string if none.
proc mutrim::fifo4::crossing {waves node level direction from to} {
    set times [dict get $waves time]
    set values [wave $waves $node]
    set count [llength $times]
    for {set index 1} {$index < $count} {incr index} {
        set t1 [lindex $times $index]
        if {$t1 <= $from} {
            continue
        }
        set t0 [lindex $times $index-1]
        if {$t0 >= $to} {
            break
        }
        set v0 [lindex $values $index-1]
        set v1 [lindex $values $index]
        if {($direction eq "rise" && $v0 < $level && $v1 >= $level)
                || ($direction eq "fall" && $v0 > $level && $v1 <= $level)} {
            set time [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            if {$time >= $from && $time <= $to} {
                return $time
            }
        }
    }
    return ""
}

# Find when a node settles at a rail
#
# The time inside [from, to] at which the node last enters the band within fraction * vdd of
# its rail (1 for vdd, 0 for 0 V), interpolated at the band's edge, after which it stays inside
# to the end of the window. Returns from if it is inside at every point of the window, and the
# empty string if it is outside at the window's last point or the window holds no point.
proc mutrim::fifo4::settle_time {waves node rail vdd fraction from to} {
    set times [dict get $waves time]
    set values [wave $waves $node]
    set target [expr {$rail ? $vdd : 0.0}]
    set edge [expr {$rail ? $vdd * (1.0 - $fraction) : $vdd * $fraction}]
    set entry $from
    set inside_now 1
    set points 0
    foreach time $times value $values {
        if {$time > $to} {
            break
        }
        if {$time < $from} {
            continue
        }
        incr points
        if {abs($value - $target) > $fraction * $vdd} {
            set inside_now 0
            set outside [list $time $value]
        } elseif {!$inside_now} {
            lassign $outside t0 v0
            set entry [expr {$t0 + ($edge - $v0) * ($time - $t0) / ($value - $v0)}]
            set inside_now 1
        }
    }
    if {$points == 0 || !$inside_now} {
        return ""
    }
    return $entry
}

# Read a node's value at a time
# By linear interpolation, or the last value after the waveform's end.
proc mutrim::fifo4::value_at {waves node time} {
    set times [dict get $waves time]
    set values [wave $waves $node]
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach t $times v $values {
        if {$t >= $time} {
            if {$t == $previous_time} {
                return $v
            }
            return [expr {$previous_value + ($v - $previous_value) * ($time - $previous_time) / ($t - $previous_time)}]
        }
        set previous_time $t
        set previous_value $v
    }
    return $previous_value
}

# Read mu_cplat_1's setup time
#
# The greatest over D's setup_rising and setup_falling groups against C, rise and fall
# tables alike, each read at setup_slew_ns on both pins, in ns, from a merged Liberty.
# Fails on a missing cell, pin, group or index, or a value that is not a number.
proc mutrim::fifo4::setup_time {path} {
    variable setup_slew_ns
    if {[info commands ::mutrim::liberty::parse] eq ""} {
        source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl liberty.tcl]
    }
    set liberty [mutrim::liberty::parse $path]
    set cell ""
    foreach group [mutrim::liberty::cells $liberty] {
        if {[string trim [lindex $group 2] \"] eq "mu_cplat_1"} {
            set cell $group
        }
    }
    if {$cell eq ""} {
        fail "$path has no cell mu_cplat_1"
    }
    set pin ""
    foreach group [mutrim::liberty::groups [lindex $cell 4] pin] {
        if {[string trim [lindex $group 2] \"] eq "D"} {
            set pin $group
        }
    }
    if {$pin eq ""} {
        fail "$path: mu_cplat_1 has no pin D"
    }
    set values {}
    foreach timing [mutrim::liberty::groups [lindex $pin 4] timing] {
        set type [lindex [lindex [mutrim::liberty::attributes [lindex $timing 4] timing_type] 0] 2]
        set related [string trim [lindex [lindex [mutrim::liberty::attributes [lindex $timing 4] related_pin] 0] 2] \"]
        if {$type ni {setup_rising setup_falling} || $related ne "C"} {
            continue
        }
        foreach table [concat [mutrim::liberty::groups [lindex $timing 4] rise_constraint] \
                [mutrim::liberty::groups [lindex $timing 4] fall_constraint]] {
            lappend values [list [table_at $path $table $setup_slew_ns $setup_slew_ns]]
        }
    }
    if {[llength $values] == 0} {
        fail "$path: mu_cplat_1's D has no setup table against C"
    }
    return [format %.5f [lindex [mutrim::spice::greatest $values] 0]]
}

# Read a table at a point
#
# Interpolates linearly along each index, holding the end value beyond the index's
# range, as OpenSTA does within a table. A one-point index is a constant.
proc mutrim::fifo4::table_at {path table first second} {
    set items [lindex $table 4]
    set indexes {}
    foreach name {index_1 index_2} {
        set found [mutrim::liberty::complexes $items $name]
        if {[llength $found] != 1} {
            fail "$path line [lindex $table 3]: the setup table needs one $name"
        }
        lappend indexes [numbers_of $path [lindex $found 0 3] [join [lindex $found 0 2] ,]]
    }
    set found [mutrim::liberty::complexes $items values]
    if {[llength $found] != 1} {
        fail "$path line [lindex $table 3]: the setup table needs one values list"
    }
    set rows [lmap row [lindex $found 0 2] {numbers_of $path [lindex $found 0 3] $row}]
    lassign $indexes rows_index columns_index
    if {[llength $rows] != [llength $rows_index]
            || [llength [lsearch -all -not -exact [lmap row $rows {llength $row}] [llength $columns_index]]] > 0} {
        fail "$path line [lindex $found 0 3]: the setup table's values do not fill its indexes"
    }
    set along [lmap row $rows {interpolate $columns_index $row $second}]
    return [interpolate $rows_index $along $first]
}

# Read numbers from a Liberty list
proc mutrim::fifo4::numbers_of {path line text} {
    set numbers {}
    foreach value [split $text ,] {
        set value [string trim $value]
        if {![mutrim::spice::is_number $value]} {
            fail "$path line $line: setup value '$value' is not a number"
        }
        lappend numbers $value
    }
    return $numbers
}

# Interpolate along one index
proc mutrim::fifo4::interpolate {index values point} {
    if {[llength $index] == 1 || $point <= [lindex $index 0]} {
        return [lindex $values 0]
    }
    if {$point >= [lindex $index end]} {
        return [lindex $values end]
    }
    foreach low [lrange $index 0 end-1] high [lrange $index 1 end] left [lrange $values 0 end-1] right [lrange $values 1 end] {
        if {$point <= $high} {
            return [expr {$left + ($right - $left) * ($point - $low) / double($high - $low)}]
        }
    }
}

# Give the block's lines for a flat deck
#
# One subcircuit call an instance and one capacitor a routed net, as in fifo4.spice, but at the
# deck's top level so that a deck can probe every net. cuts maps INSTANCE.PIN to the node that
# takes the pin instead of its net, drop lists instances to leave out, and extra is a list of
# {net capacitance} for nets that the deck adds. skip lists routed nets that the deck no
# longer uses, such as a mid net of a delay line replaced by a single cell, whose capacitor
# alone would leave a node with no path to ground.
proc mutrim::fifo4::block_lines {netlist {cuts {}} {drop {}} {extra {}} {skip {}}} {
    set lines {}
    dict for {name spec} [dict get $netlist instances] {
        if {$name in $drop} {
            continue
        }
        set master [dict get $spec master]
        set nodes {}
        foreach port [dict get $netlist masters $master] {
            set net [dict get $spec pins $port]
            if {[dict exists $cuts $name.$port]} {
                set net [dict get $cuts $name.$port]
            }
            lappend nodes $net
        }
        lappend lines "X$name [join $nodes] $master"
    }
    dict for {net cap} [dict get $netlist nets] {
        if {$net ni $skip} {
            lappend lines [format "Cnet_%s %s VSS %.6g" $net $net $cap]
        }
    }
    foreach item $extra {
        lassign $item net cap
        lappend lines [format "Cnet_%s %s VSS %.6g" $net $net $cap]
    }
    foreach cut [dict keys $cuts] {
        lassign [split $cut .] name port
        if {![dict exists $netlist instances $name pins $port]} {
            fail "the block has no pin $port on an instance $name to cut"
        }
    }
    foreach name $drop {
        if {![dict exists $netlist instances $name]} {
            fail "the block has no instance $name to replace"
        }
    }
    return $lines
}

# Find a pin's net
proc mutrim::fifo4::pin_net {netlist instance pin} {
    if {![dict exists $netlist instances $instance pins $pin]} {
        fail "the block has no pin $pin on an instance $instance"
    }
    return [dict get $netlist instances $instance pins $pin]
}

# Find a net's routed capacitance
proc mutrim::fifo4::net_cap {netlist net} {
    if {![dict exists $netlist nets $net]} {
        fail "the block has no routed net $net"
    }
    return [dict get $netlist nets $net]
}

# Give the storage nodes of mu_cplat_1 at a state
# Each latch's node, its inverse and its feedback (UF = U, LF = L), as in the extracted netlist.
proc mutrim::fifo4::latch_nodes {instance u l vdd} {
    set lines {}
    foreach {node level} [list u $u ub [expr {!$u}] uf $u l $l lb [expr {!$l}] lf $l] {
        lappend lines [list x$instance.$node [expr {$level ? $vdd : 0}]]
    }
    return $lines
}

# Give a PWL source's points
# Starts at level first and takes each change {time level} with a full ramp of ramp seconds.
proc mutrim::fifo4::pwl {first changes ramp vdd} {
    set points [list 0 [expr {$first ? $vdd : 0}]]
    set level $first
    foreach change [lsort -real -index 0 $changes] {
        lassign $change time next
        if {$next == $level} {
            continue
        }
        lappend points [format %.4g $time] [expr {$level ? $vdd : 0}] \
            [format %.4g [expr {$time + $ramp}]] [expr {$next ? $vdd : 0}]
        set level $next
    }
    return "PWL([join $points])"
}
