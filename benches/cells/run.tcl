# Cell bench runner

set bench_dir [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $bench_dir]]
source [file join $root tcl spice.tcl]
set command_line [join [concat tclsh benches/cells/run.tcl $argv]]

# Set the event spacing of the decks
# A deck that spaced its events otherwise would stretch the delay limit with them.
set event_step_ps 6000.0

# Name the runs
# A cell runs on its extracted netlist and on its schematic. A study runs on its schematic
# only; it is measured and reported, but only its bench figures (supply, temperature, step)
# and the presence of its dips are checked.
set runs {
    mu_c2_1         {deck mu_c2_1.sp    figures c2  kind cell}
    mu_c2b_1        {deck mu_c2b_1.sp   figures c2b kind cell}
    mu_exor2_1      {deck mu_exor2_1.sp figures xor kind cell}
    plan_c2         {deck mu_c2_1.sp    figures c2  kind study netlist benches/cells/plan_c2.spice}
    c2_state_select {deck mu_c2_1.sp    figures c2  kind study netlist benches/cells/c2_state_select.spice}
    mu_cplat_1      {deck mu_cplat_1.sp figures cplat kind cell ports {C D P VGND VNB VPB VPWR Cd Pd Q}}
    cplat_swapped   {deck mu_cplat_1.sp figures cplat kind study netlist build/cells/mu_cplat_1.spice
                     subckt mu_cplat_1 ports {C D P VGND VNB VPB VPWR Cd Pd Q}
                     pins {P D C VGND VNB VPB VPWR Cd Pd Q} stale {cplat_hold_c_rise_q1_v}}
}
set netlists(cell) {extracted schematic}
set netlists(study) {schematic}
set ports {A B VGND VNB VPB VPWR Y}

# Read a run's ports, subcircuit and pins
# A run names its ports where they are not the C-elements' and the XOR's. A study names the
# subcircuit it runs where that is not its own name, and the nets of dut that the
# subcircuit's ports take, in the subcircuit's order, where they differ from its ports:
# cplat_swapped wires dut's P to the cell's C and dut's C to the cell's P.
proc ports_of {run} {
    global runs ports
    set spec [dict get $runs $run]
    return [expr {[dict exists $spec ports] ? [dict get $spec ports] : $ports}]
}
proc subckt_of {run} {
    global runs
    set spec [dict get $runs $run]
    return [expr {[dict exists $spec subckt] ? [dict get $spec subckt] : $run}]
}
proc pins_of {run} {
    global runs
    set spec [dict get $runs $run]
    return [expr {[dict exists $spec pins] ? [dict get $spec pins] : [ports_of $run]}]
}

# Name each deck's figures
# Each figure comes with the rule that judges it (tcl/spice.tcl).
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
set figures(c2b) {
    vdd_v                       supply
    temp_c                      temperature
    step_ps                     step
    c2b_delay_b_fall_y_rise_ps  delay
    c2b_delay_b_rise_y_fall_ps  delay
    c2b_delay_a_rise_y_rise_ps  delay
    c2b_delay_a_fall_y_fall_ps  delay
    c2b_level_b_fall_y_rise_v   high
    c2b_level_b_rise_y_fall_v   low
    c2b_level_a_rise_y_rise_v   high
    c2b_level_a_fall_y_fall_v   low
    c2b_hold_a_rise_v           low
    c2b_hold_a_fall_v           high
    c2b_hold_b_fall_v           low
    c2b_hold_b_rise_v           high
    c2b_hold_dip_a_rise_v       dip
    c2b_hold_dip_b_fall_v       dip
    c2b_hold_dip_a_fall_v       dip
    c2b_hold_dip_b_rise_v       dip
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
set figures(cplat) {
    vdd_v                           supply
    temp_c                          temperature
    step_ps                         step
    cplat_delay_d_rise_q_rise_u_ps  delay
    cplat_delay_p_rise_q_fall_ps    delay
    cplat_delay_d_rise_q_rise_l_ps  delay
    cplat_delay_p_fall_q_fall_ps    delay
    cplat_delay_p_rise_q_rise_ps    delay
    cplat_delay_d_fall_q_fall_l_ps  delay
    cplat_delay_p_fall_q_rise_ps    delay
    cplat_delay_d_fall_q_fall_u_ps  delay
    cplat_delay_c_rise_cd_rise_ps   delay
    cplat_delay_c_fall_cd_fall_ps   delay
    cplat_delay_p_rise_pd_rise_ps   delay
    cplat_delay_p_fall_pd_fall_ps   delay
    cplat_level_d_rise_q_rise_u_v   high
    cplat_level_p_rise_q_fall_v     low
    cplat_level_d_rise_q_rise_l_v   high
    cplat_level_p_fall_q_fall_v     low
    cplat_level_p_rise_q_rise_v     high
    cplat_level_d_fall_q_fall_l_v   low
    cplat_level_p_fall_q_rise_v     high
    cplat_level_d_fall_q_fall_u_v   low
    cplat_hold_c_rise_q1_v          high
    cplat_hold_d_fall_u_v           high
    cplat_hold_c_fall_q1_v          high
    cplat_hold_d_fall_l_v           high
    cplat_hold_c_rise_q0_v          low
    cplat_hold_d_rise_u_v           low
    cplat_hold_c_fall_q0_v          low
    cplat_hold_d_rise_l_v           low
}
set study_rules {supply temperature step dip}

# Set the defaults
set job_count 0
set extracted_dir [file join $root build extracted]
set default_extracted_dir $extracted_dir
set corner_list {}
set report_path [file join $root reports cell_bench.md]
set runs_dir [file join $root build bench]

# Stop with an error
proc stop {message} {
    puts stderr "run.tcl: Error: $message"
    exit 1
}

# Label a netlist's column
# Every schematic figure is labelled as one; the extracted figures carry the corner alone.
proc label {netlist corner} {
    set name [dict get $corner name]
    return [expr {$netlist eq "extracted" ? $name : "$name schematic"}]
}

# Find a run's netlist
proc netlist_of {run netlist} {
    global runs root extracted_dir
    set spec [dict get $runs $run]
    if {[dict exists $spec netlist]} {
        return [file join $root [dict get $spec netlist]]
    }
    if {$netlist eq "extracted"} {
        return [file join $extracted_dir $run.spice]
    }
    return [file join $root build cells $run.spice]
}

# Check a run's netlist
# A missing netlist fails naming the command that writes it. An extracted netlist in
# build/extracted that is older than the layout it came from is stale and fails too.
proc check_netlist {run netlist} {
    global runs root ports extracted_dir default_extracted_dir
    set path [netlist_of $run $netlist]
    if {![file exists $path]} {
        if {$netlist eq "extracted"} {
            stop "[mutrim::spice::shown $::root $path] is missing: `make extract` writes it (after `make build`)"
        }
        if {![dict exists [dict get $runs $run] netlist]} {
            stop "[mutrim::spice::shown $::root $path] is missing: `tclsh tcl/schematic.tcl $run` writes it"
        }
        stop "[mutrim::spice::shown $::root $path] is missing"
    }
    if {$netlist eq "extracted" && $extracted_dir eq $default_extracted_dir} {
        set layout [file join $root build mag $run.mag]
        if {[file exists $layout] && [file mtime $layout] > [file mtime $path]} {
            stop "[mutrim::spice::shown $::root $path] is older than [mutrim::spice::shown $::root $layout]: run `make extract`"
        }
    }
    if {[catch {mutrim::spice::check_ports $path [subckt_of $run] [ports_of $run]} message]} {
        stop $message
    }
}

# Prepare one run folder
# Each folder gets copies of the deck and the netlist, the include bench.inc and a
# .spiceinit, so that `ngspice -b DECK` repeats the run there.
proc prepare {job} {
    global bench_dir runs runs_dir tools
    lassign $job run netlist corner
    set spec [dict get $runs $run]
    set name [dict get $corner name]
    set folder [file join $runs_dir $run $netlist $name]
    mutrim::spice::make_folder $folder benches/cells/run.tcl
    file copy [file join $bench_dir [dict get $spec deck]] $folder
    set path [netlist_of $run $netlist]
    file copy $path $folder

    set handle [open [file join $folder bench.inc] w]
    puts $handle "* $run, $netlist netlist, at $name, written by benches/cells/run.tcl"
    puts $handle ".lib \"[dict get $tools models]\" [dict get $corner process]"
    puts $handle ".param vdd=[dict get $corner vdd]"
    puts $handle ".temp [dict get $corner temp]"
    puts $handle ".include \"[file tail $path]\""
    puts $handle ".subckt dut [ports_of $run]"
    puts $handle "X0 [pins_of $run] [subckt_of $run]"
    puts $handle ".ends"
    close $handle
    return [dict create key $job folder $folder deck [dict get $spec deck]]
}

# Parse and judge one run
# The result holds every figure, the judged ones with their verdicts, and the failures that
# count towards the exit status. A study counts only its bench figures and missing dips,
# and its dips get the verdict study. A study that names stale figures must miss each of
# them by the cell's own condition: cplat_swapped shows the other latch's old value there.
proc judge_run {job status text} {
    global runs figures study_rules event_step_ps
    lassign $job run netlist corner
    set spec [dict get $runs $run]
    set context [dict merge $corner [dict create step_ps $event_step_ps]]
    set pairs $figures([dict get $spec figures])
    set result [mutrim::spice::judge_log $text $status $pairs $context]
    if {[dict get $spec kind] ne "study"} {
        return $result
    }
    set failures [dict get $result errors]
    foreach {name rule} $pairs {
        set verdict [dict get $result verdicts $name]
        if {$rule eq "dip" && $verdict ne "missing"} {
            dict set result verdicts $name study
        } elseif {$rule in $study_rules && $verdict ne "pass"} {
            lappend failures [dict get $result problems $name]
        }
    }
    if {[dict exists $spec stale]} {
        foreach name [dict get $spec stale] {
            set verdict [dict get $result verdicts $name]
            if {$verdict eq "pass"} {
                lappend failures "$name = [dict get $result values $name] meets the cell's condition, so the swap shows no stale value"
            } elseif {$verdict eq "missing"} {
                lappend failures [dict get $result problems $name]
            }
        }
    }
    dict set result failures $failures
    return $result
}

# Record a finished run
proc finished {job status text seconds} {
    global results finished_count total
    set results($job) [judge_run $job $status $text]
    incr finished_count
    lassign $job run netlist corner
    set failures [dict get $results($job) failures]
    set verdict [expr {[llength $failures] == 0 ? "pass" : "[llength $failures] failed"}]
    puts [format {[%d/%d] %s, %s, at %s: %s (%.1f s)} $finished_count $total $run $netlist \
        [dict get $corner name] $verdict $seconds]
    foreach failure $failures {
        puts "    $failure"
    }
}

# Run a list of jobs
# Each job is a list of run, netlist and corner; the results land in the array results.
proc run_all {jobs count} {
    global tools total finished_count
    set total [llength $jobs]
    set finished_count 0
    set prepared [lmap job $jobs {prepare $job}]
    mutrim::spice::run_jobs [dict get $tools ngspice] $prepared $count finished
}

# Format a figure
proc show {name value} {
    set digits 3
    if {[string match *_ps $name]} {
        set digits 1
    } elseif {[string match *dip* $name]} {
        set digits 4
    }
    return [mutrim::spice::show $value $digits]
}

# List a run's columns
# A cell's extracted and schematic figures stand side by side at each corner.
proc columns {run} {
    global runs netlists corners
    set columns {}
    foreach corner $corners {
        foreach netlist $netlists([dict get [dict get $runs $run] kind]) {
            lappend columns [list $run $netlist $corner]
        }
    }
    return $columns
}

# Date a run's netlist
proc netlist_date {run netlist} {
    set path [netlist_of $run $netlist]
    return "[mutrim::spice::shown $::root $path] of [clock format [file mtime $path] -format {%Y-%m-%d %H:%M UTC} -gmt 1]"
}

# Tabulate one run
proc table {run} {
    global runs figures results event_step_ps
    set spec [dict get $runs $run]
    set header "| figure | pass if |"
    set rule_line "|---|---|"
    foreach job [columns $run] {
        lassign $job - netlist corner
        append header " [label $netlist $corner] |"
        append rule_line "---|"
    }
    set lines [list $header $rule_line]
    set context [dict create vdd 0 temp 0 step_ps $event_step_ps]
    foreach {name rule} $figures([dict get $spec figures]) {
        set row "| $name | [mutrim::spice::rule_text $rule $context] |"
        foreach job [columns $run] {
            set result $results($job)
            set value [expr {[dict exists $result values $name] ? [dict get $result values $name] : ""}]
            append row " [mutrim::spice::marked $result $name [show $name $value]] |"
        }
        lappend lines $row
    }
    return [join $lines \n]
}

# Score a job's delays
# Returns one item a delay: its value, its name and the job's column label.
proc delays {job} {
    global results
    lassign $job - netlist corner
    set items {}
    dict for {name value} [dict get $results($job) values] {
        if {[string match *_delay_*_ps $name]} {
            lappend items [list $value $name [label $netlist $corner]]
        }
    }
    return $items
}

# Find the extreme delays of some jobs
proc delay_range {jobs} {
    set items {}
    foreach job $jobs {
        lappend items {*}[delays $job]
    }
    return [list [mutrim::spice::least $items] [mutrim::spice::greatest $items]]
}

# Describe a delay range
proc range_text {lead jobs} {
    lassign [delay_range $jobs] fastest slowest
    if {$fastest eq "" || $slowest eq ""} {
        return "$lead gave no delay figures."
    }
    return [format "%s run from %.1f ps (%s, %s) to %.1f ps (%s, %s)." $lead {*}$fastest {*}$slowest]
}

# Pick a run's jobs on one netlist
proc jobs_on {run netlist} {
    lmap job [columns $run] {
        if {[lindex $job 1] ne $netlist} continue
        set job
    }
}

# List failures of some jobs
proc failures_of {jobs} {
    global results
    set lines {}
    foreach job $jobs {
        lassign $job - netlist corner
        foreach failure [dict get $results($job) failures] {
            lappend lines "- [label $netlist $corner]: $failure"
        }
    }
    return $lines
}

# Tabulate the slowest arcs
# Each corner's slowest arc as extracted beside the schematic's, with their ratio.
proc slowest_table {run} {
    global corners results
    set lines {
        "| corner | slowest arc, extracted | delay (ps) | slowest arc, schematic | schematic delay (ps) | extracted / schematic |"
        "|---|---|---|---|---|---|"
    }
    foreach corner $corners {
        set extracted [mutrim::spice::greatest [delays [list $run extracted $corner]]]
        set schematic [mutrim::spice::greatest [delays [list $run schematic $corner]]]
        set row "| [dict get $corner name] |"
        foreach item [list $extracted $schematic] {
            if {$item eq ""} {
                append row " none | missing |"
            } else {
                append row " [lindex $item 1] | [format %.1f [lindex $item 0]] |"
            }
        }
        if {$extracted ne "" && $schematic ne "" && [lindex $schematic 0] > 0} {
            append row [format " %.2f |" [expr {double([lindex $extracted 0]) / [lindex $schematic 0]}]]
        } else {
            append row " none |"
        }
        lappend lines $row
    }
    return [join $lines \n]
}

# Summarise a cell run
proc summary {run} {
    set lines [failures_of [columns $run]]
    set text {}
    if {[llength $lines] == 0} {
        lappend text "$run passes every check at every corner, as extracted and as its schematic."
    } else {
        lappend text "$run fails [llength $lines] checks:\n\n[join $lines \n]\n"
    }
    lappend text [range_text "As extracted, its arc delays" [jobs_on $run extracted]]
    lappend text [range_text "On the schematic, its arc delays (schematic figures)" [jobs_on $run schematic]]
    return [join $text " "]
}

# List a study run's misses
# These are the figures that would fail by the cell's own conditions.
proc study_misses {run} {
    global results
    set lines {}
    foreach job [columns $run] {
        lassign $job - netlist corner
        set result $results($job)
        dict for {name verdict} [dict get $result verdicts] {
            if {$verdict eq "fail"} {
                set value [dict get $result values $name]
                lappend lines "- [label $netlist $corner]: $name = [show $name $value]"
            }
        }
    }
    return $lines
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
    set errors [failures_of [columns $run]]
    if {[llength $errors] > 0} {
        lappend text "The study itself did not run cleanly:\n\n[join $errors \n]\n"
    }
    return $text
}

# Summarise the hold study
proc study_summary {run} {
    global results
    set items {}
    foreach job [columns $run] {
        lassign $job - netlist corner
        dict for {name value} [dict get $results($job) values] {
            if {[string match c2_hold_dip_*_v $name]} {
                lappend items [list $value $name $corner]
            }
        }
    }
    set worst [mutrim::spice::greatest $items]
    set text {}
    if {$worst eq ""} {
        lappend text "The study gave no dip figures."
    } else {
        lassign $worst value name corner
        set vdd [dict get $corner vdd]
        set state [expr {$value <= $mutrim::spice::rail_fraction * $vdd ? "within" : "beyond"}]
        lappend text [format "Under the slow edges, the plan's form moved Y by at most %.4f V (%s, %s), %s 10 %% of the supply there (schematic figures)." \
            $value $name [label schematic $corner] $state]
    }
    lappend text {*}[study_verdict $run "With 50 ps edges it" "With 50 ps edges, judged by the cell's own conditions, it"]
    return [join $text " "]
}

# Summarise a form of the study
proc form_summary {run} {
    set text [list [range_text "Its arc delays (schematic figures)" [columns $run]]]
    lappend text {*}[study_verdict $run "It" "Judged by mu_c2_1's own conditions, it"]
    return [join $text " "]
}

# Summarise the swap study
proc swap_summary {run} {
    global runs results
    set text {}
    foreach name [dict get $runs $run stale] {
        set shown {}
        foreach job [columns $run] {
            lassign $job - netlist corner
            set value [expr {[dict exists $results($job) values $name] ? [dict get $results($job) values $name] : ""}]
            lappend shown "[show $name $value] V at [label $netlist $corner]"
        }
        lappend text "With C and P swapped, $name is [join $shown {, }] (schematic figures)."
    }
    lappend text {*}[study_verdict $run "With C and P swapped it" "Judged by mu_cplat_1's own conditions, with C and P swapped it"]
    return [join $text " "]
}

# Stop here when sourced
# tests/bench.test sources this file for its tables and checks.
if {[info script] ne $::argv0} {
    return
}

# Read the options
set usage "usage: tclsh benches/cells/run.tcl ?-jobs N? ?-extracted DIR? ?-corners NAME,NAME? ?-report PATH? ?-runs DIR?"
if {[catch {
    mutrim::spice::read_options $argv $usage [dict create -jobs $job_count \
        -extracted $extracted_dir -corners $corner_list -report $report_path -runs $runs_dir]
} options]} {
    stop $options
}
set job_count [dict get $options -jobs]
set extracted_dir [dict get $options -extracted]
set corner_list [dict get $options -corners]
set report_path [dict get $options -report]
set runs_dir [dict get $options -runs]

# Find ngspice and the models
if {[catch {mutrim::spice::tools} tools]} {
    stop $tools
}

# Read the corners
if {[catch {
    set corners [mutrim::spice::read_corners [file join $root signoff mutrim.limits.toml]]
    if {[llength $corner_list] > 0} {
        set corners [mutrim::spice::pick_corners $corners $corner_list]
    }
} message]} {
    stop $message
}

# Check the decks and netlists
if {![file isdirectory $extracted_dir]} {
    stop "[mutrim::spice::shown $::root $extracted_dir] is missing: `make extract` writes build/extracted (after `make build`)"
}
foreach {run spec} $runs {
    set deck [file join $bench_dir [dict get $spec deck]]
    if {![file readable $deck]} {
        stop "cannot read $deck"
    }
    foreach netlist $netlists([dict get $spec kind]) {
        check_netlist $run $netlist
    }
}

# Run every deck, netlist and corner
set all_jobs {}
foreach {run spec} $runs {
    foreach netlist $netlists([dict get $spec kind]) {
        foreach corner $corners {
            lappend all_jobs [list $run $netlist $corner]
        }
    }
}
set job_count [expr {min($job_count, [llength $all_jobs])}]
puts "cell bench: [llength $all_jobs] runs of [dict get $tools version], $job_count at once, in [mutrim::spice::shown $::root $runs_dir]"
puts "cell bench: extracted netlists from [mutrim::spice::shown $::root $extracted_dir], schematics from build/cells"
set begin [clock milliseconds]
if {[catch {run_all $all_jobs $job_count} message]} {
    stop $message
}
set elapsed [expr {([clock milliseconds] - $begin) / 1000.0}]

# Write the report
set failed 0
foreach job $all_jobs {
    if {[llength [dict get $results($job) failures]] > 0} {
        set failed 1
    }
}
set verdict [expr {$failed ? "Some checks fail. The lists below name them." : "Every check passes."}]
set corner_names [lmap corner $corners {dict get $corner name}]
set cell_runs [dict keys [dict filter $runs script {run spec} {expr {[dict get $spec kind] eq "cell"}}]]
file mkdir [file dirname $report_path]
set handle [open $report_path.new w]
puts $handle "# Cell bench of [join $cell_runs {, }]

This report is generated by benches/cells/run.tcl. Do not edit it: run the bench again.

## The bench

The bench drives each cell, at its start widths, with fixed PWL inputs. Edges ramp over 50 ps
from 20 to 80 %, events are 6 ns apart, and each output drives 5 fF. Each deck runs once at each
corner with the kit's models (the `.lib` section of the corner's process in
\$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice). The decks and their event tables are
[join [lmap cell $cell_runs {set deck benches/cells/[dict get $runs $cell deck]}] {, }].

Each cell runs on two netlists, and both must pass every check:

| netlist | source | column |
|---|---|---|
| extracted | [mutrim::spice::shown $::root $extracted_dir]/CELL.spice, written by `make extract` (`signoff extract`) from the layout | the corner's name. These are the cell's figures |
| schematic | build/cells/CELL.spice, written by tcl/schematic.tcl. It has no diffusion geometry and no wiring | the corner's name and `schematic`. These are schematic figures |

Corners: [join $corner_names {, }].

| figure | what it is |
|---|---|
| *_delay_*_ps | the input's 50 % crossing to the output's, crossings counted from time zero. The last letter of a cplat_delay names the latch that passes D, U or L |
| *_level_*_v | the output 3 ns after a switching event |
| c2_hold_*_v, c2b_hold_*_v | Y 3 ns after one input moved alone, so the C-element must hold |
| c2_hold_dip_*_v, c2b_hold_dip_*_v | the farthest Y moves towards the other rail while one input moves alone with a 1.5 ns edge (20 to 80 %) |
| cplat_hold_*_v | Q 3 ns after a capture on C, or after D moved while the latch that Q shows holds |
| vdd_v, temp_c, step_ps | the supply and temperature as simulated, and the event spacing |

A delay that is negative or longer than a step means that Y switched early or not at all.
For mu_c2_1 that is the check that Y rises only after both inputs rose and falls only after
both fell. For mu_c2b_1 it is the check that Y copies A only once A differs from B.

The study runs put two other forms of the C-element through the mu_c2_1 deck. They exist
only as schematics, so all their figures are schematic figures. Their figures are not pass
conditions. A study fails only if it cannot give its dips, or if its supply or temperature
is wrong. A third study runs mu_cplat_1's schematic with C and P swapped at the instance.
It fails unless it shows a stale value where the cell must hold the captured one.

## The run

| item | value |
|---|---|
| date | [clock format [clock seconds] -format {%Y-%m-%d %H:%M UTC} -gmt 1] |
| simulator | [dict get $tools version], batch mode, one thread a run |
| command | `$command_line` |
| extracted netlists | [join [lmap cell $cell_runs {netlist_date $cell extracted}] {, }] |
| schematics | [join [lmap cell $cell_runs {netlist_date $cell schematic}] {, }] |
| runs | [llength $all_jobs], $job_count at once, each in [mutrim::spice::shown $::root $runs_dir]/RUN/NETLIST/CORNER |
| wall time | [format %.0f $elapsed] s |
| result | $verdict |

You repeat the whole bench with the command above. Each run folder holds its deck, its
netlist, the include bench.inc and a .spiceinit, and `ngspice -b DECK` in that folder repeats
that one run. ngspice.log there holds its output.

## mu_c2_1

[summary mu_c2_1]

[slowest_table mu_c2_1]

[table mu_c2_1]

## mu_c2b_1

[summary mu_c2b_1]

[slowest_table mu_c2b_1]

[table mu_c2b_1]

## mu_exor2_1

[summary mu_exor2_1]

[slowest_table mu_exor2_1]

[table mu_exor2_1]

## mu_cplat_1

[summary mu_cplat_1]

[slowest_table mu_cplat_1]

[table mu_cplat_1]

## Study: the plan's first form of the C-element

The plan's first form copies A onto its storage node through a transmission gate enabled by
A XNOR B and holds with a weak keeper (benches/cells/plan_c2.spice, every device 0.42 um
wide, keeper L = 1 um).

[study_summary plan_c2]

[table plan_c2]

## Study: the first drawing of mu_c2_1

The first drawing of mu_c2_1 selected NAND(A, B) or NOR(A, B) by its state, with the
transmission gates driven by Y and by the stored node X itself
(benches/cells/c2_state_select.spice). X then falls and rises through a device whose gate
is its own drain. mu_c2_1 is now drawn in the input-selected form, at the same start
widths. This study keeps the first form's figures for comparison.

[form_summary c2_state_select]

[table c2_state_select]

## Study: mu_cplat_1 with C and P swapped

The deck of mu_cplat_1 runs its schematic with the bench's C on the cell's P and the bench's
P on the cell's C. A capture event then selects the other latch for Q instead of closing
the latch that Q shows, so Q shows that latch's old value. The study passes only if
[join [dict get $runs cplat_swapped stale] {, }] misses the cell's condition at every corner.

[swap_summary cplat_swapped]

[table cplat_swapped]"
close $handle
file rename -force $report_path.new $report_path

puts [format "cell bench: %s in %.0f s, report in %s" \
    [expr {$failed ? "FAILED" : "passed"}] $elapsed [mutrim::spice::shown $::root $report_path]]
exit $failed
