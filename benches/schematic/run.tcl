# Schematic bench runner
#
# Runs the schematic decks of mu_c2_1 and mu_exor2_1 at the five locked corners, and the
# plan's first form of the C-element (plan_c2) through the mu_c2_1 deck for the hold study.
# Each run has its own folder, build/bench/RUN/CORNER, holding everything needed to repeat
# it, and ngspice runs there in batch mode with one thread. The runner checks every figure,
# writes reports/schematic_bench.md and exits 1 if any check fails or cannot run.
#
# Usage: tclsh benches/schematic/run.tcl ?-jobs N?

set bench_dir [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $bench_dir]]
set command_line [join [concat tclsh benches/schematic/run.tcl $argv]]

# Set the pass margin
# Levels, holds and dips must stay within this fraction of the supply from their rail.
set rail_fraction 0.1

# Set the event spacing of the decks
# A deck that spaced its events otherwise would stretch the delay limit with them.
set event_step_ps 6000.0

# Name the runs
# A study run is measured and reported, but only its bench figures (supply, temperature,
# step) and the presence of its dips are checked.
set runs {
    mu_c2_1    {deck mu_c2_1.sp    netlist cells/mu_c2_1.spice              subckt mu_c2_1    figures c2  study 0}
    mu_exor2_1 {deck mu_exor2_1.sp netlist cells/mu_exor2_1.spice           subckt mu_exor2_1 figures xor study 0}
    plan_c2    {deck mu_c2_1.sp    netlist benches/schematic/plan_c2.spice  subckt plan_c2    figures c2  study 1}
    c2_state_select {deck mu_c2_1.sp netlist benches/schematic/c2_state_select.spice subckt c2_state_select figures c2 study 1}
}
set ports {A B VGND VNB VPB VPWR Y}

# Name each deck's figures
# Each figure comes with the rule that judges it.
set figures(c2) {
    vdd_v                      supply
    temp_c                     temperature
    step_ps                    step
    c2_delay_b_rise_y_rise_ps  delay
    c2_delay_b_fall_y_fall_ps  delay
    c2_delay_a_rise_y_rise_ps  delay
    c2_delay_a_fall_y_fall_ps  delay
    c2_level_b_rise_y_rise_v   high
    c2_level_b_fall_y_fall_v   low
    c2_level_a_rise_y_rise_v   high
    c2_level_a_fall_y_fall_v   low
    c2_hold_a_rise_v           low
    c2_hold_a_fall_v           high
    c2_hold_b_rise_v           low
    c2_hold_b_fall_v           high
    c2_hold_dip_a_rise_v       dip
    c2_hold_dip_b_rise_v       dip
    c2_hold_dip_a_fall_v       dip
    c2_hold_dip_b_fall_v       dip
}
set figures(xor) {
    vdd_v                        supply
    temp_c                       temperature
    step_ps                      step
    xor_delay_a_rise_y_rise_ps   delay
    xor_delay_b_rise_y_fall_ps   delay
    xor_delay_a_fall_y_rise_ps   delay
    xor_delay_b_fall_y_fall_ps   delay
    xor_delay_b_rise_y_rise_ps   delay
    xor_delay_a_rise_y_fall_ps   delay
    xor_delay_b_fall_y_rise_ps   delay
    xor_delay_a_fall_y_fall_ps   delay
    xor_level_a_rise_y_rise_v    high
    xor_level_b_rise_y_fall_v    low
    xor_level_a_fall_y_rise_v    high
    xor_level_b_fall_y_fall_v    low
    xor_level_b_rise_y_rise_v    high
    xor_level_a_rise_y_fall_v    low
    xor_level_b_fall_y_rise_v    high
    xor_level_a_fall_y_fall_v    low
}
set study_rules {supply temperature step dip}

# Describe each rule
set rule_text {
    supply      "the corner's supply, within 1 mV"
    temperature "the corner's temperature, within 0.001 C"
    step        "the event spacing, 6000 ps, within 0.5 ps"
    delay       "above 0 and below step_ps"
    high        "within 10 % of the supply from vdd"
    low         "within 10 % of the supply from 0 V"
    dip         "within 10 % of the supply from 0 V"
}

# Stop with an error
proc stop {message} {
    puts stderr "run.tcl: Error: $message"
    exit 1
}

# Test for a decimal number
proc is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# Read the locked corners
proc read_corners {path} {
    if {![file readable $path]} {
        stop "cannot read $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set corners {}
    set corner {}
    set in_corner 0
    foreach line [concat $lines {{[end]}}] {
        set line [string trim $line]
        if {[string index $line 0] eq "\["} {
            if {$in_corner} {
                lappend corners $corner
            }
            set in_corner [expr {$line eq {[[corner]]}}]
            set corner {}
        } elseif {$in_corner && [regexp {^(\w+)\s*=\s*"?([^"]*?)"?\s*$} $line -> key value]} {
            dict set corner $key $value
        }
    }
    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                stop "a corner in $path has no $key"
            }
        }
        if {![is_number [dict get $corner vdd]] || ![is_number [dict get $corner temp]]} {
            stop "corner [dict get $corner name] has a supply or temperature that is not a number"
        }
    }
    if {[llength $corners] == 0} {
        stop "no corners in $path"
    }
    return $corners
}

# Check a subcircuit's ports
proc check_ports {path subckt} {
    global ports
    set handle [open $path]
    set text [read $handle]
    close $handle
    set pattern "(?n)^\\.subckt\\s+$subckt\\s+(\[^\\n\]*)"
    if {![regexp -nocase $pattern $text -> rest]} {
        stop "$path has no subcircuit $subckt"
    }
    set found [lrange $rest 0 [expr {[llength $ports] - 1}]]
    if {$found ne $ports} {
        stop "$subckt in $path has ports $found, not $ports"
    }
}

# Prepare one run folder
# Each folder gets copies of the deck and the netlist, the include bench.inc and a
# .spiceinit, so that `ngspice -b DECK` repeats the run there.
proc prepare {run corner} {
    global root bench_dir runs pdk_lib
    set spec [dict get $runs $run]
    set name [dict get $corner name]
    set folder [file join $root build bench $run $name]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $bench_dir [dict get $spec deck]] $folder
    set netlist [file join $root [dict get $spec netlist]]
    file copy $netlist $folder

    set handle [open [file join $folder .spiceinit] w]
    puts $handle "* ngspice start-up for the schematic bench, written by run.tcl"
    puts $handle "set num_threads=1"
    puts $handle "set ngbehavior=hsa"
    puts $handle "set ng_nomodcheck"
    close $handle

    set handle [open [file join $folder bench.inc] w]
    puts $handle "* $run at $name, written by run.tcl"
    puts $handle ".lib \"$pdk_lib\" [dict get $corner process]"
    puts $handle ".param vdd=[dict get $corner vdd]"
    puts $handle ".temp [dict get $corner temp]"
    puts $handle ".include \"[file tail $netlist]\""
    puts $handle ".subckt dut A B VGND VNB VPB VPWR Y"
    puts $handle "X0 A B VGND VNB VPB VPWR Y [dict get $spec subckt]"
    puts $handle ".ends"
    close $handle
    return $folder
}

# Start one ngspice run
proc start {job} {
    global root ngspice running
    lassign $job run corner
    set folder [prepare $run $corner]
    set deck [dict get [dict get $::runs $run] deck]
    cd $folder
    set channel [open |[list $ngspice -b $deck 2>@1] r]
    cd $root
    fconfigure $channel -blocking 0
    set ::output($job) ""
    set ::started($job) [clock milliseconds]
    incr running
    fileevent $channel readable [list collect $job $channel $folder]
}

# Collect a finished run
# The next queued run starts as each one ends, so that the given number run at once.
proc collect {job channel folder} {
    global queue running results done finished total
    append ::output($job) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message]} {
        set status 1
        append ::output($job) "\nrun.tcl: ngspice ended abnormally: $message\n"
    }
    set handle [open [file join $folder ngspice.log] w]
    puts -nonewline $handle $::output($job)
    close $handle

    set results($job) [judge_run $job $status]
    incr finished
    lassign $job run corner
    set seconds [expr {([clock milliseconds] - $::started($job)) / 1000.0}]
    set failures [dict get $results($job) failures]
    set verdict [expr {[llength $failures] == 0 ? "pass" : "[llength $failures] failed"}]
    puts [format {[%d/%d] %s at %s: %s (%.1f s)} $finished $total $run [dict get $corner name] $verdict $seconds]
    foreach failure $failures {
        puts "    $failure"
    }

    incr running -1
    if {[llength $queue] > 0} {
        set next [lindex $queue 0]
        set queue [lrange $queue 1 end]
        start $next
    } elseif {$running == 0} {
        set done 1
    }
}

# Judge one figure
proc passes {rule value corner} {
    global rail_fraction
    set vdd [dict get $corner vdd]
    switch -- $rule {
        supply      {return [expr {abs($value - $vdd) <= 0.001}]}
        temperature {return [expr {abs($value - [dict get $corner temp]) <= 0.001}]}
        step        {return [expr {abs($value - $::event_step_ps) <= 0.5}]}
        high        {return [expr {abs($value - $vdd) <= $rail_fraction * $vdd}]}
        low         {return [expr {abs($value) <= $rail_fraction * $vdd}]}
        dip         {return [expr {abs($value) <= $rail_fraction * $vdd}]}
    }
    error "unknown rule $rule"
}

# Parse and judge one run
# A figure line is a whole line `name = value`. The result holds every figure, the judged
# ones with their verdicts, and the failures that count towards the exit status.
proc judge_run {job status} {
    global runs figures study_rules
    lassign $job run corner
    set spec [dict get $runs $run]
    set study [dict get $spec study]
    set text $::output($job)

    set values {}
    set failures {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S*)\s*$} $line -> name value]} {
            dict set values $name $value
        }
        if {[regexp -nocase {\merror\M} $line]} {
            lappend failures "ngspice printed: [string trim $line]"
        }
    }
    if {$status} {
        lappend failures "ngspice exited with an error"
    }

    set verdicts {}
    set step [expr {[dict exists $values step_ps] ? [dict get $values step_ps] : ""}]
    foreach {name rule} $figures([dict get $spec figures]) {
        set counts [expr {!$study || $rule in $study_rules}]
        if {![dict exists $values $name]} {
            dict set verdicts $name missing
            if {$counts} {
                lappend failures "$name is missing"
            }
            continue
        }
        set value [dict get $values $name]
        if {![is_number $value]} {
            dict set verdicts $name missing
            if {$counts} {
                lappend failures "$name is not a number: '$value'"
            }
            continue
        }
        if {$rule eq "dip" && $study} {
            dict set verdicts $name study
            continue
        }
        if {$rule eq "delay"} {
            set good [expr {[is_number $step] && $value > 0 && $value < $step}]
        } else {
            set good [passes $rule $value $corner]
        }
        dict set verdicts $name [expr {$good ? "pass" : "fail"}]
        if {!$good && $counts} {
            lappend failures "$name = $value, needs [dict get $::rule_text $rule]"
        }
    }
    return [dict create values $values verdicts $verdicts failures $failures]
}

# Stop here when sourced
# tests/bench.test sources this file for its tables and checks, and runs no deck.
if {[info script] ne $::argv0} {
    return
}

# Read the options
set job_count 0
foreach {option value} $argv {
    if {$option ne "-jobs" || ![string is integer -strict $value] || $value < 1} {
        stop "usage: tclsh benches/schematic/run.tcl ?-jobs N?"
    }
    set job_count $value
}
if {$job_count == 0} {
    if {[catch {exec nproc} job_count]} {
        set job_count 1
    }
}

# Find ngspice and the models
set ngspice [auto_execok ngspice]
if {$ngspice eq ""} {
    stop "ngspice is not on the PATH"
}
set ngspice [lindex $ngspice 0]
if {[catch {exec $ngspice -v 2>@1} version_text] || ![regexp {ngspice-\S+} $version_text version]} {
    stop "cannot read the version of $ngspice"
}
if {![info exists env(PDK_ROOT)]} {
    stop "PDK_ROOT is not set"
}
set pdk_lib [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
if {![file readable $pdk_lib]} {
    stop "cannot read \$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
}

# Check the inputs
set corners [read_corners [file join $root signoff mutrim.limits.toml]]
foreach {run spec} $runs {
    foreach key {deck netlist} {
        set path [expr {$key eq "deck" ? [file join $bench_dir [dict get $spec deck]] : [file join $root [dict get $spec netlist]]}]
        if {![file readable $path]} {
            stop "cannot read $path"
        }
    }
    check_ports [file join $root [dict get $spec netlist]] [dict get $spec subckt]
}

# Run every deck and corner
set queue {}
foreach {run spec} $runs {
    foreach corner $corners {
        lappend queue [list $run $corner]
    }
}
set total [llength $queue]
set job_count [expr {min($job_count, $total)}]
set running 0
set finished 0
set done 0
set all_jobs $queue
puts "schematic bench: $total runs of $version, $job_count at once, in build/bench"
set begin [clock milliseconds]
set queue [lrange $all_jobs $job_count end]
foreach job [lrange $all_jobs 0 [expr {$job_count - 1}]] {
    start $job
}
vwait done
set elapsed [expr {([clock milliseconds] - $begin) / 1000.0}]

# Format a figure
# A value that rounds to zero is shown without its sign.
proc show {name value} {
    if {![is_number $value]} {
        return "missing"
    }
    set digits 3
    if {[string match *_ps $name]} {
        set digits 1
    } elseif {[string match *dip* $name]} {
        set digits 4
    }
    set text [format %.${digits}f $value]
    if {[scan $text %f] == 0} {
        set text [format %.${digits}f 0]
    }
    return $text
}

# Tabulate one run
proc table {run} {
    global runs figures corners results rule_text
    set spec [dict get $runs $run]
    set header "| figure | pass if |"
    set rule_line "|---|---|"
    foreach corner $corners {
        append header " [dict get $corner name] |"
        append rule_line "---|"
    }
    set lines [list $header $rule_line]
    foreach {name rule} $figures([dict get $spec figures]) {
        set row "| $name | [dict get $rule_text $rule] |"
        foreach corner $corners {
            set result $results([list $run $corner])
            set value [expr {[dict exists $result values $name] ? [dict get $result values $name] : ""}]
            set verdict [dict get $result verdicts $name]
            set cell [show $name $value]
            if {$verdict eq "fail"} {
                append cell " (fails)"
            }
            append row " $cell |"
        }
        lappend lines $row
    }
    return [join $lines \n]
}

# Find a run's extreme figure
proc extreme {run pattern which} {
    global corners results
    set best {}
    foreach corner $corners {
        set values [dict get $results([list $run $corner]) values]
        dict for {name value} $values {
            if {![string match $pattern $name] || ![is_number $value]} {
                continue
            }
            if {$best eq ""
                || ($which eq "max" && $value > [lindex $best 0])
                || ($which eq "min" && $value < [lindex $best 0])} {
                set best [list $value $name [dict get $corner name]]
            }
        }
    }
    return $best
}

# List a run's failures
proc failures_of {run} {
    global corners results
    set lines {}
    foreach corner $corners {
        foreach failure [dict get $results([list $run $corner]) failures] {
            lappend lines "- [dict get $corner name]: $failure"
        }
    }
    return $lines
}

# List a study run's misses
# These are the figures that would fail by the cell's own conditions.
proc study_misses {run} {
    global corners results
    set lines {}
    foreach corner $corners {
        set result $results([list $run $corner])
        dict for {name verdict} [dict get $result verdicts] {
            if {$verdict eq "fail"} {
                set value [dict get $result values $name]
                lappend lines "- [dict get $corner name]: $name = [show $name $value]"
            }
        }
    }
    return $lines
}

# Summarise a cell run
proc summary {run} {
    set lines [failures_of $run]
    set slowest [extreme $run *_delay_*_ps max]
    set fastest [extreme $run *_delay_*_ps min]
    set text {}
    if {[llength $lines] == 0} {
        lappend text "$run passes every check at every corner."
    } else {
        lappend text "$run fails [llength $lines] checks:\n\n[join $lines \n]\n"
    }
    if {$slowest ne "" && $fastest ne ""} {
        lappend text [format "Its arc delays run from %.1f ps (%s, %s) to %.1f ps (%s, %s)." \
            {*}$fastest {*}$slowest]
    }
    return [join $text " "]
}

# Judge a study run by the cell's conditions
# Returns the sentences that say whether it meets them and whether it ran cleanly.
proc study_verdict {run meets misses_lead} {
    set text {}
    set misses [study_misses $run]
    if {[llength $misses] == 0} {
        lappend text "$meets meets every condition of the cell's own checks."
    } else {
        lappend text "$misses_lead misses these figures:\n\n[join $misses \n]\n"
    }
    set errors [failures_of $run]
    if {[llength $errors] > 0} {
        lappend text "The study itself did not run cleanly:\n\n[join $errors \n]\n"
    }
    return $text
}

# Summarise the study run
proc study_summary {run} {
    global rail_fraction corners results
    set worst [extreme $run c2_hold_dip_*_v max]
    set text {}
    if {$worst eq ""} {
        lappend text "The study gave no dip figures."
    } else {
        lassign $worst value name corner_name
        foreach corner $corners {
            if {[dict get $corner name] eq $corner_name} {
                set vdd [dict get $corner vdd]
            }
        }
        set state [expr {$value <= $rail_fraction * $vdd ? "within" : "beyond"}]
        lappend text [format "Under the slow edges, the plan's form moved Y by at most %.4f V (%s, %s), %s 10 %% of the supply there." \
            $value $name $corner_name $state]
    }
    lappend text {*}[study_verdict $run "With 50 ps edges it" "With 50 ps edges, judged by the cell's own conditions, it"]
    return [join $text " "]
}

# Summarise a form of the study
proc form_summary {run} {
    set slowest [extreme $run *_delay_*_ps max]
    set fastest [extreme $run *_delay_*_ps min]
    set text {}
    if {$slowest ne "" && $fastest ne ""} {
        lappend text [format "Its arc delays run from %.1f ps (%s, %s) to %.1f ps (%s, %s)." \
            {*}$fastest {*}$slowest]
    } else {
        lappend text "The form gave no delay figures."
    }
    lappend text {*}[study_verdict $run "It" "Judged by mu_c2_1's own conditions, it"]
    return [join $text " "]
}

# Write the report
set failed 0
foreach job $all_jobs {
    if {[llength [dict get $results($job) failures]] > 0} {
        set failed 1
    }
}
set verdict [expr {$failed ? "Some checks fail. The lists below name them." : "Every check passes."}]
set corner_names {}
foreach corner $corners {
    lappend corner_names [dict get $corner name]
}
set report [file join $root reports schematic_bench.md]
file mkdir [file dirname $report]
set handle [open $report.new w]
puts $handle "# Schematic bench of mu_c2_1 and mu_exor2_1

This report is generated by benches/schematic/run.tcl. Do not edit it: run the bench again.

## The bench

The bench drives each cell's schematic, at its start widths, with fixed PWL inputs. Edges
ramp over 50 ps from 20 to 80 %, events are 6 ns apart, and Y drives 5 fF. Each deck runs
once at each locked corner with the kit's models (the `.lib` section of the corner's process in
\$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice). The decks and their event tables are
benches/schematic/mu_c2_1.sp and benches/schematic/mu_exor2_1.sp.

Corners: [join $corner_names {, }].

| figure | what it is |
|---|---|
| *_delay_*_ps | the input's 50 % crossing to Y's, crossings counted from time zero |
| *_level_*_v | Y 3 ns after a switching event |
| c2_hold_*_v | Y 3 ns after one input moved alone, so the C-element must hold |
| c2_hold_dip_*_v | the farthest Y moves towards the other rail while one input moves alone with a 1.5 ns edge (20 to 80 %) |
| vdd_v, temp_c, step_ps | the supply and temperature as simulated, and the event spacing |

A delay that is negative or longer than a step means that Y switched early or not at all.
For mu_c2_1 that is the check that Y rises only after both inputs rose and falls only after
both fell.

The study run, plan_c2, puts the plan's first form of the C-element through the mu_c2_1 deck.
That form copies A onto its storage node through a transmission gate enabled by A XNOR B and
holds with a weak keeper (benches/schematic/plan_c2.spice, every device 0.42 um wide, keeper
L = 1 um). Its figures are not pass conditions. The study fails only if it cannot give its
dips, or if its supply or temperature is wrong.

## The run

| item | value |
|---|---|
| date | [clock format [clock seconds] -format {%Y-%m-%d %H:%M UTC} -gmt 1] |
| simulator | $version, batch mode, one thread a run |
| command | `$command_line` |
| runs | $total, $job_count at once, each in build/bench/RUN/CORNER |
| wall time | [format %.0f $elapsed] s |
| result | $verdict |

You repeat the whole bench with the command above. Each run folder holds its deck, its
netlist, the include bench.inc and a .spiceinit, and `ngspice -b DECK` in that folder repeats
that one run. ngspice.log there holds its output.

## mu_c2_1

[summary mu_c2_1]

[table mu_c2_1]

## mu_exor2_1

[summary mu_exor2_1]

[table mu_exor2_1]

## Study: the plan's first form of the C-element

[study_summary plan_c2]

[table plan_c2]

## Study: the first drawing of mu_c2_1

The first drawing of mu_c2_1 selected NAND(A, B) or NOR(A, B) by its state, with the
transmission gates driven by Y and by the stored node X itself
(benches/schematic/c2_state_select.spice). X then falls and rises through a device whose gate
is its own drain. mu_c2_1 is now drawn in the input-selected form above, at the same start
widths. This study keeps the first form's figures for comparison. They are not pass
conditions.

[form_summary c2_state_select]

[table c2_state_select]"
close $handle
file rename -force $report.new $report

puts [format "schematic bench: %s in %.0f s, report in reports/schematic_bench.md" \
    [expr {$failed ? "FAILED" : "passed"}] $elapsed]
exit $failed
