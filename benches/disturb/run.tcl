# Held-input disturbance runner

set bench_dir [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $bench_dir]]
foreach file {spice model characterise} {
    source [file join $root tcl $file.tcl]
}
set command_line [join [concat tclsh benches/disturb/run.tcl $argv]]

# Set the bench
# Events are 6 ns apart, the logic check's step, so a gdi output reaches its level before
# the next edge. The inverters' inputs ramp over 83.3 ps, 50 ps from 20 to 80 %.
set first_ns 2.0
set event_ns 6.0
set ramp_ns [expr {0.050 / 0.6}]
set loads_ff {row 5 gdi 2}
set default_corners {tt_025C_1v80 ss_100C_1v60}
set supplies {VGND VNB VPB VPWR}

# Sample each output this long before its event ends
set sample_before_ns 0.05

# Stop with an error
proc stop {message} {
    puts stderr "run.tcl: Error: $message"
    exit 1
}

# Plan one cell
# Reads the cell's model and walk and its netlist's ports. Every input and output of the
# model and the four supplies must be ports of the netlist.
proc cell_plan {cell views netlist} {
    global supplies
    set model [mutrim::model::read $views]
    set events [mutrim::model::walk $model]
    set ports [mutrim::characterise::ports $netlist $cell]
    foreach pin [concat [dict get $model inputs] [dict get $model outputs] $supplies] {
        if {$pin ni $ports} {
            mutrim::spice::fail "$netlist: $cell has no port $pin"
        }
    }
    return [dict create cell $cell model $model events $events ports $ports \
        states [mutrim::model::states_before $model $events]]
}

# Time an event's start in ns
proc event_start {index} {
    global first_ns event_ns
    return [expr {$first_ns + $index * $event_ns}]
}

# Write one inverter's input
# The inverter gives the pin the inverse of its own input, so the source takes the inverse
# of the pin's level. Returns the PWL pairs in ns and V.
proc driver_waveform {pin model events vdd} {
    global ramp_ns
    set level [dict get $model start $pin]
    set pairs [list 0 [expr {(1 - $level) * $vdd}]]
    set index 0
    foreach event $events {
        set after [dict get $event inputs $pin]
        if {$after != $level} {
            set start [event_start $index]
            lappend pairs [format %.6gn $start] [expr {(1 - $level) * $vdd}] \
                [format %.6gn [expr {$start + $ramp_ns}]] [expr {(1 - $after) * $vdd}]
            set level $after
        }
        incr index
    }
    return $pairs
}

# Give the driver lines
proc driver_lines {plan vdd} {
    set model [dict get $plan model]
    set lines {}
    foreach pin [dict get $model inputs] {
        set node [string tolower $pin]
        lappend lines "V${node}_in ${node}_in 0 PWL([driver_waveform $pin $model [dict get $plan events] $vdd])"
        lappend lines "X${node}_drive ${node}_in vgnd vnb vpb vpwr $node sky130_fd_sc_hd__inv_1"
    }
    return $lines
}

# List the figures of a walk
# Each item is a dict of name, kind (high, low or level), index (the event), pin and
# expected (the pin's level, 0 or 1). high and low are a held input's greatest and least
# value over its event, level an output's value at the end of its event.
proc walk_figures {plan} {
    set model [dict get $plan model]
    set items {}
    set index 0
    foreach event [dict get $plan events] {
        if {[dict get $event measured]} {
            foreach pin [dict get $model inputs] {
                if {$pin eq [dict get $event pin]} {
                    continue
                }
                foreach kind {high low} {
                    lappend items [dict create name e${index}_[string tolower $pin]_$kind kind $kind \
                        index $index pin $pin expected [dict get $event inputs $pin]]
                }
            }
            foreach pin [dict get $model outputs] {
                lappend items [dict create name e${index}_[string tolower $pin]_level kind level \
                    index $index pin $pin expected [dict get $event after $pin]]
            }
        }
        incr index
    }
    return $items
}

# Give the measure lines
proc measure_lines {plan} {
    global event_ns sample_before_ns
    set lines {}
    foreach item [walk_figures $plan] {
        set name [dict get $item name]
        set node [string tolower [dict get $item pin]]
        set start [event_start [dict get $item index]]
        set end [expr {$start + $event_ns}]
        switch -- [dict get $item kind] {
            high {lappend lines "meas tran $name max v($node) from=[format %.6gn $start] to=[format %.6gn $end]"}
            low {lappend lines "meas tran $name min v($node) from=[format %.6gn $start] to=[format %.6gn $end]"}
            level {lappend lines "meas tran $name find v($node) at=[format %.6gn [expr {$end - $sample_before_ns}]]"}
        }
        lappend lines "print $name"
    }
    return $lines
}

# Fill the deck template
# Every field of the template must be filled, and no field may be left over.
proc deck_text {template plan corner netlist_name tools kit_cells} {
    global loads_ff first_ns event_ns
    set model [dict get $plan model]
    set cell [dict get $plan cell]
    set vdd [dict get $corner vdd]
    set load [dict get $loads_ff [dict get $model library]]
    set loads [lmap pin [dict get $model outputs] {
        set node [string tolower $pin]
        string cat "Cload_$node $node 0 ${load}f"
    }]
    set stop [expr {[event_start [llength [dict get $plan events]]] + 0.1}]
    set fields [dict create \
        @CELL@ $cell @CORNER@ [dict get $corner name] \
        @MODELS@ [dict get $tools models] @PROCESS@ [dict get $corner process] \
        @VDD@ $vdd @TEMP@ [dict get $corner temp] @KIT_CELLS@ $kit_cells @NETLIST@ $netlist_name \
        @DRIVERS@ [join [driver_lines $plan $vdd] \n] \
        @INSTANCE@ "Xdut [join [lmap port [dict get $plan ports] {string tolower $port}]] $cell" \
        @LOADS@ [join $loads \n] @FIRST_NS@ [format %g $first_ns] @EVENT_NS@ [format %g $event_ns] \
        @STOP@ [format %g $stop] @MEASURES@ [join [measure_lines $plan] \n]]
    return [mutrim::spice::fill_template $template $fields]
}

# Judge one run
# Returns a dict of values, failures and excursions. Each excursion is a list of its size
# in mV, its signed value in mV (above the rail is positive), the event's index, the held
# pin and its level. A missing or garbled figure, an error line, a corner that was not
# simulated and an output away from its expected level each fail.
proc judge_run {plan corner status text} {
    set model [dict get $plan model]
    set vdd [dict get $corner vdd]
    set context [dict create vdd $vdd temp [dict get $corner temp]]
    set log [mutrim::spice::read_log $text $status]
    set values [dict get $log values]
    set failures [dict get $log errors]

    # Check the corner
    lappend failures {*}[mutrim::spice::corner_failures $values $context]

    # Read each figure
    set ranges [dict create]
    foreach item [walk_figures $plan] {
        set name [dict get $item name]
        if {![dict exists $values $name]} {
            lappend failures "$name is missing"
            continue
        }
        set value [dict get $values $name]
        if {![mutrim::spice::is_number $value]} {
            lappend failures "$name is not a number: '$value'"
            continue
        }
        set index [dict get $item index]
        set pin [dict get $item pin]
        set expected [dict get $item expected]
        if {[dict get $item kind] eq "level"} {
            if {![mutrim::characterise::level_passes $model $pin $expected $value $vdd]} {
                lappend failures "$pin is [format %.3f $value] V at the end of event $index\
                    ([event_of $plan $index]), not $expected"
            }
            continue
        }
        dict set ranges [list $index $pin $expected] [dict get $item kind] $value
    }

    # Measure each excursion
    set excursions {}
    dict for {key range} $ranges {
        lassign $key index pin level
        if {![dict exists $range high] || ![dict exists $range low]} {
            continue
        }
        set rail [expr {$level * $vdd}]
        set above [expr {1000.0 * ([dict get $range high] - $rail)}]
        set below [expr {1000.0 * ([dict get $range low] - $rail)}]
        set signed [expr {abs($above) >= abs($below) ? $above : $below}]
        lappend excursions [list [expr {abs($signed)}] $signed $index $pin $level]
    }
    return [dict create values $values failures $failures excursions $excursions]
}

# Find the worst excursion of a held pin
# Over every event that holds the pin at the level, or at either level when none is given.
# Returns the excursion, or the empty list when the pin has no such excursion.
proc worst_excursion {excursions pin {level ""}} {
    set items [lmap item $excursions {
        if {[lindex $item 3] ne $pin || ($level ne "" && [lindex $item 4] != $level)} continue
        set item
    }]
    return [mutrim::spice::greatest $items]
}

# Describe an event of a walk
proc event_of {plan index {held ""}} {
    return [mutrim::model::event_text [dict get $plan model] [lindex [dict get $plan events] $index] \
        [lindex [dict get $plan states] $index] $held]
}

# Give a worst excursion's figures
# A dict of mv (the size), signed_mv, index, event (pin, edge, inputs, before and after)
# and state (the state before the event), for the figures file.
proc worst_entry {plan worst} {
    lassign $worst size signed index
    set event [lindex [dict get $plan events] $index]
    set kept [dict create]
    foreach key {pin edge inputs before after} {
        dict set kept $key [dict get $event $key]
    }
    return [dict create mv [format %.1f $size] signed_mv [format %.1f $signed] index $index event $kept \
        state [lindex [dict get $plan states] $index]]
}

# Show a worst excursion
proc worst_text {plan worst pin} {
    if {$worst eq ""} {
        return missing
    }
    lassign $worst size signed index - level
    set side [expr {$signed >= 0 ? "above" : "below"}]
    set rail [expr {$level ? "the supply" : "0 V"}]
    return "[format %.1f $size] mV $side $rail when [event_of $plan $index $pin]"
}

# Stop here when sourced
# tests/disturb.test sources this file for its procedures.
if {[info script] ne $::argv0} {
    return
}

# Read the options
set usage "usage: tclsh benches/disturb/run.tcl ?-cells NAME,NAME? ?-corners NAME,NAME? ?-extracted DIR? ?-report PATH? ?-figures PATH? ?-runs DIR? ?-jobs N?"
if {[catch {
    mutrim::spice::read_options $argv $usage [dict create -cells "" -corners $default_corners \
        -extracted [file join $root build extracted] -report [file join $root reports disturbance.md] \
        -figures [file join $root build disturb disturbance.dict] -runs [file join $root build disturb] -jobs 0]
} options]} {
    stop $options
}
set extracted_dir [dict get $options -extracted]
set default_extracted [expr {$extracted_dir eq [file join $root build extracted]}]
set report_path [dict get $options -report]
set figures_path [file normalize [dict get $options -figures]]
set runs_dir [dict get $options -runs]

# Find ngspice, the models and the kit's cells
if {[catch {mutrim::spice::tools} tools]} {
    stop $tools
}
set kit_cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
if {![file readable $kit_cells]} {
    stop "cannot read $kit_cells, which holds sky130_fd_sc_hd__inv_1"
}
if {[catch {mutrim::spice::check_ports $kit_cells sky130_fd_sc_hd__inv_1 {A VGND VNB VPB VPWR Y}} message]} {
    stop $message
}

# Read the corners
if {[catch {
    set corners [mutrim::spice::pick_corners \
        [mutrim::spice::read_corners [file join $root signoff mutrim.limits.toml]] [dict get $options -corners]]
} message]} {
    stop $message
}

# Pick the cells
set all_cells [lmap path [lsort [glob -nocomplain -directory [file join $root cells] *.views]] {
    file rootname [file tail $path]
}]
if {[dict get $options -cells] eq ""} {
    set cell_list $all_cells
} else {
    set cell_list [split [dict get $options -cells] ,]
    foreach cell $cell_list {
        if {$cell ni $all_cells} {
            stop "-cells names $cell, which has no cells/$cell.views"
        }
    }
}
if {[llength $cell_list] == 0} {
    stop "cells/ holds no views file"
}

# Check the netlists and plan the walks
# A netlist in build/extracted that is older than its layout is stale and fails.
set template_path [file join $bench_dir disturb.sp]
if {![file readable $template_path]} {
    stop "cannot read $template_path"
}
set template [read [set handle [open $template_path]]]
close $handle
foreach cell $cell_list {
    set path [file join $extracted_dir $cell.spice]
    if {![file exists $path]} {
        stop "[mutrim::spice::shown $root $path] is missing: `make extract` writes it (after `make build`)"
    }
    set layout [file join $root build mag $cell.mag]
    if {$default_extracted && [file exists $layout] && [file mtime $layout] > [file mtime $path]} {
        stop "[mutrim::spice::shown $root $path] is older than [mutrim::spice::shown $root $layout]: run `make extract`"
    }
    set netlist_path($cell) $path
    if {[catch {cell_plan $cell [file join $root cells $cell.views] $path} plan]} {
        stop $plan
    }
    set plans($cell) $plan
}

# Prepare each run folder
# Each folder holds its deck, a copy of the netlist and a .spiceinit, so that
# `ngspice -b disturb.sp` there repeats the run.
set jobs {}
set job_keys {}
foreach cell $cell_list {
    foreach corner $corners {
        set key [list $cell [dict get $corner name]]
        set folder [file join $runs_dir $cell [dict get $corner name]]
        if {[catch {
            mutrim::spice::make_folder $folder benches/disturb/run.tcl
            file copy $netlist_path($cell) $folder
            set text [deck_text $template $plans($cell) $corner [file tail $netlist_path($cell)] $tools $kit_cells]
            set handle [open [file join $folder disturb.sp] w]
            puts -nonewline $handle $text
            close $handle
        } message]} {
            stop $message
        }
        set corner_of($key) $corner
        lappend jobs [dict create key $key folder $folder deck disturb.sp]
        lappend job_keys $key
    }
}

# Record a finished run
proc finished {key status text seconds} {
    global results seconds_of plans corner_of finished_count jobs
    lassign $key cell name
    set results($key) [judge_run $plans($cell) $corner_of($key) $status $text]
    set seconds_of($key) $seconds
    incr finished_count
    set failures [dict get $results($key) failures]
    set verdict [expr {[llength $failures] == 0 ? "[llength [dict get $results($key) excursions]] excursions" : "[llength $failures] failed"}]
    puts [format {[%d/%d] %s at %s: %s (%.1f s)} $finished_count [llength $jobs] $cell $name $verdict $seconds]
    foreach failure $failures {
        puts "    $failure"
    }
}

# Run every cell and corner
set job_count [expr {min([dict get $options -jobs], [llength $jobs])}]
set finished_count 0
puts "disturbance: [llength $jobs] runs of [dict get $tools version], $job_count at once, in [mutrim::spice::shown $root $runs_dir]"
set begin [clock milliseconds]
if {[catch {mutrim::spice::run_jobs [dict get $tools ngspice] $jobs $job_count finished} message]} {
    stop $message
}
set elapsed [expr {([clock milliseconds] - $begin) / 1000.0}]

# Collect the failures
set failure_lines {}
foreach key $job_keys {
    foreach failure [dict get $results($key) failures] {
        lappend failure_lines "- [lindex $key 0] at [lindex $key 1]: $failure"
    }
}
set failed [expr {[llength $failure_lines] > 0}]

# Name the run
set run [dict create date [clock format [clock seconds] -format {%Y-%m-%d %H:%M UTC} -gmt 1] \
    command $command_line commit [mutrim::spice::run_commit $root] simulator [dict get $tools version] \
    corners [lmap corner $corners {dict get $corner name}]]

# Tabulate the worst excursions
# One row a cell and held pin, with the worst over both levels at each corner.
set corner_names [lmap corner $corners {dict get $corner name}]
set summary [list "| cell | held pin | [join $corner_names { | }] |" "|---|---|[string repeat ---| [llength $corners]]"]
set detail {}
set figures [dict create]
foreach cell $cell_list {
    set plan $plans($cell)
    set model [dict get $plan model]
    dict set figures $cell netlist [mutrim::spice::shown $root $netlist_path($cell)]
    dict set figures $cell netlist_mtime [file mtime $netlist_path($cell)]
    lappend detail "" "### $cell" "" "| held pin | level | [join $corner_names { | }] |" \
        "|---|---|[string repeat ---| [llength $corners]]"
    foreach pin [dict get $model inputs] {
        set row "| $cell | $pin |"
        foreach level {0 1} {
            set line "| $pin | $level |"
            foreach corner $corners {
                set name [dict get $corner name]
                set excursions [dict get $results([list $cell $name]) excursions]
                set worst [worst_excursion $excursions $pin $level]
                append line " [worst_text $plan $worst $pin] |"
                if {$worst ne ""} {
                    dict set figures $cell corners $name $pin $level [worst_entry $plan $worst]
                }
            }
            lappend detail $line
        }
        foreach corner $corners {
            set name [dict get $corner name]
            set excursions [dict get $results([list $cell $name]) excursions]
            set worst [worst_excursion $excursions $pin]
            if {$worst eq ""} {
                append row " missing |"
            } else {
                append row " held at [lindex $worst 4]: [worst_text $plan $worst $pin] |"
            }
        }
        lappend summary $row
    }
}

# Write the figures for the datasheets
# A failed run removes them, so that no datasheet shows figures that this run did not give.
if {$failed} {
    file delete $figures_path
} else {
    file mkdir [file dirname $figures_path]
    set handle [open $figures_path.new w]
    puts $handle "# Held-input disturbance figures, written by benches/disturb/run.tcl; do not edit"
    puts $handle [list run $run cells $figures]
    close $handle
    file rename -force $figures_path.new $figures_path
}

# Write the report
set verdict [expr {$failed ? "Some runs fail. The list below names them." : "Every run passes its checks."}]
set slowest [lindex [lsort -real -decreasing -stride 2 -index 1 [array get seconds_of]] 0]
file mkdir [file dirname $report_path]
set handle [open $report_path.new w]
puts $handle "# Held-input disturbance

This report is generated by benches/disturb/run.tcl. Do not edit it: run the bench again.

## The bench

A diffusion input drives a source or drain inside the cell, so its edge reaches the cell's
other inputs through the devices and the wiring, and the gate that holds those inputs must
absorb it (Mutrim architecture, section 5; Design review of the Mutrim plan, R5-2). The bench
drives every input of a cell through the kit's sky130_fd_sc_hd__inv_1, whose own input takes
an ideal ramp of 83.3 ps (50 ps from 20 to 80 %). Each output carries 5 fF, and mu_gdimux2_1's
Y 2 fF, the load of its locked swing. The inputs walk the cell's model (cells/CELL.views):
every transition that one input edge makes from every reachable state, one edge every
[format %g $event_ns] ns. While one input switches, every other input is held by its inverter.

For each held input and level, the excursion is the farthest the pin moves from its rail (0 V
or the supply) during an event, above or below it, and the worst is the greatest over every
event that holds the pin at that level. Each output must sit at its model's level at the end of
each event (within 10 % of the supply from its rail, or past mu_gdimux2_1's stated levels), so
the walk is known to have run as the model says. The deck is benches/disturb/disturb.sp, one
deck a cell and corner, with the kit's whole section of the corner.

## The run

| item | value |
|---|---|
| date | [dict get $run date] |
| simulator | [dict get $tools version], batch mode, one thread a run |
| command | `$command_line` |
| commit | [dict get $run commit] |
| netlists | [join [lmap cell $cell_list {string cat [mutrim::spice::shown $root $netlist_path($cell)] " of " [clock format [file mtime $netlist_path($cell)] -format {%Y-%m-%d %H:%M UTC} -gmt 1]}] {, }] |
| corners | [join $corner_names {, }] |
| runs | [llength $jobs], $job_count at once, each in [mutrim::spice::shown $root $runs_dir]/CELL/CORNER |
| wall time | [format %.0f $elapsed] s, the longest run [format %.1f $seconds_of($slowest)] s |
| result | $verdict |

You repeat the whole run with the command above. Each run folder holds its deck, its netlist
and a .spiceinit, and `ngspice -b disturb.sp` in that folder repeats that one run. ngspice.log
there holds its output.
[expr {$failed ? "\nFailures:\n\n[join $failure_lines \n]\n" : ""}]
## Worst excursion of each held input

The greatest excursion of each input over both of its levels, with the level it was held at
and the edge that caused it.

[join $summary \n]

## Worst excursion at each level
[join $detail \n]"
close $handle
file rename -force $report_path.new $report_path

puts [format "disturbance: %s in %.0f s, report in %s%s" [expr {$failed ? "FAILED" : "passed"}] $elapsed \
    [mutrim::spice::shown $root $report_path] \
    [expr {$failed ? "" : ", figures in [mutrim::spice::shown $root $figures_path]"}]]
exit $failed
