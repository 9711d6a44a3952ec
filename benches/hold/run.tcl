# Long-hold runner

set bench_dir [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $bench_dir]]
source [file join $root tcl spice.tcl]
set command_line [join [concat tclsh benches/hold/run.tcl $argv]]

# Set the hold
# The decks hold for 1 ms after the edge, at the two corners of the plan.
set hold_us 1000.0
set hold_corners {ss_100C_1v60 sf_025C_1v80}
set ports {A B VGND VNB VPB VPWR Y}

# Name the hold states of each state-holding cell
# A state gives y_set, the Y that the cell's deck sets first, the inputs a and b in the hold,
# and the rail of each node then. For mu_c2_1, Y = !X, ND = NAND(A, Y), NR = NOR(A, Y), and
# B selects NR (B = 1) or ND (B = 0) onto X. mu_c2b_1 has the same nodes, and its B selects
# ND (B = 1) or NR (B = 0), so it holds while A = B.
#
# A cell whose deck takes other parameters names them (params), with its ports (ports) and
# the labels of the state's levels (shown). mu_cplat_1 closes latch U with C = 1 and latch L
# with C = 0 on d_set, then moves D to the other level. In each latch, XB = !X and XF = !XB,
# the open latch follows D, M = P ? LB : UB and Q = !M. Each latch holds 0 and 1 under both
# levels of P, so Q shows the held latch in half the states and the open one in the rest.
set cells {
    mu_c2_1 {
        deck mu_c2_1.sp
        nodes {X ND NR Y}
        states {
            a1b0y0 {y_set 0 a 1 b 0 rails {X 1 ND 1 NR 0 Y 0}}
            a0b1y0 {y_set 0 a 0 b 1 rails {X 1 ND 1 NR 1 Y 0}}
            a1b0y1 {y_set 1 a 1 b 0 rails {X 0 ND 0 NR 0 Y 1}}
            a0b1y1 {y_set 1 a 0 b 1 rails {X 0 ND 1 NR 0 Y 1}}
        }
    }
    mu_c2b_1 {
        deck mu_c2b_1.sp
        nodes {X ND NR Y}
        states {
            a0b0y0 {y_set 0 a 0 b 0 rails {X 1 ND 1 NR 1 Y 0}}
            a1b1y0 {y_set 0 a 1 b 1 rails {X 1 ND 1 NR 0 Y 0}}
            a0b0y1 {y_set 1 a 0 b 0 rails {X 0 ND 1 NR 0 Y 1}}
            a1b1y1 {y_set 1 a 1 b 1 rails {X 0 ND 0 NR 0 Y 1}}
        }
    }
    mu_cplat_1 {
        deck mu_cplat_1.sp
        ports {C D P VGND VNB VPB VPWR Cd Pd Q}
        params {c_hold d_set p_hold}
        shown {c_hold C p_hold P d_set {D captured}}
        nodes {U UB UF L LB LF M Q}
        states {
            u0p0 {c_hold 1 d_set 0 p_hold 0 rails {U 0 UB 1 UF 0 L 1 LB 0 LF 1 M 1 Q 0}}
            u0p1 {c_hold 1 d_set 0 p_hold 1 rails {U 0 UB 1 UF 0 L 1 LB 0 LF 1 M 0 Q 1}}
            u1p0 {c_hold 1 d_set 1 p_hold 0 rails {U 1 UB 0 UF 1 L 0 LB 1 LF 0 M 0 Q 1}}
            u1p1 {c_hold 1 d_set 1 p_hold 1 rails {U 1 UB 0 UF 1 L 0 LB 1 LF 0 M 1 Q 0}}
            l0p0 {c_hold 0 d_set 0 p_hold 0 rails {U 1 UB 0 UF 1 L 0 LB 1 LF 0 M 0 Q 1}}
            l0p1 {c_hold 0 d_set 0 p_hold 1 rails {U 1 UB 0 UF 1 L 0 LB 1 LF 0 M 1 Q 0}}
            l1p0 {c_hold 0 d_set 1 p_hold 0 rails {U 0 UB 1 UF 0 L 1 LB 0 LF 1 M 1 Q 0}}
            l1p1 {c_hold 0 d_set 1 p_hold 1 rails {U 0 UB 1 UF 0 L 1 LB 0 LF 1 M 0 Q 1}}
        }
    }
}

# Name the cells that hold no state
# Every cell of cells/ must be in one of the two tables.
set stateless {
    mu_exor2_1 "every node is driven from A, B or the rails in every input state"
    mu_gdimux2_1 "Y is connected to A through MPA while S = 0 and to B through MNB while S = 1, so no node keeps a level of its own"
}

# Set the defaults
set netlist extracted
set job_count 0
set extracted_dir [file join $root build extracted]
set default_extracted_dir $extracted_dir
set corner_list $hold_corners
set report_path ""
set runs_dir ""

# Stop with an error
proc stop {message} {
    puts stderr "run.tcl: Error: $message"
    exit 1
}

# Label a corner's column
# Every schematic figure is labelled as one.
proc label {corner} {
    global netlist
    set name [dict get $corner name]
    return [expr {$netlist eq "extracted" ? $name : "$name schematic"}]
}

# Describe a state
proc state_text {cell state} {
    global cells
    set spec [dict get $cells $cell states $state]
    if {[dict exists $cells $cell shown]} {
        return [join [lmap {key label} [dict get $cells $cell shown] {
            string cat $label " = " [dict get $spec $key]
        }] ", "]
    }
    return "A = [dict get $spec a], B = [dict get $spec b], Y = [dict get $spec y_set]"
}

# List a state's figures
# Pairs of name and rule: the bench figures, then each node's least and greatest value,
# judged against the node's rail.
proc figures_of {cell state} {
    global cells
    set pairs {vdd_v supply temp_c temperature hold_us length}
    set rails [dict get $cells $cell states $state rails]
    foreach node [dict get $cells $cell nodes] {
        set rule [expr {[dict get $rails $node] ? "high" : "low"}]
        set name [string tolower $node]
        lappend pairs ${name}_min_v $rule ${name}_max_v $rule
    }
    return $pairs
}

# Find a node's figures
# Returns the node of a figure NODE_min_v or NODE_max_v, or the empty string.
proc node_of {cell figure} {
    global cells
    foreach node [dict get $cells $cell nodes] {
        if {$figure in [list [string tolower $node]_min_v [string tolower $node]_max_v]} {
            return $node
        }
    }
    return ""
}

# Measure a node figure's excursion
# The distance from the node's rail in volts.
proc excursion {rule value vdd} {
    if {$rule eq "high"} {
        return [expr {abs($vdd - $value)}]
    }
    return [expr {abs($value)}]
}

# Parse and judge one run
# A node figure past its limit fails naming the node, its rail and its state.
proc judge_run {job status text} {
    global hold_us
    lassign $job cell state corner
    set context [dict merge $corner [dict create hold_us $hold_us]]
    set pairs [figures_of $cell $state]
    set result [mutrim::spice::judge_log $text $status $pairs $context]
    set failures [dict get $result errors]
    foreach {name rule} $pairs {
        if {![dict exists $result problems $name]} {
            continue
        }
        set problem [dict get $result problems $name]
        set node [node_of $cell $name]
        if {$node ne "" && [dict get $result verdicts $name] eq "fail"} {
            set rail [expr {$rule eq "high" ? "vdd" : "0 V"}]
            set problem "$node leaves its rail ($rail) in the hold [state_text $cell $state]: $problem"
        }
        lappend failures $problem
    }
    dict set result failures $failures
    return $result
}

# Find the worst excursion of a node
# Over the given jobs, the greatest distance of the node from its rail. Returns a list of
# the excursion, the figure's name and the job, or the empty list if no figure is a number.
proc worst_excursion {jobs node} {
    global results
    set items {}
    foreach job $jobs {
        lassign $job cell state corner
        set result $results($job)
        foreach {name rule} [figures_of $cell $state] {
            if {[node_of $cell $name] ne $node || ![dict exists $result values $name]} {
                continue
            }
            set value [dict get $result values $name]
            if {[mutrim::spice::is_number $value]} {
                lappend items [list [excursion $rule $value [dict get $corner vdd]] $name $job]
            }
        }
    }
    return [mutrim::spice::greatest $items]
}

# Check the netlists
# A missing netlist fails naming the command that writes it. An extracted netlist in
# build/extracted that is older than the layout it came from is stale and fails too.
proc check_netlist {cell} {
    global root netlist ports extracted_dir default_extracted_dir cells
    set cell_ports $ports
    if {[dict exists $cells $cell ports]} {
        set cell_ports [dict get $cells $cell ports]
    }
    if {$netlist eq "extracted"} {
        set path [file join $extracted_dir $cell.spice]
        if {![file exists $path]} {
            stop "[mutrim::spice::shown $::root $path] is missing: `make extract` writes it (after `make build`)"
        }
        set layout [file join $root build mag $cell.mag]
        if {$extracted_dir eq $default_extracted_dir && [file exists $layout]
                && [file mtime $layout] > [file mtime $path]} {
            stop "[mutrim::spice::shown $::root $path] is older than [mutrim::spice::shown $::root $layout]: run `make extract`"
        }
    } else {
        set path [file join $root build cells $cell.spice]
        if {![file exists $path]} {
            stop "[mutrim::spice::shown $::root $path] is missing: `tclsh tcl/schematic.tcl $cell` writes it"
        }
    }
    if {[catch {mutrim::spice::check_ports $path $cell $cell_ports} message]} {
        stop $message
    }
    return $path
}

# Prepare one run folder
# Each folder gets copies of the deck and the netlist, the include bench.inc and a
# .spiceinit, so that `ngspice -b DECK` repeats the run there.
proc prepare {job} {
    global bench_dir cells runs_dir tools netlist netlist_path
    lassign $job cell state corner
    set spec [dict get $cells $cell]
    set values [dict get $spec states $state]
    set name [dict get $corner name]
    set folder [file join $runs_dir $cell $state $name]
    mutrim::spice::make_folder $folder benches/hold/run.tcl
    file copy [file join $bench_dir [dict get $spec deck]] $folder
    file copy $netlist_path($cell) $folder

    set handle [open [file join $folder bench.inc] w]
    puts $handle "* $cell, $netlist netlist, hold $state at $name, written by benches/hold/run.tcl"
    puts $handle ".lib \"[dict get $tools models]\" [dict get $corner process]"
    puts $handle ".param vdd=[dict get $corner vdd]"
    puts $handle ".temp [dict get $corner temp]"
    puts $handle ".include \"[file tail $netlist_path($cell)]\""
    if {[dict exists $spec params]} {
        puts $handle ".param [join [lmap key [dict get $spec params] {string cat $key = [dict get $values $key]}]]"
    } else {
        puts $handle ".param y_set=[dict get $values y_set] a_hold=[dict get $values a] b_hold=[dict get $values b]"
    }
    close $handle
    return [dict create key $job folder $folder deck [dict get $spec deck]]
}

# Record a finished run
proc finished {job status text seconds} {
    global results seconds_of finished_count total
    set results($job) [judge_run $job $status $text]
    set seconds_of($job) $seconds
    incr finished_count
    lassign $job cell state corner
    set failures [dict get $results($job) failures]
    set verdict [expr {[llength $failures] == 0 ? "pass" : "[llength $failures] failed"}]
    puts [format {[%d/%d] %s, hold %s, at %s: %s (%.1f s)} $finished_count $total $cell $state \
        [label $corner] $verdict $seconds]
    foreach failure $failures {
        puts "    $failure"
    }
}

# Date a cell's netlist
proc netlist_date {cell} {
    global netlist_path
    set path $netlist_path($cell)
    return "[mutrim::spice::shown $::root $path] of [clock format [file mtime $path] -format {%Y-%m-%d %H:%M UTC} -gmt 1]"
}

# Tabulate the worst excursions
# For each node and corner, the farthest any hold took it from its rail.
proc worst_table {} {
    global cells corners all_jobs
    set lines {}
    foreach {cell spec} $cells {
        set header "| $cell node |"
        set rule_line "|---|"
        foreach corner $corners {
            append header " [label $corner] |"
            append rule_line "---|"
        }
        lappend lines $header $rule_line
        foreach node [dict get $spec nodes] {
            set row "| $node |"
            foreach corner $corners {
                set jobs [lmap job $all_jobs {
                    if {[lindex $job 0] ne $cell || [lindex $job 2] ne $corner} continue
                    set job
                }]
                set worst [worst_excursion $jobs $node]
                if {$worst eq ""} {
                    append row " missing |"
                    continue
                }
                lassign $worst value name job
                set percent [expr {100.0 * $value / [dict get $corner vdd]}]
                append row [format " %.1f mV (%.2f %%), %s, %s |" [expr {$value * 1000}] \
                    $percent $name [lindex $job 1]]
            }
            lappend lines $row
        }
        lappend lines ""
    }
    return [join [lrange $lines 0 end-1] \n]
}

# Tabulate one state
proc state_table {cell state} {
    global corners results hold_us
    set header "| figure | pass if |"
    set rule_line "|---|---|"
    foreach corner $corners {
        append header " [label $corner] |"
        append rule_line "---|"
    }
    set lines [list $header $rule_line]
    set context [dict create vdd 0 temp 0 hold_us $hold_us]
    foreach {name rule} [figures_of $cell $state] {
        set row "| $name | [mutrim::spice::rule_text $rule $context] |"
        foreach corner $corners {
            set result $results([list $cell $state $corner])
            set value [expr {[dict exists $result values $name] ? [dict get $result values $name] : ""}]
            set digits [expr {$name eq "hold_us" ? 3 : 4}]
            append row " [mutrim::spice::marked $result $name [mutrim::spice::show $value $digits]] |"
        }
        lappend lines $row
    }
    return [join $lines \n]
}

# Tabulate the states and their rails
proc rails_table {cell} {
    global cells
    set nodes [dict get $cells $cell nodes]
    set keys {a b y_set}
    set labels {A B {Y, set first}}
    if {[dict exists $cells $cell shown]} {
        set keys [lmap {key label} [dict get $cells $cell shown] {set key}]
        set labels [lmap {key label} [dict get $cells $cell shown] {set label}]
    }
    set lines [list "| $cell state | [join $labels { | }] | [join $nodes { | }] |"]
    lappend lines "|---|[string repeat ---| [llength $keys]][string repeat ---| [llength $nodes]]"
    dict for {state spec} [dict get $cells $cell states] {
        set row "| $state | [join [lmap key $keys {dict get $spec $key}] { | }] |"
        foreach node $nodes {
            append row " [expr {[dict get $spec rails $node] ? "vdd" : "0 V"}] |"
        }
        lappend lines $row
    }
    return [join $lines \n]
}

# List every failure
proc failure_lines {} {
    global all_jobs results
    set lines {}
    foreach job $all_jobs {
        lassign $job cell state corner
        foreach failure [dict get $results($job) failures] {
            lappend lines "- $cell, $state, [label $corner]: $failure"
        }
    }
    return $lines
}

# Stop here when sourced
# tests/hold.test sources this file for its tables and checks.
if {[info script] ne $::argv0} {
    return
}

# Read the options
set usage "usage: tclsh benches/hold/run.tcl ?-netlist extracted|schematic? ?-cells NAME,NAME? ?-extracted DIR? ?-corners NAME,NAME? ?-report PATH? ?-runs DIR? ?-jobs N?"
if {[catch {
    mutrim::spice::read_options $argv $usage [dict create -netlist $netlist -cells "" -jobs $job_count \
        -extracted $extracted_dir -corners $corner_list -report $report_path -runs $runs_dir]
} options]} {
    stop $options
}
set netlist [dict get $options -netlist]
if {$netlist ni {extracted schematic}} {
    stop "-netlist is extracted or schematic, not '$netlist'"
}
set job_count [dict get $options -jobs]

# Keep the named cells
if {[dict get $options -cells] ne ""} {
    set cell_list [split [dict get $options -cells] ,]
    foreach cell $cell_list {
        if {![dict exists $cells $cell]} {
            stop "-cells names $cell, which has no hold states"
        }
    }
    set chosen_cells [dict filter $cells script {cell spec} {expr {$cell in $cell_list}}]
} else {
    set chosen_cells $cells
}
set extracted_dir [dict get $options -extracted]
set corner_list [dict get $options -corners]
set report_path [dict get $options -report]
set runs_dir [dict get $options -runs]
if {$report_path eq ""} {
    set report_name [expr {$netlist eq "extracted" ? "long_hold.md" : "long_hold_schematic.md"}]
    set report_path [file join $root reports $report_name]
}
if {$runs_dir eq ""} {
    set runs_dir [file join $root build hold $netlist]
}

# Find ngspice and the models
if {[catch {mutrim::spice::tools} tools]} {
    stop $tools
}

# Read the corners
if {[catch {
    set corners [mutrim::spice::pick_corners \
        [mutrim::spice::read_corners [file join $root signoff mutrim.limits.toml]] $corner_list]
} message]} {
    stop $message
}

# Check that every cell is listed
foreach path [lsort [glob -nocomplain -directory [file join $root cells] *.spice]] {
    set cell [file rootname [file tail $path]]
    if {![dict exists $cells $cell] && ![dict exists $stateless $cell]} {
        stop "cell $cell is neither in the table of hold states nor in the list of cells that hold no state"
    }
}

# Check the decks and netlists
set cells $chosen_cells
foreach {cell spec} $cells {
    set deck [file join $bench_dir [dict get $spec deck]]
    if {![file readable $deck]} {
        stop "cannot read $deck"
    }
    set netlist_path($cell) [check_netlist $cell]
}

# Run every cell, state and corner
set all_jobs {}
foreach {cell spec} $cells {
    foreach state [dict keys [dict get $spec states]] {
        foreach corner $corners {
            lappend all_jobs [list $cell $state $corner]
        }
    }
}
set total [llength $all_jobs]
set finished_count 0
set job_count [expr {min($job_count, $total)}]
puts "long hold: $total runs of [dict get $tools version], $job_count at once, in [mutrim::spice::shown $::root $runs_dir]"
puts "long hold: $netlist netlists from [expr {$netlist eq "extracted" ? [mutrim::spice::shown $::root $extracted_dir] : "build/cells"}]"
set begin [clock milliseconds]
if {[catch {
    set prepared [lmap job $all_jobs {prepare $job}]
    mutrim::spice::run_jobs [dict get $tools ngspice] $prepared $job_count finished
} message]} {
    stop $message
}
set elapsed [expr {([clock milliseconds] - $begin) / 1000.0}]

# Write the report
set failures [failure_lines]
set failed [expr {[llength $failures] > 0}]
if {$failed} {
    set verdict "Some checks fail. The list below names them."
} else {
    set verdict "Every check passes."
}
set slowest_job [lindex [lsort -real -decreasing -stride 2 -index 1 [array get seconds_of]] 0]
set slowest_seconds $seconds_of($slowest_job)
set corner_names [lmap corner $corners {label $corner}]
if {$netlist eq "extracted"} {
    set title "# Long holds of the state-holding cells"
    set source "[mutrim::spice::shown $::root $extracted_dir]/CELL.spice, the netlists that `make extract` (`signoff extract`) writes from the layouts"
} else {
    set title "# Long holds of the state-holding cells, on the schematics"
    set source "build/cells/CELL.spice, the schematics that tcl/schematic.tcl writes. Every figure in this report is a schematic figure, and the cells are judged by the extracted run instead"
}
set stateless_lines [list "| cell | why it holds no state |" "|---|---|"]
dict for {cell reason} $stateless {
    lappend stateless_lines "| $cell | $reason |"
}
file mkdir [file dirname $report_path]
set handle [open $report_path.new w]
puts $handle "$title

This report is generated by benches/hold/run.tcl. Do not edit it: run the bench again.

## The bench

Every state-holding cell must hold each of its hold states for 1 ms at ss_100C_1v60 and
sf_025C_1v80, with every storage node within 10 % of the supply from its rail for the whole
hold (Mutrim architecture, section 1). The bench first sets the inputs so that the cell
switches to the state's Y, then moves one input alone with a 50 ps edge (20 to 80 %) at 7 ns,
and simulates 1 ms more. mu_c2_1 is set with both inputs at that Y, and mu_c2b_1 with A at it
and B at its inverse. Y drives 5 fF. mu_cplat_1 closes one latch on a level of D at 1 ns,
with P held, and moves D to the other level at 7 ns. Q, Cd and Pd each drive 5 fF. Each
node's least and greatest value over the hold window, from 10 ns to the end, must lie within
10 % of the supply from its rail. The decks
are [join [lmap cell [dict keys $cells] {set deck benches/hold/[dict get $cells $cell deck]}] {, }].

The netlists are $source.

[join [lmap cell [dict keys $cells] {rails_table $cell}] \n\n]

| figure | what it is |
|---|---|
| NODE_min_v, NODE_max_v | the node's least and greatest value over the hold window |
| hold_us | the simulated time after the input edge, which must be the 1 ms hold |
| vdd_v, temp_c | the supply and temperature as simulated |

The decks integrate with Gear's method, because the default trapezoidal method rings on
small nodes at the long steps of the hold. The time step is at most 1 us. The input edges are
breakpoints, so ngspice steps finely there by itself. With ND left floating (XMPNY deleted),
100 ns steps moved ND's least value by 0.1 mV at ss_100C_1v60 (run of 2026-12-20 22:53 UTC).

[join $stateless_lines \n]

## The run

| item | value |
|---|---|
| date | [clock format [clock seconds] -format {%Y-%m-%d %H:%M UTC} -gmt 1] |
| simulator | [dict get $tools version], batch mode, one thread a run |
| command | `$command_line` |
| netlists | [join [lmap cell [dict keys $cells] {netlist_date $cell}] {, }] |
| corners | [join $corner_names {, }] |
| runs | $total, $job_count at once, each in [mutrim::spice::shown $::root $runs_dir]/CELL/STATE/CORNER |
| wall time | [format %.0f $elapsed] s, the longest run [format %.1f $slowest_seconds] s |
| result | $verdict |

You repeat the whole check with the command above. Each run folder holds its deck, its
netlist, the include bench.inc and a .spiceinit, and `ngspice -b CELL.sp` in that folder
repeats that one run. ngspice.log there holds its output.
[expr {$failed ? "\nFailures:\n\n[join $failures \n]\n" : ""}]
## Worst excursion of each node

The farthest each node came from its rail in any hold state, in mV and in % of the supply,
with the figure and the state that gave it. The limit is 10 %.

[worst_table]"
foreach {cell spec} $cells {
    foreach state [dict keys [dict get $spec states]] {
        puts $handle "
## $cell, hold $state: [state_text $cell $state]

[state_table $cell $state]"
    }
}
close $handle
file rename -force $report_path.new $report_path

puts [format "long hold: %s in %.0f s, report in %s" \
    [expr {$failed ? "FAILED" : "passed"}] $elapsed [mutrim::spice::shown $::root $report_path]]
exit $failed
