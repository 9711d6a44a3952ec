# Mutrim characterisation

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

    # Index the setup, hold and pulse-width tables by these slews in ns, as the kit does
    variable constraint_slews_ns {0.01 0.5 1.5}

    # Bisect a constraint over this window in ns, widened by the two ramps
    # The window's late end must store the new level and its early end must keep the old.
    variable bisection_window_ns {-0.5 1.0}

    # Bisect down to this resolution in ns
    variable bisection_resolution_ns 0.00125

    # Give each bisection trial this long after its last edge, in ns
    variable settle_ns 1.0

    # Try pulses up to this much longer than the full ramp, in ns
    variable pulse_window_ns 2.0

    # Compare levels with this much slack in V
    # A bound such as vdd/2 + 0.05 is 0.9500000000000001 in floating point, so a level
    # printed as 0.95 would fail against it.
    variable level_tolerance_v 1e-9

    # Take the leakage operating points at this gmin in S
    # ngspice's default gmin of 1e-12 S across every junction adds a few pA a state,
    # ten to twenty times a small cell's own leakage at tt. The deck sets the default
    # back after them.
    variable leakage_gmin 1e-15
    variable default_gmin 1e-12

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
# node-set to their stored values, at gmin = leakage_gmin. Prints each source's
# current as PREFIXoINDEX_SOURCE.
proc mutrim::characterise::leakage_lines {model events corner prefix} {
    variable leakage_gmin
    variable default_gmin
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
        lappend lines reset "option gmin=$leakage_gmin" op
        foreach source [concat {vpwr vpb} [lmap pin [dict get $model inputs] {string tolower $pin}]] {
            lappend lines "let ${prefix}o${index}_$source = i(v$source)" "print ${prefix}o${index}_$source"
        }
        incr index
    }
    lappend lines "option gmin=$default_gmin"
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
proc mutrim::characterise::write_deck {cell model events corners netlist folder swing {dut {}} {parts {points constraints leakage}}} {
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
    if {[dict exists $model nodes]} {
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
        if {"points" in $parts} {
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
        } else {

            # Check the corner in a short transient
            # The check indexes its figures as vectors, which an operating point gives as
            # scalars.
            lappend lines "tran 1p 10p" {*}[mutrim::session::check_lines $corner vpwr] "destroy all"
        }
        if {"constraints" in $parts && [llength [constraints $model]] > 0} {
            lappend lines {*}[constraint_lines $model $corner [datasheet_point $points] "c${corner_index}"]
        }
        if {"constraints" in $parts && [llength [pulses $model]] > 0} {
            lappend lines {*}[pulse_lines $model $corner [datasheet_point $points] "c${corner_index}"]
        }
        if {"leakage" in $parts} {
            lappend lines {*}[leakage_lines $model $events $corner "c${corner_index}"]
        }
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

# List the outputs that the inputs charge
proc mutrim::characterise::charged_by_inputs {model} {
    return [expr {[dict exists $model charged_by_inputs] ? [dict get $model charged_by_inputs] : {}}]
}

# Name an arc's sense
#
# An arc from the clock pin of the views file's clock key to one of its outputs is an
# edge arc, named by the clock's edge. Any other arc is unate in the direction of its
# edges.
proc mutrim::characterise::arc_sense {model pin output edge out_edge} {
    if {[dict exists $model clock] && [dict get $model clock pin] eq $pin
            && $output in [dict get $model clock outputs]} {
        return [expr {$edge eq "rise" ? "rising_edge" : "falling_edge"}]
    }
    return [expr {$out_edge eq $edge ? "positive_unate" : "negative_unate"}]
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

    # Read the setup and hold times and the pulse widths
    set constraint_values [read_constraints $model $corner_index $values "$cell at $name"]
    set pulse_values [read_pulses $model $corner_index $values "$cell at $name"]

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
                set sense [arc_sense $model $pin $output $edge $out_edge]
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
                if {$out_edge eq "rise" && $output ni [charged_by_inputs $model]} {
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

    # Share the supplies' energy over each edge pair
    if {[llength [charged_by_inputs $model]] > 0} {
        lassign [share_pairs $model $power_tables $hidden_lists] power_tables hidden_lists
    }

    if {$full} {
        set timing_tables [tables $timing]
        set power_tables [tables $power_tables]
    } else {
        set timing_tables {}
        set power_tables {}
    }
    return [dict create timing $timing_tables power $power_tables hidden $hidden_lists \
        leakage $leakage capacitance $capacitance threshold [dict get $plan $name threshold] points $points \
        datasheet $datasheet constraints $constraint_values pulses $pulse_values]
}

# Read the setup and hold times
#
# Takes the values of one corner's deck, whose constraints carry the prefix
# cCORNER_INDEX. Returns a list of {pin related edge kind data_edge table}, kind setup or
# hold, each table a list of rows over the related pin's slews, each a list over the data
# pin's slews, in ns. what names the cell and corner in a message.
proc mutrim::characterise::read_constraints {model corner_index values what} {
    variable constraint_slews_ns
    set constraint_values {}
    set number 0
    foreach constraint [constraints $model] {
        lassign $constraint pin related edge
        foreach data_edge {rise fall} {
            set setup {}
            set hold {}
            for {set row 0} {$row < [llength $constraint_slews_ns]} {incr row} {
                set setup_row {}
                set hold_row {}
                for {set column 0} {$column < [llength $constraint_slews_ns]} {incr column} {
                    set place "$what, $pin $data_edge at $related $edge, slews\
                        [lindex $constraint_slews_ns $row] and [lindex $constraint_slews_ns $column] ns"
                    set name_prefix "c${corner_index}k${number}r${row}c${column}"
                    if {[figure $values ${name_prefix}_late $place] != 1} {
                        fail "$place: the late end of the bisection window does not store the new level, so the window is too short"
                    }
                    if {[figure $values ${name_prefix}_early $place] != 0} {
                        fail "$place: the early end of the bisection window stores the new level, so the window is too short"
                    }
                    lappend setup_row [expr {[figure $values ${name_prefix}_hi $place] * 1e9}]
                    lappend hold_row [expr {-[figure $values ${name_prefix}_lo $place] * 1e9}]
                }
                lappend setup $setup_row
                lappend hold $hold_row
            }
            lappend constraint_values [list $pin $related $edge setup $data_edge $setup] \
                [list $pin $related $edge hold $data_edge $hold]
            incr number
        }
    }
    return $constraint_values
}

# Read the least pulse widths
#
# Returns a dict of pin -> rise|fall -> list over the related slews in ns. A pulse to 1
# is the high pulse of Liberty's rise_constraint, and a pulse to 0 the low pulse of its
# fall_constraint. Each is the greater over the two data levels.
proc mutrim::characterise::read_pulses {model corner_index values what} {
    variable constraint_slews_ns
    set pulse_values [dict create]
    set number 0
    foreach pulse [pulses $model] {
        lassign $pulse pin level
        set widths {}
        for {set row 0} {$row < [llength $constraint_slews_ns]} {incr row} {
            set ramp_ns [expr {[lindex $constraint_slews_ns $row] / 0.6}]
            set least {}
            foreach new {1 0} {
                set place "$what, pulse of $pin to $level at slew [lindex $constraint_slews_ns $row] ns, data $new"
                set name_prefix "c${corner_index}w${number}r${row}d$new"
                if {[figure $values ${name_prefix}_floor $place] == 1} {
                    lappend least $ramp_ns
                    continue
                }
                if {[figure $values ${name_prefix}_late $place] != 1} {
                    fail "$place: the longest pulse tried does not store the level, so the window is too short"
                }
                lappend least [expr {[figure $values $name_prefix $place] * 1e9}]
            }
            lappend widths [tcl::mathfunc::max {*}$least]
        }
        dict set pulse_values $pin [expr {$level ? "rise" : "fall"}] $widths
        incr number
    }
    return $pulse_values
}

# Share the supplies' energy over each edge pair
#
# Where the inputs charge an output, as in the GDI select, the supplies only trade
# junction charge with the wells: a rising edge gives back what a falling edge drew.
# Each edge then carries half of its pair's sum, and a sum below zero, which is that
# trade's remainder less the leakage, counts as none. Hidden energy of such a cell's
# inputs is shared the same way. Takes and returns the power tables ({output pin} ->
# edge -> row -> column -> pJ) and the hidden lists (pin -> edge -> list over slews).
proc mutrim::characterise::share_pairs {model power_tables hidden_lists} {
    dict for {key edges} $power_tables {
        if {[lindex $key 0] ni [charged_by_inputs $model]} {
            continue
        }
        dict for {row columns} [dict get $edges rise] {
            dict for {column rise} $columns {
                set shared [expr {max(0.0, ($rise + [dict get $edges fall $row $column]) / 2.0)}]
                dict set power_tables $key rise $row $column $shared
                dict set power_tables $key fall $row $column $shared
            }
        }
    }
    dict for {pin edges} $hidden_lists {
        if {[dict exists $edges rise] && [dict exists $edges fall]} {
            set shared [lmap rise [dict get $edges rise] fall [dict get $edges fall] {
                expr {max(0.0, ($rise + $fall) / 2.0)}
            }]
            dict set hidden_lists $pin rise $shared
            dict set hidden_lists $pin fall $shared
        }
    }
    return [list $power_tables $hidden_lists]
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

    # Write the cell's sessions
    # Each corner has a session of its own, which loads the models once, so that the
    # workers share a cell's corners. A cell with setup, hold or pulse widths has a second
    # session a corner for their bisections, which keeps every job short enough that no
    # worker is left with a long one at the end.
    set jobs_list {}
    set decks [dict create]
    set timed [expr {[llength [constraints $model]] + [llength [pulses $model]] > 0}]
    set kinds [dict create session {points constraints leakage}]
    if {$timed} {
        set kinds [dict create session {points leakage} constraints {constraints}]
    }
    dict for {kind parts} $kinds {
        foreach corner $corners {
            set key $kind-[dict get $corner name]
            set folder [file join $run_folder $key]
            mutrim::spice::make_folder $folder "mutrim views $cell"
            set written [write_deck $cell $model $events [list $corner] $netlist $folder $swing {} $parts]
            lappend jobs_list [dict create key $key folder $folder deck characterise.sp]
            dict set decks $key $written
        }
    }
    set measured [llength [lsearch -all -exact [lmap event $events {dict get $event measured}] 1]]
    puts "mutrim views $cell: [dict size $kinds] ngspice [expr {$timed ? "sessions" : "session"}] a corner, [llength $corners] corners,\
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
    file mkdir $out_folder
    set libs [dict create]
    set figures [dict create]
    set kit_figures [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        set values [session_values session-$name [list $corner] $run_folder]
        if {$timed} {
            set values [dict merge $values [session_values constraints-$name [list $corner] $run_folder]]
        }
        set result [collect $cell $model $events $corner [dict get $decks session-$name plan] 0 $values]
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
    dict unset kit_model charged_by_inputs
    set netlist [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set dut [dict create section 1 subckt [dict get $entry cell] nodes [dict get $entry nodes] only 1]
    if {[dict exists $entry fixture]} {
        dict set dut fixture [dict get $entry fixture]
    }
    return [dict create model $kit_model netlist $netlist dut $dut]
}

# Find the setup and hold times
#
# For each constraint of the views file, each data edge and each pair of related and
# data slews of the tables, the deck bisects the time x by which the data pin's 50 %
# crossing leads the related pin's. The latch stores the new level for x above a
# boundary and keeps the old one below it, so one bisection gives both figures: setup is
# the least lead tried that stored the new level, and hold is minus the greatest lead
# tried that kept the old one. Every output carries the datasheet point's load. The deck
# prints lo and hi, then checks each window end that the bisection never moved.
proc mutrim::characterise::constraint_lines {model corner point prefix} {
    variable constraint_slews_ns
    set vdd [dict get $corner vdd]
    set lines {}
    set number 0
    foreach constraint [constraints $model] {
        lassign $constraint pin related edge side observe
        set related_before [expr {$edge eq "rise" ? 0 : 1}]
        foreach data_edge {rise fall} {
            set new [expr {$data_edge eq "rise" ? 1 : 0}]
            set old [expr {1 - $new}]
            set row 0
            foreach related_slew $constraint_slews_ns {
                set column 0
                foreach data_slew $constraint_slews_ns {
                    set name "${prefix}k${number}r${row}c${column}"
                    lappend lines "* $pin $data_edge at $related $edge, slews $related_slew and $data_slew ns"
                    lappend lines {*}[start_levels $model [dict merge $side [dict create $related $related_before $pin $old]] \
                        $old $vdd $point]
                    lappend lines {*}[bisection_lines $name $pin $related $related_before $new $observe \
                        [expr {$related_slew / 0.6e9}] [expr {$data_slew / 0.6e9}] $vdd]
                    incr column
                }
                incr row
            }
            incr number
        }
    }
    return $lines
}

# Set a trial's start levels
#
# The inputs take the given levels, every state variable the level given, and the
# outputs what the model makes of both. Ends with reset and the point's load on every
# output.
proc mutrim::characterise::start_levels {model inputs level vdd point} {
    set state [dict create]
    foreach variable [dict get $model state] {
        dict set state $variable $level
    }
    set result [mutrim::model::step $model $inputs $state]
    set lines {}
    foreach input [dict get $model inputs] {
        lappend lines "alterparam in_[string tolower $input] = [expr {[dict get $inputs $input] * $vdd}]"
    }
    foreach output [dict get $model outputs] {
        lappend lines "alterparam ns_[string tolower $output] = [expr {[dict get $result outputs $output] * $vdd}]"
    }
    lappend lines {*}[state_lines $model [dict get $result state] $vdd alterparam]
    lappend lines reset
    foreach output [dict get $model outputs] {
        lappend lines "alter cload_[string tolower $output] = [dict get $point load]e-12"
    }
    return $lines
}

# Count a window's halvings
proc mutrim::characterise::halvings {width} {
    variable bisection_resolution_ns
    return [expr {max(1, int(ceil(log($width / ($bisection_resolution_ns * 1e-9)) / log(2))))}]
}

# Bisect one data lead
#
# Ramps are full 0 to 100 % ramps in seconds. The related edge comes late enough that
# both ramps start after 0.1 ns at every lead of the window, and each trial ends
# settle_ns after the later of the two edges.
proc mutrim::characterise::bisection_lines {name pin related related_before new observe related_ramp data_ramp vdd} {
    variable bisection_window_ns
    variable settle_ns
    lassign $bisection_window_ns window_low window_high
    set widen [expr {($related_ramp + $data_ramp) / 2.0}]
    set low [expr {$window_low * 1e-9 - $widen}]
    set high [expr {$window_high * 1e-9 + $widen}]
    set edge50 [expr {1e-10 + max($high + $data_ramp / 2.0, $related_ramp / 2.0)}]
    set stop [expr {max($edge50 + $related_ramp / 2.0, $edge50 - $low + $data_ramp / 2.0) + $settle_ns * 1e-9}]
    set half [expr {$vdd / 2.0}]
    set lines {}

    # Ramp the related pin
    set start [format %.6e [expr {$edge50 - $related_ramp / 2}]]
    set end [format %.6e [expr {$edge50 + $related_ramp / 2}]]
    set before [expr {$related_before * $vdd}]
    set after [expr {(1 - $related_before) * $vdd}]
    lappend lines "alter @v[string tolower $related]\[pwl\] = \[ 0 $before $start $before $end $after 1 $after \]"

    # Bisect the data pin's lead
    # At lead x the data pin crosses 50 % x before the related pin, and the trial passes
    # when the observed output shows the new level.
    set from [expr {(1 - $new) * $vdd}]
    set to [expr {$new * $vdd}]
    set test [expr {$new ? "qend > $half" : "qend < $half"}]
    set trial [list \
        "let dstart = $edge50 - x - [expr {$data_ramp / 2}]" \
        "let dend = dstart + $data_ramp" \
        "alter @v[string tolower $pin]\[pwl\] = \[ 0 $from \$&dstart $from \$&dend $to 1 $to \]" \
        [format "tran 1p %.6gn 0 50p" [expr {$stop * 1e9}]] \
        [format "meas tran qend find v(%s) at=%.6gn" [string tolower $observe] [expr {$stop * 1e9 - 0.05}]]]
    lappend lines "set lo = $low" "set hi = $high" "repeat [halvings [expr {$high - $low}]]" \
        "let x = (\$lo + \$hi) / 2" {*}$trial "let x = (\$lo + \$hi) / 2" \
        "if $test" "set hi = \"\$&x\"" else "set lo = \"\$&x\"" end end \
        "echo ${name}_hi = \$hi" "echo ${name}_lo = \$lo"
    lappend lines {*}[window_checks $name x $trial $test [list late $high 1 early $low 0]]
    return $lines
}

# Check a bisection's window ends
#
# An end that the bisection moved was tried there and passed or failed as its side
# must. An end that it never moved is tried now, and the deck prints each end's result
# as NAME_END = 1 where the trial stored the new level. ends lists each end's name,
# value and the result it must give.
proc mutrim::characterise::window_checks {name variable trial test ends} {
    set lines {}
    foreach {end_name value result} $ends {
        set kept [expr {$result ? "hi" : "lo"}]
        lappend lines "let moved = abs(\$$kept - ($value)) > [expr {abs($value) * 1e-9 + 1e-18}]" \
            "if moved" "echo ${name}_${end_name} = $result" else \
            "let $variable = $value" {*}$trial \
            "if $test" "echo ${name}_${end_name} = 1" else "echo ${name}_${end_name} = 0" end end
    }
    return $lines
}

# Find the least pulse widths
#
# For each pulse of the views file and each related slew of the tables, the deck
# bisects the width, 50 % to 50 %, of a pulse on the pin that still lets the latch that
# it opens store the data pin's level, with the data pin at each level in turn. The
# shortest pulse tried is the full ramp, the shortest that reaches the rail: where it
# already stores the level, it is the figure, as in the kit's tables.
proc mutrim::characterise::pulse_lines {model corner point prefix} {
    variable constraint_slews_ns
    variable pulse_window_ns
    variable settle_ns
    set vdd [dict get $corner vdd]
    set half [expr {$vdd / 2.0}]
    set lines {}
    set number 0
    foreach pulse [pulses $model] {
        lassign $pulse pin level side data observe
        set base [expr {1 - $level}]
        set row 0
        foreach slew $constraint_slews_ns {
            set ramp [expr {$slew / 0.6e9}]
            foreach new {1 0} {
                set name "${prefix}w${number}r${row}d$new"
                lappend lines "* pulse of $pin to $level, slew $slew ns, $data at $new"

                # Open the other latch first
                # The pin rests at its base level with the data pin at its new level,
                # which the latch that the pulse opens has not taken.
                lappend lines {*}[start_levels $model [dict merge $side [dict create $pin $base $data $new]] \
                    [expr {1 - $new}] $vdd $point]
                set t0 [expr {5e-10 + $ramp / 2}]
                set high [expr {$ramp + $pulse_window_ns * 1e-9}]
                set stop [expr {$t0 + $high + $ramp / 2 + $settle_ns * 1e-9}]
                set test [expr {$new ? "qend > $half" : "qend < $half"}]
                set trial [list \
                    "let p1 = [expr {$t0 - $ramp / 2}]" "let p2 = [expr {$t0 + $ramp / 2}]" \
                    "let p3 = [expr {$t0 - $ramp / 2}] + w" "let p4 = [expr {$t0 + $ramp / 2}] + w" \
                    "alter @v[string tolower $pin]\[pwl\] = \[ 0 [expr {$base * $vdd}] \$&p1 [expr {$base * $vdd}] \$&p2 [expr {$level * $vdd}] \$&p3 [expr {$level * $vdd}] \$&p4 [expr {$base * $vdd}] 1 [expr {$base * $vdd}] \]" \
                    [format "tran 1p %.6gn 0 50p" [expr {$stop * 1e9}]] \
                    [format "meas tran qend find v(%s) at=%.6gn" [string tolower $observe] [expr {$stop * 1e9 - 0.05}]]]

                # Bisect only where the full ramp fails
                lappend lines "let w = $ramp" {*}$trial
                lappend lines "if $test" "echo ${name}_floor = 1" else "echo ${name}_floor = 0"
                lappend lines "set lo = $ramp" "set hi = $high" "repeat [halvings [expr {$high - $ramp}]]" \
                    "let w = (\$lo + \$hi) / 2" {*}$trial "let w = (\$lo + \$hi) / 2" \
                    "if $test" "set hi = \"\$&w\"" else "set lo = \"\$&w\"" end end \
                    "echo $name = \$hi"
                lappend lines {*}[window_checks $name w $trial $test [list late $high 1]] end
            }
            incr row
        }
        incr number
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

# List a model's pulses
#
# Each is a list of the pin, the level that the pulse goes to, the side inputs (a dict),
# the data pin and the output that shows the stored level.
proc mutrim::characterise::pulses {model} {
    if {![dict exists $model pulses]} {
        return {}
    }
    set result {}
    foreach entry [dict get $model pulses] {
        foreach key {pin level side data observe} {
            if {![dict exists $entry $key]} {
                fail "[dict get $model path]: a pulse has no $key"
            }
        }
        if {[dict get $entry level] ni {0 1}} {
            fail "[dict get $model path]: a pulse's level must be 0 or 1"
        }
        lappend result [list [dict get $entry pin] [dict get $entry level] [dict get $entry side] \
            [dict get $entry data] [dict get $entry observe]]
    }
    return $result
}
