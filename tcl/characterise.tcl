# Mutrim characterisation
#
# Characterises one cell on the netlist that `signoff extract` writes, in one ngspice
# session that loads the models once and switches corners with alterparam and reset
# (Mutrim architecture, section 4.2). The bench walks the cell's model (cells/CELL.views)
# through every transition, once for each input slew and output load of the tables, and
# measures each output edge, the energy from the supplies, the charge from each input's
# own source and the leakage at the end of each step. tcl/liberty_writer.tcl turns the figures
# into one Liberty file a corner.

namespace eval mutrim::characterise {
    # Table indices of the row library: input slews (20 to 80 %) in ns, loads in pF
    variable row_slews_ns {0.01 0.05 0.2 0.6 1.5}
    variable loads_pf {
        row {0.0005 0.002 0.005 0.02 0.05}
        gdi {0.0005 0.001 0.002 0.004 0.008}
    }

    # Slew thresholds of the row library, as a fraction of the supply
    variable row_thresholds {0.2 0.8}

    # Place the gdi library's slew thresholds this far inside the locked swing
    # A GDI output approaches its level slowly, so a threshold near the level would time
    # the tail rather than the edge.
    variable gdi_inset 0.3

    # Time each step as a base plus twice the input ramp plus this much per pF of load
    # A GDI output settles slowly through one pass device, so its library gets longer steps.
    variable step_base_ns 3.0
    variable step_per_pf_ns {row 80.0 gdi 500.0}

    # Start the first event after the operating point has settled
    variable first_event_ns 1.0

    # Bisect setup and hold over this window in ns, this many times
    # The window's late end must store the level and its early end must not. Eleven
    # halvings of 2.5 ns leave about 1.2 ps.
    variable bisection_window_ns {-1.0 1.5}
    variable bisection_steps 11

    # Time the related pin's edge and end each constraint transient
    variable constraint_edge_ns 2.0
    variable constraint_stop_ns 6.0

    # Compare levels with this much slack in V
    # A bound such as vdd/2 + 0.05 is 0.9500000000000001 in floating point, so a level
    # printed as 0.95 would fail against it.
    variable level_tolerance_v 1e-9

    # Simulator settings of every run
    variable options "method=gear reltol=1e-3 abstol=1e-12 chgtol=1e-16 trtol=1 klu"
    variable largest_step_ps 50
}

# Fail with a message
proc mutrim::characterise::fail {message} {
    return -code error -errorcode {MUTRIM INPUT} $message
}

# Read a file's text
proc mutrim::characterise::read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Read the ports of the extracted netlist
proc mutrim::characterise::ports {netlist cell} {
    if {![file readable $netlist]} {
        fail "cannot read $netlist: run make extract first"
    }
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        fail "$netlist has no subcircuit $cell"
    }
    return [regexp -all -inline {\S+} $ports]
}

# Read the locked swing of the gdi library
#
# Returns a dict of corner name to {vol voh}: the highest output low level and the lowest
# output high level that the locked rows on gdiswing.vol_v and gdiswing.voh_v give it.
proc mutrim::characterise::locked_swing {limits} {
    if {![file readable $limits]} {
        fail "cannot read $limits"
    }
    set channel [open $limits]
    set lines [split [read $channel] \n]
    close $channel
    set rows {}
    set row {}
    foreach line [concat $lines {{[end]}}] {
        set line [string trim $line]
        if {[string index $line 0] eq "\["} {
            if {[dict exists $row figure]} {
                lappend rows $row
            }
            set row {}
            if {$line ne {[[spec]]}} {
                continue
            }
        } elseif {[regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            dict set row $key [string trim $value]
        }
    }
    set swing [dict create]
    foreach row $rows {
        set figure [string trim [dict get $row figure] {"}]
        if {$figure ni {gdiswing.vol_v gdiswing.voh_v}} {
            continue
        }
        set bound [expr {$figure eq "gdiswing.vol_v" ? "max" : "min"}]
        if {![dict exists $row $bound] || ![dict exists $row corners]} {
            fail "$limits: a row on $figure has no $bound or no corners"
        }
        set value [dict get $row $bound]
        if {![mutrim::spice::is_number $value]} {
            fail "$limits: a row on $figure has $bound = $value, which is not a number"
        }
        set level [expr {$bound eq "max" ? "vol" : "voh"}]
        set corners [regexp -all -inline {[A-Za-z0-9_]+} [dict get $row corners]]

        # Keep the narrowest swing
        # Where two rows bound one level, the thresholds must lie inside both.
        foreach corner $corners {
            if {[dict exists $swing $corner $level]} {
                set old [dict get $swing $corner $level]
                set value [expr {$level eq "vol" ? max($old, $value) : min($old, $value)}]
            }
            dict set swing $corner $level $value
        }
    }
    return $swing
}

# Choose a corner's thresholds
#
# Returns a dict of lower and upper (slew thresholds) and delay, as fractions of the
# supply. The gdi library's slew thresholds lie gdi_inset of the locked swing inside it.
proc mutrim::characterise::thresholds {library corner swing} {
    variable row_thresholds
    variable gdi_inset
    if {$library eq "row"} {
        lassign $row_thresholds lower upper
        return [dict create lower $lower upper $upper delay 0.5]
    }
    set name [dict get $corner name]
    if {![dict exists $swing $name vol] || ![dict exists $swing $name voh]} {
        fail "the locked rows give no swing of mu_gdimux2_1 at $name"
    }
    set vdd [dict get $corner vdd]
    set vol [dict get $swing $name vol]
    set voh [dict get $swing $name voh]
    if {$voh <= $vol} {
        fail "the locked swing at $name is empty: VOL $vol V, VOH $voh V"
    }
    set inset [expr {$gdi_inset * ($voh - $vol)}]
    set lower [expr {round(1000.0 * ($vol + $inset) / $vdd) / 1000.0}]
    set upper [expr {round(1000.0 * ($voh - $inset) / $vdd) / 1000.0}]
    return [dict create lower $lower upper $upper delay 0.5]
}

# List a corner's table points
#
# Each point is a dict of slew (the table index in ns), ramp (the full input ramp in ns)
# and load (pF). A gdi library keeps the row library's full ramps, so its slew index is
# the ramp times its own threshold span.
proc mutrim::characterise::points {library threshold} {
    variable row_slews_ns
    variable row_thresholds
    variable loads_pf
    variable step_base_ns
    variable step_per_pf_ns
    lassign $row_thresholds row_lower row_upper
    set points {}
    set row 0
    foreach row_slew $row_slews_ns {
        set ramp [expr {$row_slew / ($row_upper - $row_lower)}]
        set slew [expr {$ramp * ([dict get $threshold upper] - [dict get $threshold lower])}]
        set column 0
        foreach load [dict get $loads_pf $library] {
            set step [expr {$step_base_ns + 2.0 * $ramp + [dict get $step_per_pf_ns $library] * $load}]
            set index [llength $points]
            lappend points [dict create slew [format %.6g $slew] ramp $ramp load $load step $step \
                index $index row $row column $column \
                reference [expr {$index == [reference_index]}] datasheet [expr {$index == [datasheet_index]}]]
            incr column
        }
        incr row
    }
    return $points
}

# Count the loads of a table
proc mutrim::characterise::load_count {} {
    variable loads_pf
    return [llength [dict get $loads_pf row]]
}

# Find the reference point
#
# The point of the second slew and the smallest load: a 50 ps edge in the row library,
# as the cell bench uses, with the least load adding to an input's charge.
proc mutrim::characterise::reference_index {} {
    return [load_count]
}

# Find the datasheet point
#
# The point of the second slew and the third load: a 50 ps edge into 5 fF in the row
# library (Mutrim architecture, section 4.3), and into 2 fF, the locked swing's load, in
# the gdi library. It also gives the energy from every source, input drivers included.
proc mutrim::characterise::datasheet_index {} {
    return [expr {[load_count] + 2}]
}

# Pick the datasheet point of a list
proc mutrim::characterise::datasheet_point {points} {
    foreach point $points {
        if {[dict get $point datasheet]} {
            return $point
        }
    }
    fail "the points hold no datasheet point"
}

# Time a point's steps
proc mutrim::characterise::step_ns {point} {
    return [dict get $point step]
}

# Write one input's waveform
#
# The input starts at its start value and ramps over ramp ns from the start of each
# event that moves it. Returns the PWL vector in seconds and volts.
proc mutrim::characterise::waveform {pin model events point vdd} {
    variable first_event_ns
    set step [step_ns $point]
    set ramp [dict get $point ramp]
    set level [dict get $model start $pin]
    set values [list 0 [expr {$level * $vdd}]]
    set index 0
    foreach event $events {
        set level_after [dict get $event inputs $pin]
        if {$level_after != $level} {
            set start [expr {($first_event_ns + $index * $step) * 1e-9}]
            set end [expr {$start + $ramp * 1e-9}]
            lappend values [format %.6e $start] [expr {$level * $vdd}] \
                [format %.6e $end] [expr {$level_after * $vdd}]
            set level $level_after
        }
        incr index
    }
    lappend values 1 [expr {$level * $vdd}]
    return $values
}

# Measure one point
#
# Returns control lines that alter the sources and loads, run the transient and measure
# every event, each figure printed as NAME = VALUE with the prefix given. Every point
# gives delays, output slews and supply charge. The reference point also gives each
# output's level at the end of its step and the charge from the moving input's own
# source, and the datasheet point the energy from each input driver. A walk bench runs
# the whole walk in one transient. An edges bench runs each event alone, from the
# operating point of the inputs before it, in a transient of its own.
proc mutrim::characterise::point_lines {model events point corner threshold prefix reference datasheet} {
    variable first_event_ns
    set vdd [dict get $corner vdd]
    set step [step_ns $point]
    set lines {}
    foreach pin [dict get $model outputs] {
        lappend lines "alter cload_[string tolower $pin] = [dict get $point load]e-12"
    }

    # Run the walk in one transient
    if {[bench $model] eq "walk"} {
        foreach pin [dict get $model inputs] {
            lappend lines "alter @v[string tolower $pin]\[pwl\] = \[ [waveform $pin $model $events $point $vdd] \]"
        }
        lappend lines [tran_line $point [expr {$first_event_ns + [llength $events] * $step}]]
        set names {}
        set index 0
        foreach event $events {
            if {[dict get $event measured]} {
                set start [expr {$first_event_ns + $index * $step}]
                lappend lines {*}[event_lines $model $event $index $start [expr {$start + $step}] \
                    $threshold $vdd $prefix $reference $datasheet names]
            }
            incr index
        }
        foreach name $names {
            lappend lines "print $name"
        }
        return $lines
    }

    # Run each edge alone
    set first 1
    set index 0
    foreach event $events {
        if {[dict get $event measured]} {
            if {!$first} {
                lappend lines "destroy all"
            }
            set first 0
            foreach pin [dict get $model inputs] {
                lappend lines "alter @v[string tolower $pin]\[pwl\] = \[ [edge_waveform $pin $event $point $vdd] \]"
            }
            lappend lines [tran_line $point [expr {$first_event_ns + $step}]]
            set names {}
            lappend lines {*}[event_lines $model $event $index $first_event_ns [expr {$first_event_ns + $step}] \
                $threshold $vdd $prefix $reference $datasheet names]
            foreach name $names {
                lappend lines "print $name"
            }
        }
        incr index
    }
    return $lines
}

# Name a model's bench
proc mutrim::characterise::bench {model} {
    return [expr {[dict exists $model bench] ? [dict get $model bench] : "walk"}]
}

# Write a transient line
proc mutrim::characterise::tran_line {point stop} {
    variable largest_step_ps
    set tstep [expr {min([dict get $point ramp] / 10.0, 0.01)}]
    return [format "tran %.4gn %.6gn 0 %gp" $tstep $stop $largest_step_ps]
}

# Write one input's waveform for a lone edge
#
# The moving input ramps from the other level at the first event time; every other
# input holds its level.
proc mutrim::characterise::edge_waveform {pin event point vdd} {
    variable first_event_ns
    set level [dict get $event inputs $pin]
    if {$pin ne [dict get $event pin]} {
        return [list 0 [expr {$level * $vdd}] 1 [expr {$level * $vdd}]]
    }
    set start [expr {$first_event_ns * 1e-9}]
    set end [expr {$start + [dict get $point ramp] * 1e-9}]
    return [list 0 [expr {(1 - $level) * $vdd}] [format %.6e $start] [expr {(1 - $level) * $vdd}] \
        [format %.6e $end] [expr {$level * $vdd}] 1 [expr {$level * $vdd}]]
}

# Measure one event
#
# Appends the names it prints to the variable names_variable and returns its lines.
proc mutrim::characterise::event_lines {model event index start end threshold vdd prefix reference datasheet names_variable} {
    upvar 1 $names_variable names
    set half [expr {[dict get $threshold delay] * $vdd}]
    set lower [expr {[dict get $threshold lower] * $vdd}]
    set upper [expr {[dict get $threshold upper] * $vdd}]
    set td [format %.6gn $start]
    set from $td
    set to [format %.6gn $end]
    set pin [string tolower [dict get $event pin]]
    set edge [dict get $event edge]
    set lines {}

    # Take the power from each input driver
    if {$datasheet} {
        foreach input [dict get $model inputs] {
            set node [string tolower $input]
            lappend lines "let ${prefix}drive${index}_$node = -v($node)*i(v$node)"
        }
    }

    # Time each moving output
    foreach output [dict get $model outputs] {
        set out [string tolower $output]
        set before [dict get $event before $output]
        set after [dict get $event after $output]
        if {$before != $after} {
            set out_edge [expr {$after ? "rise" : "fall"}]
            lappend lines "meas tran ${prefix}d${index}_$out trig v($pin) val=$half td=$td $edge=1 targ v($out) val=$half td=$td $out_edge=1"
            if {$after} {
                lappend lines "meas tran ${prefix}s${index}_$out trig v($out) val=$lower td=$td rise=1 targ v($out) val=$upper td=$td rise=1"
            } else {
                lappend lines "meas tran ${prefix}s${index}_$out trig v($out) val=$upper td=$td fall=1 targ v($out) val=$lower td=$td fall=1"
            }
            lappend names ${prefix}d${index}_$out ${prefix}s${index}_$out
        }
        if {$reference} {
            lappend lines "meas tran ${prefix}v${index}_$out find v($out) at=[format %.6gn [expr {$end - 0.01}]]"
            lappend names ${prefix}v${index}_$out
        }
    }

    # Integrate the charges
    lappend lines "meas tran ${prefix}e${index} integ i(vvpwr) from=$from to=$to"
    lappend lines "meas tran ${prefix}b${index} integ i(vvpb) from=$from to=$to"
    lappend names ${prefix}e$index ${prefix}b$index
    if {$reference} {
        lappend lines "meas tran ${prefix}q${index} integ i(v$pin) from=$from to=$to"
        lappend names ${prefix}q$index
    }
    if {$datasheet} {
        foreach input [dict get $model inputs] {
            set node [string tolower $input]
            lappend lines "meas tran ${prefix}w${index}_$node integ ${prefix}drive${index}_$node from=$from to=$to"
            lappend names ${prefix}w${index}_$node
        }
    }
    return $lines
}

# Set the start levels
#
# Each input source has a DC level in_PIN, which the leakage operating points use, and
# each output a node-set level ns_PIN, which steers an operating point into the stored
# state. Returns their lines at the corner's supply, as .param or alterparam lines.
proc mutrim::characterise::start_lines {model corner command} {
    set vdd [dict get $corner vdd]
    set lines {}
    foreach pin [dict get $model inputs] {
        lappend lines "$command in_[string tolower $pin] = [expr {[dict get $model start $pin] * $vdd}]"
    }
    set outputs [dict get [mutrim::model::step $model [start_inputs $model] [start_state $model]] outputs]
    foreach pin [dict get $model outputs] {
        lappend lines "$command ns_[string tolower $pin] = [expr {[dict get $outputs $pin] * $vdd}]"
    }
    lappend lines {*}[state_lines $model [start_state $model] $vdd $command]
    return $lines
}

# Set the state node-set levels
#
# A views file's nodes key names the netlist node of each state variable, such as the
# storage node of each latch of mu_cplat_1. An operating point node-set on the outputs
# alone can settle a latch that no output shows in the other state, or midway.
proc mutrim::characterise::state_lines {model state vdd command} {
    set lines {}
    if {![dict exists $model nodes]} {
        return $lines
    }
    dict for {variable node} [dict get $model nodes] {
        lappend lines "$command ns_state_[string tolower $variable] = [expr {[dict get $state $variable] * $vdd}]"
    }
    return $lines
}

# Read the start inputs and state
proc mutrim::characterise::start_inputs {model} {
    set inputs [dict create]
    foreach pin [dict get $model inputs] {
        dict set inputs $pin [dict get $model start $pin]
    }
    return $inputs
}
proc mutrim::characterise::start_state {model} {
    set state [dict create]
    foreach name [dict get $model state] {
        dict set state $name [dict get $model start $name]
    }
    return $state
}

# List the leakage states
#
# Returns a dict of each state's when (from the leakage pins) to the event that first
# ends in it, in the order the walk meets them.
proc mutrim::characterise::leakage_states {model events} {
    set states [dict create]
    foreach event $events {
        if {[dict get $event measured]} {
            set when [when $model $event]
            if {![dict exists $states $when]} {
                dict set states $when $event
            }
        }
    }
    return $states
}

# Measure the leakage states
#
# One operating point a state, with the inputs at their DC levels and the outputs
# node-set to their stored values, at the simulator's own gmin. Prints each source's
# current as PREFIXoINDEX_SOURCE.
proc mutrim::characterise::leakage_lines {model events corner prefix} {
    set vdd [dict get $corner vdd]
    set lines {}
    set index 0
    dict for {when event} [leakage_states $model $events] {
        lappend lines "* leakage state $when"
        foreach pin [dict get $model inputs] {
            lappend lines "alterparam in_[string tolower $pin] = [expr {[dict get $event inputs $pin] * $vdd}]"
        }
        foreach pin [dict get $model outputs] {
            lappend lines "alterparam ns_[string tolower $pin] = [expr {[dict get $event after $pin] * $vdd}]"
        }
        lappend lines {*}[state_lines $model [dict get $event state] $vdd alterparam]
        lappend lines reset op
        foreach source [concat {vpwr vpb} [lmap pin [dict get $model inputs] {string tolower $pin}]] {
            lappend lines "let ${prefix}o${index}_$source = i(v$source)" "print ${prefix}o${index}_$source"
        }
        incr index
    }
    return $lines
}

# Write the session deck
#
# dut describes what the deck holds. For a Mutrim cell it is empty: the session header
# from tcl/session.tcl, the extracted netlist and every table point. For a kit cell it
# holds section (the kit's whole CORNER_mm section, one corner a deck), subckt, nodes
# (the node of each of its ports), fixture (extra SPICE lines) and only (just the
# reference and datasheet points). Returns a dict of the deck's path and, for each
# corner, its threshold and points.
proc mutrim::characterise::write_deck {cell model events corners netlist folder swing {dut {}}} {
    variable options
    set first [lindex $corners 0]
    set lines [list "* $cell characterisation, written by mutrim views"]
    if {[dict exists $dut section]} {
        if {[llength $corners] != 1} {
            fail "a kit cell runs one corner a deck"
        }
        lappend lines {*}[kit_header $first [dict get $dut section]]
        set subckt [dict get $dut subckt]
        set ports [ports $netlist $subckt]
        set nodes {}
        foreach port $ports {
            if {![dict exists $dut nodes $port]} {
                fail "$netlist: no node is given for $subckt's port $port"
            }
            lappend nodes [dict get $dut nodes $port]
        }
    } else {
        lappend lines [mutrim::session::header $first $folder]
        set subckt $cell
        set ports [ports $netlist $cell]
        set nodes [lmap port $ports {string tolower $port}]
    }
    lappend lines ".include [file normalize $netlist]"
    lappend lines ".options $options"

    # Place the cell, its supplies, inputs and loads
    lappend lines "xdut [join $nodes] $subckt"
    foreach {node level} {vpwr "{vdd}" vpb "{vdd}" vgnd 0 vnb 0} {
        if {$node ni $nodes} {
            fail "$netlist: $subckt has no port on $node"
        }
        lappend lines "v$node $node 0 $level"
    }
    lappend lines {*}[start_lines $model $first .param]
    foreach pin [dict get $model inputs] {
        set node [string tolower $pin]
        lappend lines "v$node $node 0 dc {in_$node} pwl(0 {in_$node} 1 {in_$node})"
    }
    foreach pin [dict get $model outputs] {
        set node [string tolower $pin]
        if {$node ni $nodes} {
            fail "$netlist: $subckt has no port on output $pin"
        }
        lappend lines "cload_$node $node 0 1f" ".nodeset v($node)={ns_$node}"
    }
    if {[dict exists $model nodes] && ![dict exists $dut section]} {
        set text [read_text $netlist]
        dict for {variable node} [dict get $model nodes] {
            if {$variable ni [dict get $model state]} {
                fail "[dict get $model path]: nodes names $variable, which is no state variable"
            }
            if {![regexp -nocase "\\s[string tolower $node]\\s" [string tolower $text]]} {
                fail "$netlist has no node $node for the state variable $variable"
            }
            lappend lines ".nodeset v(xdut.[string tolower $node])={ns_state_[string tolower $variable]}"
        }
    }
    if {[dict exists $dut fixture]} {
        lappend lines {*}[dict get $dut fixture]
    }

    # Sweep the corners and points
    lappend lines .control
    if {[dict exists $dut section]} {
        lappend lines "alterparam mc_mm_switch = 0" reset
    }
    set plan [dict create]
    set corner_index 0
    foreach corner $corners {
        set threshold [thresholds [dict get $model library] $corner $swing]
        set points [points [dict get $model library] $threshold]
        if {[dict exists $dut only]} {
            set points [lmap point $points {
                expr {[dict get $point reference] || [dict get $point datasheet] ? $point : [continue]}
            }]
        }
        dict set plan [dict get $corner name] [dict create threshold $threshold points $points]
        lappend lines "* corner [dict get $corner name]"
        if {$corner_index > 0} {
            lappend lines {*}[start_lines $model $corner alterparam]
            lappend lines {*}[mutrim::session::switch_lines $corner $folder]
        }
        set point_index 0
        foreach point $points {
            lappend lines {*}[point_lines $model $events $point $corner $threshold \
                "c${corner_index}p[dict get $point index]" [dict get $point reference] [dict get $point datasheet]]
            if {$point_index == 0} {
                lappend lines {*}[mutrim::session::check_lines $corner vpwr]
            }
            lappend lines "destroy all"
            incr point_index
        }
        if {[llength [constraints $model]] > 0} {
            lappend lines {*}[constraint_lines $model $corner [datasheet_point $points] "c${corner_index}"]
        }
        lappend lines {*}[leakage_lines $model $events $corner "c${corner_index}"]
        incr corner_index
    }
    lappend lines quit .endc .end
    set deck [file join $folder characterise.sp]
    set channel [open $deck w]
    puts $channel [join $lines \n]
    close $channel
    return [dict create deck $deck plan $plan]
}

# Give a kit cell's model part
#
# The kit's whole CORNER_mm section, as the plan measures kit cells (Design review of the
# Mutrim plan, R1-3), with the session's temperature and supply parameters and sense
# elements, so that verify reads a kit run as it reads a session. The deck turns
# mismatch off by alterparam, as the Mutrim cell runs without it.
proc mutrim::characterise::kit_header {corner section} {
    global env
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $library]} {
        fail "cannot read $library"
    }
    set process [dict get $corner process]
    return [list \
        "* The kit's whole ${process}_mm section, mismatch turned off below" \
        ".lib $library ${process}_mm" \
        ".param tc=[dict get $corner temp] vdd=[dict get $corner vdd]" \
        ".options temp={tc}" \
        "Bmutrim_temp mutrim_temp 0 V=temper" \
        "Bmutrim_param mutrim_param 0 V=\{$mutrim::session::sense_parameter*$mutrim::session::sense_scale\}"]
}

# Read a figure
proc mutrim::characterise::figure {values name what} {
    if {![dict exists $values $name]} {
        fail "$what: ngspice gave no $name"
    }
    set value [dict get $values $name]
    if {![mutrim::spice::is_number $value]} {
        fail "$what: $name is not a number: '$value'"
    }
    return $value
}

# Take the mean of a list
proc mutrim::characterise::mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Judge an output level
#
# A row cell's output must lie within 10 % of the supply from its rail. A gdi output
# must lie at or below its highest 0 or at or above its lowest 1, from the levels of its
# views file, as signoff's logic check judges it.
proc mutrim::characterise::level_passes {model output expected level vdd} {
    variable level_tolerance_v
    if {[dict exists $model levels $output]} {
        lassign [dict get $model levels $output] low high
        set bound [expr [string map [list vdd $vdd] [expr {$expected ? $high : $low}]]]
        return [expr {$expected ? $level >= $bound - $level_tolerance_v : $level <= $bound + $level_tolerance_v}]
    }
    set rail [expr {$expected * $vdd}]
    return [expr {abs($level - $rail) <= $mutrim::spice::rail_fraction * $vdd + $level_tolerance_v}]
}

# Collect one corner's figures
#
# Takes the log's values and returns a dict of
#   timing:   {pin output sense} -> {rise|fall} -> {delay|slew} -> table (list of rows
#             over slews, each a list over loads, in ns)
#   power:    {output pin} -> {rise|fall} -> table of internal energy in pJ
#   hidden:   pin -> {rise|fall} -> list over slews of internal energy in pJ
#   leakage:  when -> leakage in nW
#   capacitance: pin -> {rise|fall} -> pF
# Delays and slews are the greatest over the events of an arc, which are its side states.
# Energy is the mean over those events, less the leakage and less the load's C V^2 for each
# rising output. A GDI
# output is charged by an input rather than by the supply, and its figure is then below
# zero: that is Liberty's internal energy as signoff's arcs check defines it.
proc mutrim::characterise::collect {cell model events corner plan corner_index values} {
    set name [dict get $corner name]
    set vdd [dict get $corner vdd]
    set points [dict get $plan $name points]
    set library [dict get $model library]
    set reference [lsearch -exact -index 1 [lmap point $points {list reference [dict get $point reference]}] 1]
    if {$reference < 0} {
        fail "$cell at $name: no reference point"
    }
    set prefix "c${corner_index}p[dict get [lindex $points $reference] index]"

    # Read the leakage operating points
    set leakage [dict create]
    set index 0
    dict for {when event} [leakage_states $model $events] {
        set what "$cell at $name, leakage state $when"
        set power [expr {-$vdd * ([figure $values c${corner_index}o${index}_vpwr $what] + [figure $values c${corner_index}o${index}_vpb $what])}]
        foreach pin [dict get $model inputs] {
            set level [expr {[dict get $event inputs $pin] * $vdd}]
            set power [expr {$power - $level * [figure $values c${corner_index}o${index}_[string tolower $pin] $what]}]
        }
        dict set leakage $when [expr {$power * 1e9}]
        incr index
    }

    # Read the setup and hold times
    set constraint_values {}
    set number 0
    foreach constraint [constraints $model] {
        lassign $constraint pin related edge
        foreach kind {setup hold} {
            foreach data_edge {rise fall} {
                set what "$cell at $name, $kind of $pin $data_edge at $related $edge"
                set name_prefix "c${corner_index}k$number"
                if {[figure $values ${name_prefix}_late $what] != 1} {
                    fail "$what: the late end of the bisection window does not store the level, so the window is too short"
                }
                if {[figure $values ${name_prefix}_early $what] != 0} {
                    fail "$what: the early end of the bisection window stores the level, so the window is too short"
                }
                lappend constraint_values [list $pin $related $edge $kind $data_edge \
                    [expr {[figure $values $name_prefix $what] * 1e9}]]
                incr number
            }
        }
    }

    # Check levels and read charges at the reference point
    set charges [dict create]
    set index 0
    foreach event $events {
        if {[dict get $event measured]} {
            set what "$cell at $name, event $index ([dict get $event pin] [dict get $event edge])"
            foreach output [dict get $model outputs] {
                set out [string tolower $output]
                set level [figure $values ${prefix}v${index}_$out $what]
                set expected [dict get $event after $output]
                if {![level_passes $model $output $expected $level $vdd]} {
                    fail "$what: $output is [format %.3f $level] V at the end of the step, not $expected"
                }
            }
            set charge [figure $values ${prefix}q$index $what]
            dict lappend charges [list [dict get $event pin] [dict get $event edge]] [expr {abs($charge) / $vdd * 1e12}]
        }
        incr index
    }

    # Tabulate every point
    set sequence_energy 0.0
    set event_energies [dict create]
    set timing [dict create]
    set power [dict create]
    set hidden [dict create]
    set slew_count [llength $mutrim::characterise::row_slews_ns]
    foreach point $points {
        set row [dict get $point row]
        set column [dict get $point column]
        set prefix "c${corner_index}p[dict get $point index]"
        set step_s [expr {[step_ns $point] * 1e-9}]
        set index 0
        foreach event $events {
            if {![dict get $event measured]} {
                incr index
                continue
            }
            set what "$cell at $name, slew [dict get $point slew] ns, load [dict get $point load] pF, event $index ([dict get $event pin] [dict get $event edge])"
            set pin [dict get $event pin]
            set edge [dict get $event edge]

            # Time each moving output
            set moving {}
            set rising 0
            foreach output [dict get $model outputs] {
                if {[dict get $event before $output] == [dict get $event after $output]} {
                    continue
                }
                set out [string tolower $output]
                set out_edge [expr {[dict get $event after $output] ? "rise" : "fall"}]
                set sense [expr {$out_edge eq $edge ? "positive_unate" : "negative_unate"}]
                set delay [expr {[figure $values ${prefix}d${index}_$out $what] * 1e9}]
                set slew [expr {[figure $values ${prefix}s${index}_$out $what] * 1e9}]
                if {$slew <= 0 || $delay >= [step_ns $point]} {
                    fail "$what: $output moved out of its step (delay $delay ns, slew $slew ns)"
                }
                set key [list $pin $output $sense]
                foreach figure {delay slew} value [list $delay $slew] {
                    set old [expr {[dict exists $timing $key $out_edge $figure $row $column] ? [dict get $timing $key $out_edge $figure $row $column] : ""}]
                    if {$old eq "" || $value > $old} {
                        dict set timing $key $out_edge $figure $row $column $value
                    }
                }
                lappend moving [list $output $out_edge]
                if {$out_edge eq "rise"} {
                    incr rising
                }
            }

            # Share the event's energy
            set charge [expr {[figure $values ${prefix}e$index $what] + [figure $values ${prefix}b$index $what]}]
            if {[dict get $point datasheet]} {
                set supplies [expr {-$vdd * $charge}]
                set drivers 0.0
                set by_driver [dict create]
                foreach input [dict get $model inputs] {
                    set driver [figure $values ${prefix}w${index}_[string tolower $input] $what]
                    set drivers [expr {$drivers + $driver}]
                    dict set by_driver $input [expr {$driver * 1e15}]
                }
                set sequence_energy [expr {$sequence_energy + $supplies + $drivers}]
                dict set event_energies $index [dict create supplies_fj [expr {$supplies * 1e15}] \
                    drivers_fj $by_driver event $event]
            }
            set leakage_w [expr {[dict get $leakage [when $model $event]] * 1e-9}]
            set energy [expr {-$vdd * $charge - $leakage_w * $step_s}]
            set energy [expr {$energy - $rising * [dict get $point load] * 1e-12 * $vdd * $vdd}]
            set energy_pj [expr {$energy * 1e12}]
            if {[llength $moving] == 0} {
                if {$column == 0} {
                    dict lappend hidden [list $pin $edge $row] $energy_pj
                }
            } else {
                foreach item $moving {
                    lassign $item output out_edge
                    set alone [expr {[llength $moving] == 1}]
                    dict lappend power [list [list $output $pin] $out_edge $row $column $alone] $energy_pj
                }
            }
            incr index
        }
    }

    # Average the energies
    # An output's figure is the mean over the events where it is the only output to move.
    # Where it never moves alone, such as mu_cplat_1's Q, which moves only with Cd when C
    # moves it, each event's whole energy counts, as signoff's arcs check counts it.
    set power_tables [dict create]
    dict for {place list} $power {
        lassign $place key edge row column alone
        if {$alone || ![dict exists $power [list $key $edge $row $column 1]]} {
            dict set power_tables $key $edge $row $column [mean $list]
        }
    }
    set full [expr {[llength $points] == [llength $mutrim::characterise::row_slews_ns] * [load_count]}]
    set hidden_lists [dict create]
    dict for {place list} $hidden {
        if {!$full} {
            break
        }
        lassign $place pin edge row
        dict set hidden_rows $pin $edge $row [mean $list]
    }
    if {[info exists hidden_rows]} {
        dict for {pin edges} $hidden_rows {
            dict for {edge rows} $edges {
                set list {}
                for {set row 0} {$row < $slew_count} {incr row} {
                    if {![dict exists $rows $row]} {
                        fail "$cell at $name: no hidden energy of $pin $edge at slew index $row"
                    }
                    lappend list [dict get $rows $row]
                }
                dict set hidden_lists $pin $edge $list
            }
        }
    }
    set capacitance [dict create]
    dict for {place list} $charges {
        dict set capacitance {*}$place [tcl::mathfunc::max {*}$list]
    }

    # Take the datasheet figures
    set delays {}
    set datasheet_point [lsearch -exact -index 1 [lmap point $points {list datasheet [dict get $point datasheet]}] 1]
    if {$datasheet_point < 0} {
        fail "$cell at $name: no datasheet point"
    }
    set row [dict get [lindex $points $datasheet_point] row]
    set column [dict get [lindex $points $datasheet_point] column]
    dict for {key edges} $timing {
        dict for {edge figures} $edges {
            lappend delays [dict get $figures delay $row $column]
        }
    }
    if {[llength $delays] == 0} {
        fail "$cell at $name: no arc delay at the datasheet point"
    }
    set worst [tcl::mathfunc::max {*}$delays]
    set datasheet [dict create point [lindex $points $datasheet_point] delay_ps [expr {$worst * 1e3}] \
        energy_fj [expr {$sequence_energy * 1e15}] events $event_energies]

    if {$full} {
        set timing_tables [tables $timing]
        set power_tables [tables $power_tables]
    } else {
        set timing_tables {}
        set power_tables {}
    }
    return [dict create timing $timing_tables power $power_tables hidden $hidden_lists \
        leakage $leakage capacitance $capacitance threshold [dict get $plan $name threshold] points $points \
        datasheet $datasheet constraints $constraint_values]
}

# Turn nested cells into row lists
#
# Takes key -> edge -> [figure ->] row -> column -> value and returns the same with
# each table as a list of rows. A missing cell fails.
proc mutrim::characterise::tables {nested} {
    set result [dict create]
    set rows [llength $mutrim::characterise::row_slews_ns]
    set columns [load_count]
    dict for {key edges} $nested {
        dict for {edge inner} $edges {
            set leaves [expr {[dict exists $inner 0] ? [list {} $inner] : $inner}]
            foreach {figure cells} $leaves {
                set table {}
                for {set row 0} {$row < $rows} {incr row} {
                    set line {}
                    for {set column 0} {$column < $columns} {incr column} {
                        if {![dict exists $cells $row $column]} {
                            fail "no figure for $key $edge $figure at slew index $row, load index $column"
                        }
                        lappend line [dict get $cells $row $column]
                    }
                    lappend table $line
                }
                if {$figure eq ""} {
                    dict set result $key $edge $table
                } else {
                    dict set result $key $edge $figure $table
                }
            }
        }
    }
    return $result
}

# Name an event's leakage state
proc mutrim::characterise::when {model event} {
    set terms {}
    foreach name [dict get $model leakage] {
        if {[dict exists $event inputs $name]} {
            set value [dict get $event inputs $name]
        } else {
            set value [dict get $event after $name]
        }
        lappend terms [expr {$value ? $name : "!$name"}]
    }
    return [join $terms &]
}

# Characterise one cell
#
# Writes OUT_FOLDER/CELL__CORNER.lib for each corner and returns a dict of libs (corner
# name -> path), figures (corner name -> what collect returns) and neighbour (the same
# figures of the nearest kit cell at the reference and datasheet points). The cell's
# session runs in RUN_FOLDER/session, and the kit cell, one corner a deck, in
# RUN_FOLDER/kit-CORNER, JOBS of them at once.
proc mutrim::characterise::run {cell corners out_folder run_folder jobs} {
    variable results
    set tools [mutrim::spice::tools]
    set model [mutrim::model::read cells/$cell.views]
    set netlist build/extracted/$cell.spice
    mutrim::session::check_netlist $netlist
    set events [mutrim::model::events $model]
    set swing [locked_swing signoff/mutrim.limits.toml]

    # Write the cell's session
    set folder [file join $run_folder session]
    mutrim::spice::make_folder $folder "mutrim views $cell"
    set written [write_deck $cell $model $events $corners $netlist $folder $swing]
    set jobs_list [list [dict create key session folder $folder deck characterise.sp]]
    set decks [dict create session $written]
    set measured [llength [lsearch -all -exact [lmap event $events {dict get $event measured}] 1]]
    puts "mutrim views $cell: one ngspice session, [llength $corners] corners,\
        [llength [dict get [lindex [dict values [dict get $written plan]] 0] points]] points a corner, $measured events a point"

    # Write the kit cell's decks
    set neighbour [neighbour $model $cell]
    if {[dict size $neighbour] > 0} {
        set kit_model [dict get $neighbour model]
        set kit_events [mutrim::model::events $kit_model]
        foreach corner $corners {
            set key kit-[dict get $corner name]
            set folder [file join $run_folder $key]
            mutrim::spice::make_folder $folder "mutrim views $cell"
            dict set decks $key [write_deck $cell $kit_model $kit_events [list $corner] \
                [dict get $neighbour netlist] $folder $swing [dict get $neighbour dut]]
            lappend jobs_list [dict create key $key folder $folder deck characterise.sp]
        }
        puts "mutrim views $cell: [dict get $neighbour dut subckt] beside it, one deck a corner with the kit's whole section"
    }

    # Run them
    set results [dict create]
    mutrim::spice::run_jobs [dict get $tools ngspice] $jobs_list $jobs [list apply {{key status text seconds} {
        dict set mutrim::characterise::results $key [list $status $text]
        puts "mutrim views: $key ended after [format %.1f $seconds] s"
    }}]

    # Write each corner's Liberty
    set values [session_values session $corners $run_folder]
    file mkdir $out_folder
    set libs [dict create]
    set figures [dict create]
    set kit_figures [dict create]
    set index 0
    foreach corner $corners {
        set name [dict get $corner name]
        set result [collect $cell $model $events $corner [dict get $decks session plan] $index $values]
        set path [file join $out_folder ${cell}__$name.lib]
        mutrim::liberty::write $path $cell $model $corner $result build/lef/$cell.lef
        puts "mutrim views $cell: wrote $path"
        dict set libs $name $path
        dict set figures $name $result
        if {[dict size $neighbour] > 0} {
            set kit_values [session_values kit-$name [list $corner] $run_folder]
            dict set kit_figures $name [collect [dict get $neighbour dut subckt] $kit_model $kit_events $corner \
                [dict get $decks kit-$name plan] 0 $kit_values]
        }
        incr index
    }
    return [dict create libs $libs figures $figures neighbour $kit_figures \
        neighbour_cell [expr {[dict size $neighbour] ? [dict get $neighbour dut subckt] : ""}]]
}

# Check a run and read its figures
proc mutrim::characterise::session_values {key corners run_folder} {
    variable results
    lassign [dict get $results $key] status text
    set log [mutrim::spice::read_log $text $status]
    if {[llength [dict get $log errors]] > 0} {
        fail "mutrim views: $key: [lindex [dict get $log errors] 0] (log in [file join $run_folder $key ngspice.log])"
    }
    mutrim::session::verify $text $corners
    return [dict get $log values]
}

# Describe the nearest kit cell
#
# Returns an empty dict when the views file names none, else a dict of model (the
# cell's own, or the one the neighbour names), netlist (the kit's SPICE) and dut (for
# write_deck).
proc mutrim::characterise::neighbour {model cell} {
    global env
    if {![dict exists $model neighbour]} {
        return [dict create]
    }
    set entry [dict get $model neighbour]
    foreach key {cell nodes} {
        if {![dict exists $entry $key]} {
            fail "[dict get $model path]: the neighbour has no $key"
        }
    }
    set kit_model $model
    if {[dict exists $entry model]} {
        set kit_model [mutrim::model::read [dict get $entry model]]
    }
    set netlist [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set dut [dict create section 1 subckt [dict get $entry cell] nodes [dict get $entry nodes] only 1]
    if {[dict exists $entry fixture]} {
        dict set dut fixture [dict get $entry fixture]
    }
    return [dict create model $kit_model netlist $netlist dut $dut]
}

# Find the setup and hold times
#
# For each constraint of the views file, the deck finds by bisection inside the session
# how early the data pin must move before the related pin's edge for the latch to store
# its new level (setup), and how late it may move after the edge with the stored level
# kept (hold), both for a rising and a falling data pin. Both pins ramp as at the point
# given, with its load on every output. The bisection starts from a window whose late
# end must pass and early end must fail, which the deck prints for the check, and
# halves it bisection_steps times.
proc mutrim::characterise::constraint_lines {model corner point prefix} {
    variable bisection_steps
    variable bisection_window_ns
    variable constraint_edge_ns
    variable constraint_stop_ns
    set vdd [dict get $corner vdd]
    set half [expr {$vdd / 2.0}]
    set ramp [expr {[dict get $point ramp] * 1e-9}]
    set edge50 [expr {$constraint_edge_ns * 1e-9}]
    set lines {}
    set number 0
    foreach constraint [constraints $model] {
        lassign $constraint pin related edge side observe
        set related_before [expr {$edge eq "rise" ? 0 : 1}]
        foreach kind {setup hold} {
            foreach data_edge {rise fall} {
                set new [expr {$data_edge eq "rise" ? 1 : 0}]
                set old [expr {1 - $new}]
                set expected [expr {$kind eq "setup" ? $new : $old}]
                set name "${prefix}k${number}"
                lappend lines "* $kind of $pin ${data_edge} at $related $edge"

                # Start from the state before the edges
                # The latch that the edge closes is transparent and holds the data pin's
                # old level, and the node-set gives the other state variables that level too.
                set inputs [dict merge $side [dict create $related $related_before $pin $old]]
                set state [dict create]
                foreach variable [dict get $model state] {
                    dict set state $variable $old
                }
                set outputs [dict get [mutrim::model::step $model $inputs $state] outputs]
                foreach input [dict get $model inputs] {
                    lappend lines "alterparam in_[string tolower $input] = [expr {[dict get $inputs $input] * $vdd}]"
                }
                foreach output [dict get $model outputs] {
                    lappend lines "alterparam ns_[string tolower $output] = [expr {[dict get $outputs $output] * $vdd}]"
                }
                lappend lines {*}[state_lines $model $state $vdd alterparam]
                lappend lines reset
                foreach output [dict get $model outputs] {
                    lappend lines "alter cload_[string tolower $output] = [dict get $point load]e-12"
                }
                set start [format %.6e [expr {$edge50 - $ramp / 2}]]
                set end [format %.6e [expr {$edge50 + $ramp / 2}]]
                set low [expr {$related_before * $vdd}]
                set high [expr {(1 - $related_before) * $vdd}]
                lappend lines "alter @v[string tolower $related]\[pwl\] = \[ 0 $low $start $low $end $high 1 $high \]"

                # Bisect the data pin's time
                # The data pin moves from its old level to the new, x before the edge in
                # the setup and x after it in the hold, and the late end of the window
                # passes: the new level stored, or in the hold the old level kept.
                set from [expr {$old * $vdd}]
                set to [expr {$new * $vdd}]
                set sign [expr {$kind eq "setup" ? "-" : "+"}]
                set test [expr {$expected ? "qend > $half" : "qend < $half"}]
                lassign $bisection_window_ns window_low window_high
                set window_low [expr {$window_low * 1e-9}]
                set window_high [expr {$window_high * 1e-9}]
                set stop [format %.6gn $constraint_stop_ns]
                set at [format %.6gn [expr {$constraint_stop_ns - 0.05}]]
                set node [string tolower $pin]
                set watch [string tolower $observe]
                set trial [list \
                    "let dstart = $edge50 $sign x - [expr {$ramp / 2}]" \
                    "let dend = dstart + $ramp" \
                    "alter @v$node\[pwl\] = \[ 0 $from \$&dstart $from \$&dend $to 1 $to \]" \
                    "tran 1p $stop 0 50p" \
                    "meas tran qend find v($watch) at=$at"]
                foreach {end_name value} [list late $window_high early $window_low] {
                    lappend lines "let x = $value" {*}$trial
                    lappend lines "if $test" "echo ${name}_${end_name} = 1" else "echo ${name}_${end_name} = 0" end
                }
                lappend lines "set lo = $window_low" "set hi = $window_high" "repeat $bisection_steps" \
                    "let x = (\$lo + \$hi) / 2" {*}$trial "let x = (\$lo + \$hi) / 2" \
                    "if $test" "set hi = \"\$&x\"" else "set lo = \"\$&x\"" end end \
                    "echo $name = \$hi"
                incr number
            }
        }
    }
    return $lines
}

# List a model's constraints
#
# Each is a list of the data pin, the related pin, the related pin's edge, the side
# inputs (a dict) and the output that shows the stored level.
proc mutrim::characterise::constraints {model} {
    if {![dict exists $model constraints]} {
        return {}
    }
    set result {}
    foreach entry [dict get $model constraints] {
        foreach key {pin related edge side observe} {
            if {![dict exists $entry $key]} {
                fail "[dict get $model path]: a constraint has no $key"
            }
        }
        if {[dict get $entry edge] ni {rise fall}} {
            fail "[dict get $model path]: a constraint's edge must be rise or fall"
        }
        lappend result [list [dict get $entry pin] [dict get $entry related] [dict get $entry edge] \
            [dict get $entry side] [dict get $entry observe]]
    }
    return $result
}
