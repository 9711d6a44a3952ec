# GDI power comparison runner

set bench_dir [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $bench_dir]]
foreach file {spice model characterise} {
    source [file join $root tcl $file.tcl]
}

# Set the bench
# One event a period of the virtual clock, 1 ns into it, so that Y has most of the period
# to reach its level through one pass device. The period is the 6 ns that the gdiswing
# bench gives Y. The inverters' inputs ramp over 83.3 ps, 50 ps from 20 to 80 %, the kit
# library's slew thresholds, which is the input transition that OpenSTA takes.
set corner_name tt_025C_1v80
set period_ns 6.0
set offset_ns 1.0
set ramp_ns [expr {0.050 / 0.6}]
set input_transition_ns 0.05
set load_ff 8.0
set tolerance 0.25

# Sample each pin this long before the next event
set sample_before_ns 0.05

# Hold the hand count of switching power to this fraction
# report_power prints six digits, so a right activity agrees far closer than this.
set hand_tolerance 0.001

# Set the sequence
# The pins' levels at the start, then each event as the pin that changes and its new
# level. The sequence returns to its start, so Y's load holds the same charge at both ends.
set start {A 0 B 0 S 1}
set sequence {B 1  S 0  S 1  A 1  S 0  B 0  S 1  S 0  A 0  A 1  A 0  S 1  B 1  B 0}

# Name the instances and their supplies
set instances {inv_a inv_b inv_s mux}
set drivers {A inv_a B inv_b S inv_s}
set supplies {VPWR VPB VGND VNB}

# Stop with an error
proc stop {message} {
    puts stderr "run.tcl: Error: $message"
    exit 1
}

# Describe one event
# Names the path that the edge takes: the A path while S = 0, the B path while S = 1, an
# unselected input otherwise, and an S edge by whether A and B differ.
proc event_kind {pin before} {
    set s [dict get $before S]
    switch -- $pin {
        A {return [expr {$s ? "A unselected" : "A path"}]}
        B {return [expr {$s ? "B path" : "B unselected"}]}
        S {return [expr {[dict get $before A] != [dict get $before B] ? "S edge, A != B" : "S edge, A = B"}]}
    }
}

# Plan the sequence
# Returns a dict of events, toggles, duty, count and stop_ns. Each event is a dict of pin,
# level, time_ns, kind, inputs (after it), y_before and y (the model's Y before and after
# it). toggles and duty
# give each of A, B, S and Y its number of edges and its fraction of the sequence at 1.
# An event that does not change its pin, an unknown pin or level, a sequence that does not
# end at its start, and one that misses a path or S edge fail.
proc plan_sequence {model start sequence period_ns offset_ns} {
    set inputs [dict get $model inputs]
    foreach pin $inputs {
        if {![dict exists $start $pin] || [dict get $start $pin] ni {0 1}} {
            mutrim::spice::fail "the start gives no level 0 or 1 for $pin"
        }
    }
    if {[llength $sequence] == 0 || [llength $sequence] % 2} {
        mutrim::spice::fail "the sequence is not a list of pins and levels"
    }
    set level $start
    set y [dict get [mutrim::model::step $model $level {}] outputs Y]
    set events {}
    set index 0
    foreach {pin value} $sequence {
        if {$pin ni $inputs} {
            mutrim::spice::fail "event $index names $pin, which is not an input of the cell"
        }
        if {$value ni {0 1}} {
            mutrim::spice::fail "event $index sets $pin to '$value', not 0 or 1"
        }
        if {[dict get $level $pin] == $value} {
            mutrim::spice::fail "event $index sets $pin to $value, which it already is"
        }
        set before $level
        dict set level $pin $value
        set y_after [dict get [mutrim::model::step $model $level {}] outputs Y]
        lappend events [dict create pin $pin level $value time_ns [expr {$offset_ns + $index * $period_ns}] \
            kind [event_kind $pin $before] inputs $level y $y_after y_before $y]
        set y $y_after
        incr index
    }
    if {$level ne $start} {
        mutrim::spice::fail "the sequence ends at $level, not at its start $start"
    }

    # Check the coverage
    set kinds {}
    foreach event $events {
        set kind [dict get $event kind]
        if {$kind in {{A path} {B path}}} {
            append kind [expr {[dict get $event y] ? " rise" : " fall"}]
        }
        lappend kinds $kind
    }
    foreach kind {{A path rise} {A path fall} {B path rise} {B path fall} {S edge, A != B} {S edge, A = B}} {
        if {$kind ni $kinds} {
            mutrim::spice::fail "the sequence has no event of the kind '$kind'"
        }
    }

    # Count the edges and the time at 1
    set count [llength $events]
    set stop_ns [expr {$count * $period_ns}]
    set toggles [dict create]
    set high_ns [dict create]
    foreach pin [concat $inputs Y] {
        dict set toggles $pin 0
        dict set high_ns $pin 0.0
    }
    set values [dict merge $start [dict create Y [dict get [lindex $events 0] y_before]]]
    set from_ns 0.0
    foreach event [concat $events [list [dict create time_ns $stop_ns]]] {
        set until_ns [dict get $event time_ns]
        dict for {pin value} $values {
            if {$value} {
                dict set high_ns $pin [expr {[dict get $high_ns $pin] + $until_ns - $from_ns}]
            }
        }
        if {[dict exists $event pin]} {
            dict incr toggles [dict get $event pin]
            if {[dict get $event y] != [dict get $values Y]} {
                dict incr toggles Y
            }
            dict set values [dict get $event pin] [dict get $event level]
            dict set values Y [dict get $event y]
        }
        set from_ns $until_ns
    }
    set duty [dict map {pin time} $high_ns {expr {$time / $stop_ns}}]
    return [dict create events $events toggles $toggles duty $duty count $count stop_ns $stop_ns]
}

# Describe an event for the progress lines
proc event_text {event} {
    set edge [expr {[dict get $event level] ? "rises" : "falls"}]
    set y [expr {[dict get $event y] == [dict get $event y_before] ? "Y holds [dict get $event y]" :
        ([dict get $event y] ? "Y rises" : "Y falls")}]
    set inputs [join [lmap {pin value} [dict get $event inputs] {string cat "$pin = $value"}] {, }]
    return "[dict get $event pin] $edge ([dict get $event kind]): $inputs, $y"
}

# Write one inverter's input
# The inverter gives the pin the inverse of its own input. Returns the PWL pairs in ns and V.
proc input_waveform {pin start events vdd ramp_ns} {
    set level [dict get $start $pin]
    set pairs [list 0 [expr {(1 - $level) * $vdd}]]
    foreach event $events {
        if {[dict get $event pin] ne $pin} {
            continue
        }
        set begin [dict get $event time_ns]
        lappend pairs [format %.6gn $begin] [expr {(1 - $level) * $vdd}] \
            [format %.6gn [expr {$begin + $ramp_ns}]] [expr {(1 - [dict get $event level]) * $vdd}]
        set level [dict get $event level]
    }
    return $pairs
}

# List every source of the deck
# Each item is a list of the figure's name, the source, its positive node and its
# negative node. The supplies come first, instance by instance, then the inputs and the
# load's sense source.
proc source_list {} {
    global instances supplies
    set items {}
    foreach instance $instances {
        foreach supply $supplies {
            set node [string tolower ${supply}_$instance]
            lappend items [list e_$node V$node $node 0]
        }
    }
    foreach pin {a b s} {
        lappend items [list e_${pin}_in V${pin}_in ${pin}_in 0]
    }
    lappend items [list e_yload Vyload y yload]
    return $items
}

# Name an energy figure's instance
# A supply's figure names its instance. The ideal inputs and the sense source belong to none.
proc figure_instance {name} {
    global instances
    foreach instance $instances {
        if {[string match *_$instance $name]} {
            return $instance
        }
    }
    return inputs
}

# List the level samples
# Each item is a dict of name, pin (A, B, S or Y), event index, time_ns and expected level.
proc level_samples {plan period_ns sample_before_ns} {
    set items {}
    set index 0
    set events [dict get $plan events]
    foreach event $events {
        set end_ns [expr {$index + 1 < [llength $events] ?
            [dict get [lindex $events [expr {$index + 1}]] time_ns] : [dict get $plan stop_ns]}]
        set time_ns [expr {$end_ns - $sample_before_ns}]
        set levels [dict merge [dict get $event inputs] [dict create Y [dict get $event y]]]
        foreach pin {A B S Y} {
            lappend items [dict create name [format level_%02d_%s $index [string tolower $pin]] pin $pin \
                index $index time_ns $time_ns expected [dict get $levels $pin]]
        }
        incr index
    }
    return $items
}

# Fill the deck template
# Every field of the template must be filled, and no field may be left over.
proc deck_text {template plan corner start models kit_cells netlist_name} {
    global instances supplies ramp_ns load_ff period_ns offset_ns sample_before_ns
    set vdd [dict get $corner vdd]
    set stop_ns [dict get $plan stop_ns]

    # Write the supplies and inputs
    set supply_lines {}
    foreach instance $instances {
        foreach supply $supplies {
            set node [string tolower ${supply}_$instance]
            set value [expr {$supply in {VPWR VPB} ? "{vdd}" : 0}]
            lappend supply_lines "V$node $node 0 $value"
        }
    }
    set input_lines [lmap pin {A B S} {
        set node [string tolower $pin]_in
        string cat "V$node $node 0 PWL([input_waveform $pin $start [dict get $plan events] $vdd $ramp_ns])"
    }]

    # Write the energy measures
    # A source delivers minus its voltage times its current, which ngspice takes as flowing
    # into its positive node.
    set energy_lines {}
    foreach item [source_list] {
        lassign $item name source positive negative
        set voltage [expr {$negative eq "0" ? "v($positive)" : "(v($positive) - v($negative))"}]
        lappend energy_lines "let power_$name = -$voltage * i($source)" \
            "meas tran $name integ power_$name from=0 to=[format %g $stop_ns]n" "print $name"
    }

    # Write the level samples
    set level_lines {}
    foreach item [level_samples $plan $period_ns $sample_before_ns] {
        set name [dict get $item name]
        lappend level_lines "meas tran $name find v([string tolower [dict get $item pin]]) at=[format %.6gn [dict get $item time_ns]]" \
            "print $name"
    }

    # Fill the fields
    set fields [dict create \
        @CORNER@ [dict get $corner name] @MODELS@ $models @PROCESS@ [dict get $corner process] \
        @VDD@ $vdd @TEMP@ [dict get $corner temp] @KIT_CELLS@ $kit_cells @NETLIST@ $netlist_name \
        @OFFSET_NS@ [format %g $offset_ns] @PERIOD_NS@ [format %g $period_ns] @STOP_NS@ [format %g $stop_ns] \
        @SUPPLIES@ [join $supply_lines \n] @INPUTS@ [join $input_lines \n] @LOAD_FF@ [format %g $load_ff] \
        @ENERGIES@ [join $energy_lines \n] @LEVELS@ [join $level_lines \n]]
    return [mutrim::spice::fill_template $template $fields]
}

# Judge the ngspice run
# Returns a dict of energies (figure -> J), instances (instance or inputs -> J), total_j,
# power_w, load_j (the supply times the charge into Y's load) and failures. A missing or
# garbled figure, an error line, a failed exit, a corner that was not simulated and a pin
# away from its planned level each fail.
proc judge_spice {model plan corner text status} {
    global period_ns sample_before_ns
    set vdd [dict get $corner vdd]
    set context [dict create vdd $vdd temp [dict get $corner temp]]
    set log [mutrim::spice::read_log $text $status]
    set values [dict get $log values]
    set failures [dict get $log errors]

    # Check the corner
    lappend failures {*}[mutrim::spice::corner_failures $values $context]

    # Read the figures
    set figure_names [concat [lmap item [source_list] {lindex $item 0}] y_load_charge]
    set figures [dict create]
    foreach name $figure_names {
        if {![dict exists $values $name]} {
            lappend failures "$name is missing"
        } elseif {![mutrim::spice::is_number [dict get $values $name]]} {
            lappend failures "$name is not a number: '[dict get $values $name]'"
        } else {
            dict set figures $name [dict get $values $name]
        }
    }

    # Check every pin's level
    foreach item [level_samples $plan $period_ns $sample_before_ns] {
        set name [dict get $item name]
        if {![dict exists $values $name] || ![mutrim::spice::is_number [dict get $values $name]]} {
            lappend failures "$name is missing or not a number"
            continue
        }
        set value [dict get $values $name]
        set pin [dict get $item pin]
        set expected [dict get $item expected]
        if {![mutrim::characterise::level_passes $model $pin $expected $value $vdd]} {
            lappend failures "$pin is [format %.3f $value] V before the end of event [dict get $item index], not $expected"
        }
    }

    # Add the energies
    set energies [dict create]
    set by_instance [dict create inv_a 0.0 inv_b 0.0 inv_s 0.0 mux 0.0 inputs 0.0]
    set total 0.0
    foreach item [source_list] {
        set name [lindex $item 0]
        if {[dict exists $figures $name]} {
            set energy [dict get $figures $name]
            dict set energies $name $energy
            dict set by_instance [figure_instance $name] [expr {[dict get $by_instance [figure_instance $name]] + $energy}]
            set total [expr {$total + $energy}]
        }
    }
    set load_j [expr {[dict exists $figures y_load_charge] ? $vdd * [dict get $figures y_load_charge] : ""}]
    set power_w [expr {$total / ([dict get $plan stop_ns] * 1e-9)}]
    if {[llength $failures] == 0 && $total <= 0} {
        lappend failures "the sources deliver [format %.4g $total] J in all, not a positive energy"
    }
    return [dict create energies $energies instances $by_instance total_j $total power_w $power_w \
        load_j $load_j failures $failures]
}

# Read the gdi library's pin capacitances
# Returns a dict of A, B and S -> the greater of their rise and fall capacitance in pF,
# and nom_voltage, the library's supply. A missing cell, pin or figure fails.
proc library_figures {path} {
    if {![file readable $path]} {
        mutrim::spice::fail "cannot read the gdi library $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set figures [dict create]
    if {![regexp {nom_voltage\s*:\s*([-+0-9.eE]+)\s*;} $text -> voltage]} {
        mutrim::spice::fail "$path gives no nom_voltage"
    }
    dict set figures nom_voltage $voltage
    set cell_start [string first {cell ("mu_gdimux2_1")} $text]
    if {$cell_start < 0} {
        mutrim::spice::fail "$path has no cell mu_gdimux2_1"
    }
    set cell_text [string range $text $cell_start end]
    foreach pin {A B S} {
        set pin_start [string first "pin (\"$pin\")" $cell_text]
        set pin_end [string first "pin (" $cell_text [expr {$pin_start + 1}]]
        set pin_text [string range $cell_text $pin_start [expr {$pin_end < 0 ? "end" : $pin_end}]]
        if {$pin_start < 0 || ![regexp {rise_capacitance\s*:\s*([-+0-9.eE]+)\s*;} $pin_text -> rise]
                || ![regexp {fall_capacitance\s*:\s*([-+0-9.eE]+)\s*;} $pin_text -> fall]} {
            mutrim::spice::fail "$path gives mu_gdimux2_1's pin $pin no rise_capacitance and fall_capacitance"
        }
        dict set figures $pin [expr {max($rise, $fall)}]
    }
    return $figures
}

# Write the OpenSTA script
# Each net's pins and port take the activity and duty of its pin in the sequence, in edges
# a period of the virtual clock, so that no activity is propagated. Markers head each report.
proc sta_script {plan kit_lib gdi_lib} {
    global period_ns input_transition_ns load_ff drivers
    set count [dict get $plan count]
    set lines [list "# GDI power comparison, written by benches/gdipower/run.tcl" \
        "read_liberty [list $kit_lib]" "read_liberty [list $gdi_lib]" \
        "read_verilog gdipower.v" "link_design gdipower" \
        "create_clock -name sequence -period [format %g $period_ns]" \
        "set_input_transition [format %g $input_transition_ns] \[all_inputs\]" \
        "set_load [format %g [expr {$load_ff / 1000.0}]] \[get_ports y\]"]
    foreach {pin instance} $drivers {
        set activity [format %.9g [expr {double([dict get $plan toggles $pin]) / $count}]]
        set duty [format %.9g [dict get $plan duty $pin]]
        set inverse [format %.9g [expr {1.0 - [dict get $plan duty $pin]}]]
        set port [string tolower $pin]_in
        lappend lines "set_power_activity -input_ports \[get_ports $port\] -activity $activity -duty $inverse -clock sequence" \
            "set_power_activity -pins \[get_pins $instance/A\] -activity $activity -duty $inverse -clock sequence" \
            "set_power_activity -pins \[get_pins {$instance/Y mux/$pin}\] -activity $activity -duty $duty -clock sequence"
    }
    set activity [format %.9g [expr {double([dict get $plan toggles Y]) / $count}]]
    lappend lines "set_power_activity -pins \[get_pins mux/Y\] -activity $activity -duty [format %.9g [dict get $plan duty Y]] -clock sequence" \
        "puts \"gdipower: total power\"" "report_power -digits 6" \
        "puts \"gdipower: instance power\"" "report_power -instances \[get_cells *\] -digits 6" \
        "puts \"gdipower: annotation\"" "report_activity_annotation -report_unannotated" \
        "puts \"gdipower: end\"" "exit"
    return [join $lines \n]\n
}

# Read the OpenSTA output
# Returns a dict of total (internal, switching, leakage and total in W), instances
# (instance -> the same four) and failures. Every line of the two power reports must parse,
# each instance must appear once, the instances must add up to the total and the
# annotation report must leave no pin but the port y unannotated.
proc read_sta {text status} {
    global instances
    set number {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
    set failures {}
    if {$status} {
        lappend failures "sta exited with status $status"
    }
    foreach line [split $text \n] {
        if {[regexp {^\s*Error\M} $line]} {
            lappend failures "sta printed: [string trim $line]"
        }
    }

    # Cut the sections
    set sections [dict create]
    set section ""
    foreach line [split $text \n] {
        if {[regexp {^gdipower: (total power|instance power|annotation|end)$} $line -> name]} {
            set section $name
            dict set sections $section {}
        } elseif {$section ne ""} {
            dict lappend sections $section $line
        }
    }
    foreach name {{total power} {instance power} annotation end} {
        if {![dict exists $sections $name]} {
            lappend failures "the sta output has no $name section"
            dict set sections $name {}
        }
    }

    # Read the total
    set total {}
    foreach line [dict get $sections {total power}] {
        if {[string trim $line] eq "" || [regexp {^-+$} $line]
                || [regexp {^Group\s+Internal\s+Switching\s+Leakage\s+Total$} $line]
                || [regexp {^\s+Power\s+Power\s+Power\s+Power \(Watts\)$} $line]
                || [regexp {^\s+-?[0-9.]+%\s+-?[0-9.]+%\s+-?[0-9.]+%$} $line]} {
            continue
        }
        if {[regexp "^(\\w+)\\s+($number)\\s+($number)\\s+($number)\\s+($number)\\s+-?\[0-9.\]+%$" $line \
                -> group internal switching leakage sum]} {
            if {$group eq "Total"} {
                set total [dict create internal $internal switching $switching leakage $leakage total $sum]
            }
            continue
        }
        lappend failures "unparsed line in the total power report: '$line'"
    }
    if {$total eq ""} {
        lappend failures "the total power report has no Total line"
    }

    # Read the instances
    set rows [dict create]
    foreach line [dict get $sections {instance power}] {
        if {[string trim $line] eq "" || [regexp {^-+$} $line]
                || [regexp {^\s+Internal\s+Switching\s+Leakage\s+Total$} $line]
                || [regexp {^\s+Power\s+Power\s+Power\s+Power \(Watts\)$} $line]} {
            continue
        }
        if {[regexp "^\\s*($number)\\s+($number)\\s+($number)\\s+($number)\\s+(\\S+)$" $line \
                -> internal switching leakage sum instance]} {
            if {[dict exists $rows $instance]} {
                lappend failures "the instance power report gives $instance twice"
            }
            dict set rows $instance [dict create internal $internal switching $switching leakage $leakage total $sum]
            continue
        }
        lappend failures "unparsed line in the instance power report: '$line'"
    }
    foreach instance $instances {
        if {![dict exists $rows $instance]} {
            lappend failures "the instance power report has no $instance"
        }
    }

    # Check the sum
    if {$total ne "" && [llength $failures] == 0} {
        set sum 0.0
        dict for {instance row} $rows {
            set sum [expr {$sum + [dict get $row total]}]
        }
        if {abs($sum - [dict get $total total]) > 1e-4 * abs([dict get $total total]) + 1e-15} {
            lappend failures "the instances add up to [format %.6e $sum] W, not the total [dict get $total total] W"
        }
    }

    # Check the annotation
    # set_power_activity takes no output port, so the port y is left unannotated. It has no
    # power of its own: the select's switching power counts its load.
    set annotation [dict get $sections annotation]
    set count_line [lsearch -inline -regexp $annotation {^unannotated\s+[0-9]+$}]
    set listed [lrange $annotation [expr {[lsearch -exact $annotation "Unannotated pins:"] + 1}] end]
    set names [lmap line $listed {if {[string trim $line] eq ""} continue; string trim $line}]
    if {$count_line eq "" || ([lindex $count_line 1] > 0 && "Unannotated pins:" ni $annotation)} {
        lappend failures "the annotation report gives no count and list of unannotated pins"
    } elseif {[lindex $count_line 1] != [llength $names] || [lsearch -inline -not -exact -all $names y] ne ""} {
        lappend failures "the annotation report leaves pins without the sequence's activity: [join $names {, }]"
    }
    return [dict create total $total instances $rows failures $failures]
}

# Count switching power from the edges
# Each net switches half its capacitance times the supply squared at every edge. Returns
# instance -> W: each inverter's net is the select's pin, the select's is the load.
proc hand_switching {plan pin_caps vdd} {
    global drivers load_ff period_ns
    set seconds [expr {[dict get $plan stop_ns] * 1e-9}]
    set result [dict create]
    foreach {pin instance} $drivers {
        dict set result $instance [expr {0.5 * [dict get $pin_caps $pin] * 1e-12 * $vdd * $vdd \
            * [dict get $plan toggles $pin] / $seconds}]
    }
    dict set result mux [expr {0.5 * $load_ff * 1e-15 * $vdd * $vdd * [dict get $plan toggles Y] / $seconds}]
    return $result
}

# Check the hand count
# Returns a failure for each instance whose switching power differs from the hand count.
proc check_hand_count {sta hand tolerance} {
    set failures {}
    dict for {instance expected} $hand {
        if {![dict exists $sta instances $instance]} {
            continue
        }
        set reported [dict get $sta instances $instance switching]
        if {abs($reported - $expected) > $tolerance * abs($expected)} {
            lappend failures "$instance switches [format %.6e $reported] W in report_power, but the sequence's edges give [format %.6e $expected] W"
        }
    }
    return $failures
}

# Compare the two powers
# Returns a dict of ratio (sta over spice), error (their difference over spice) and passes.
proc compare {sta_w spice_w tolerance} {
    if {![mutrim::spice::is_number $sta_w] || ![mutrim::spice::is_number $spice_w] || $spice_w <= 0} {
        mutrim::spice::fail "cannot compare '$sta_w' W with '$spice_w' W"
    }
    set error [expr {abs($sta_w - $spice_w) / $spice_w}]
    return [dict create ratio [expr {$sta_w / $spice_w}] error $error passes [expr {$error <= $tolerance}]]
}

# Show a power in uW
proc uw {watts} {
    return [format %.4g [expr {$watts * 1e6}]]
}

# Stop here when sourced
# tests/gdipower.test sources this file for its procedures.
if {[info script] ne $::argv0} {
    return
}

# Read the options
set usage "usage: tclsh benches/gdipower/run.tcl ?-lib PATH? ?-runs DIR?"
if {[catch {
    mutrim::spice::read_options $argv $usage [dict create \
        -lib [file join $root build lib mutrim_gdi__$corner_name.lib] -runs [file join $root build gdipower]]
} options]} {
    stop $options
}
set gdi_lib [file normalize [dict get $options -lib]]
set runs_dir [dict get $options -runs]
puts "gdipower: comparing report_power with ngspice for [mutrim::spice::shown $root $gdi_lib]"

# Read the corner, the model and the libraries
if {[catch {
    set corner [lindex [mutrim::spice::pick_corners \
        [mutrim::spice::read_corners [file join $root signoff mutrim.limits.toml]] $corner_name] 0]
    set model [mutrim::model::read [file join $root cells mu_gdimux2_1.views]]
    set library [library_figures $gdi_lib]
} message]} {
    stop $message
}
set vdd [dict get $corner vdd]
if {abs([dict get $library nom_voltage] - $vdd) > $mutrim::spice::supply_tolerance_v} {
    stop "[mutrim::spice::shown $root $gdi_lib] is at [dict get $library nom_voltage] V, not the $vdd V of $corner_name"
}

# Find the tools and the kit
if {[catch {mutrim::spice::tools} tools]} {
    stop $tools
}
set sta [lindex [auto_execok sta] 0]
if {$sta eq ""} {
    stop "sta (OpenSTA) is not on the PATH"
}
if {[catch {exec $sta -version 2>@1} sta_version]} {
    stop "cannot read the version of $sta: $sta_version"
}
set kit [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]
set kit_lib [file join $kit lib sky130_fd_sc_hd__$corner_name.lib]
set kit_cells [file join $kit spice sky130_fd_sc_hd.spice]
foreach path [list $kit_lib $kit_cells] {
    if {![file readable $path]} {
        stop "cannot read $path"
    }
}
if {[catch {mutrim::spice::check_ports $kit_cells sky130_fd_sc_hd__inv_1 {A VGND VNB VPB VPWR Y}} message]} {
    stop $message
}
puts "gdipower: [dict get $tools version] and OpenSTA $sta_version"

# Check the netlist
# A netlist in build/extracted that is older than its layout is stale and fails.
set netlist [file join $root build extracted mu_gdimux2_1.spice]
if {![file exists $netlist]} {
    stop "build/extracted/mu_gdimux2_1.spice is missing: `make extract` writes it (after `make build`)"
}
set layout [file join $root build mag mu_gdimux2_1.mag]
if {[file exists $layout] && [file mtime $layout] > [file mtime $netlist]} {
    stop "build/extracted/mu_gdimux2_1.spice is older than build/mag/mu_gdimux2_1.mag: run `make extract`"
}
if {[catch {mutrim::spice::check_ports $netlist mu_gdimux2_1 {A B S VGND VNB VPB VPWR Y}} message]} {
    stop $message
}

# Plan the sequence
if {[catch {plan_sequence $model $start $sequence $period_ns $offset_ns} plan]} {
    stop $plan
}
puts [format "gdipower: %d events, one every %g ns (%g ns), from %s" [dict get $plan count] $period_ns \
    [dict get $plan stop_ns] [join [lmap {pin value} $start {string cat "$pin = $value"}] {, }]]
set index 0
foreach event [dict get $plan events] {
    puts [format "    %2d at %5.1f ns: %s" $index [dict get $event time_ns] [event_text $event]]
    incr index
}
puts "gdipower: edges A [dict get $plan toggles A], B [dict get $plan toggles B], S [dict get $plan toggles S],\
    Y [dict get $plan toggles Y]"

# Prepare the run folder
# The folder holds the deck, the netlists, the OpenSTA script and a .spiceinit, so that
# `ngspice -b gdipower.sp` and `sta -exit power.tcl` there repeat the two runs.
if {[catch {
    mutrim::spice::make_folder $runs_dir benches/gdipower/run.tcl
    file copy $netlist $runs_dir
    file copy [file join $bench_dir gdipower.v] $runs_dir
    set handle [open [file join $bench_dir gdipower.sp]]
    set template [read $handle]
    close $handle
    set handle [open [file join $runs_dir gdipower.sp] w]
    puts -nonewline $handle [deck_text $template $plan $corner $start [dict get $tools models] $kit_cells \
        [file tail $netlist]]
    close $handle
    set handle [open [file join $runs_dir power.tcl] w]
    puts -nonewline $handle [sta_script $plan $kit_lib $gdi_lib]
    close $handle
} message]} {
    stop $message
}

# Run ngspice
proc finished {key status text seconds} {
    global spice_status spice_text spice_seconds
    set spice_status $status
    set spice_text $text
    set spice_seconds $seconds
}
puts "gdipower: running ngspice in [mutrim::spice::shown $root $runs_dir]"
if {[catch {mutrim::spice::run_jobs [dict get $tools ngspice] \
        [list [dict create key gdipower folder $runs_dir deck gdipower.sp]] 1 finished} message]} {
    stop $message
}
set spice [judge_spice $model $plan $corner $spice_text $spice_status]
if {[llength [dict get $spice failures]] > 0} {
    stop "the ngspice run fails (log in [mutrim::spice::shown $root $runs_dir]/ngspice.log):\n    [join [dict get $spice failures] "\n    "]"
}
puts [format "gdipower: ngspice done in %.1f s, %.4g J over %g ns" $spice_seconds [dict get $spice total_j] \
    [dict get $plan stop_ns]]

# Run OpenSTA
puts "gdipower: running report_power"
set here [pwd]
cd $runs_dir
set sta_status 0
if {[catch {exec $sta -no_splash -no_init -threads 1 -exit power.tcl 2>@1} sta_text options]} {
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        cd $here
        stop "cannot run $sta: $sta_text"
    }
    set sta_status [lindex $code 2]
}
cd $here
set handle [open [file join $runs_dir sta.log] w]
puts $handle $sta_text
close $handle
set sta_report [read_sta $sta_text $sta_status]
set hand [hand_switching $plan $library $vdd]
if {[llength [dict get $sta_report failures]] == 0} {
    dict lappend sta_report failures {*}[check_hand_count $sta_report $hand $hand_tolerance]
}
if {[llength [dict get $sta_report failures]] > 0} {
    stop "the OpenSTA run fails (log in [mutrim::spice::shown $root $runs_dir]/sta.log):\n    [join [dict get $sta_report failures] "\n    "]"
}
puts "gdipower: each instance's switching power matches the hand count of the sequence's edges"

# Tabulate each instance
# ngspice gives each instance the energy of its own supplies. The charge of Y's load comes
# from the inverters' supplies through A or B, where report_power counts it as the
# select's switching power.
set seconds [expr {[dict get $plan stop_ns] * 1e-9}]
puts "gdipower: power by instance, in uW"
puts [format "    %-8s %12s %12s %12s %12s %12s" instance internal switching leakage "sta total" "spice"]
foreach instance [concat $instances inputs] {
    set spice_w [expr {[dict get $spice instances $instance] / $seconds}]
    if {$instance eq "inputs"} {
        puts [format "    %-8s %12s %12s %12s %12s %12s" $instance - - - - [uw $spice_w]]
        continue
    }
    set row [dict get $sta_report instances $instance]
    puts [format "    %-8s %12s %12s %12s %12s %12s" $instance [uw [dict get $row internal]] \
        [uw [dict get $row switching]] [uw [dict get $row leakage]] [uw [dict get $row total]] [uw $spice_w]]
}
set total [dict get $sta_report total]
puts [format "    %-8s %12s %12s %12s %12s %12s" total [uw [dict get $total internal]] \
    [uw [dict get $total switching]] [uw [dict get $total leakage]] [uw [dict get $total total]] \
    [uw [dict get $spice power_w]]]
puts "gdipower: Y's load takes [uw [expr {[dict get $spice load_j] / $seconds}]] uW in ngspice (the supply\
    times its charge) and [uw [dict get $hand mux]] uW in report_power (half its capacitance times the\
    supply squared at each of Y's edges)"

# Compare
set result [compare [dict get $total total] [dict get $spice power_w] $tolerance]
puts [format "gdipower: report_power %s uW, ngspice %s uW, ratio %.3f, difference %.1f %% of ngspice (at most %g %%)" \
    [uw [dict get $total total]] [uw [dict get $spice power_w]] [dict get $result ratio] \
    [expr {100 * [dict get $result error]}] [expr {100 * $tolerance}]]
if {![dict get $result passes]} {
    puts "gdipower: FAILED"
    exit 1
}
puts "gdipower: passed"
exit 0
