# Long-hold check tests

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set hold_cases [file join $cases hold]
set fault [file join $project_root tests faults c2_no_mpny.patch]

# Stop the runner with an error
proc runner_exit {{status 0}} {
    error "run.tcl stopped with exit status $status"
}

# Load the runner
# run.tcl gets an interpreter of its own, so that its procs and globals stay apart from the
# helpers'. Its exit becomes an error, so that a stop fails a test instead of ending this file.
set hold [interp create]
$hold eval [list set argv {}]
$hold eval [list set argv0 [info script]]
interp hide $hold exit
interp alias $hold exit {} runner_exit
$hold eval [list source [file join $project_root benches hold run.tcl]]

# Read the locked corners
set corners [dict create]
foreach corner [$hold eval [list mutrim::spice::read_corners [file join $project_root signoff mutrim.limits.toml]]] {
    dict set corners [dict get $corner name] $corner
}

# Read the passing log
# The extracted mu_c2_1 in the hold A = 1, B = 0, Y = 0 at ss_100C_1v60 (1.6 V, 100 C): X
# and ND at vdd, NR and Y at 0 V, so both rails are judged at once.
set hold_log [read_text $hold_cases mu_c2_1.a1b0y0.ss_100C_1v60.out]

# Read mu_c2b_1's passing log
# The extracted mu_c2b_1 in the hold A = 1, B = 1, Y = 0 at ss_100C_1v60: X and ND at vdd,
# NR and Y at 0 V.
set c2b_hold_log [read_text $hold_cases mu_c2b_1.a1b1y0.ss_100C_1v60.out]

# Read the passing capture-pass latch log
# The extracted mu_cplat_1 in the hold l1p1 at ss_100C_1v60: latch L holds 1 with C = 0 and
# P = 1, so Q shows it, and latch U follows D = 0.
set cplat_log [read_text $hold_cases mu_cplat_1.l1p1.ss_100C_1v60.out]

# Judge a log as run.tcl does
proc judge {corner_name text {status 0}} {
    global hold corners
    set job [list mu_c2_1 a1b0y0 [dict get $corners $corner_name]]
    return [$hold eval [list judge_run $job $status $text]]
}

# Judge a mu_c2b_1 log as run.tcl does
proc judge_c2b {corner_name text {status 0}} {
    global hold corners
    set job [list mu_c2b_1 a1b1y0 [dict get $corners $corner_name]]
    return [$hold eval [list judge_run $job $status $text]]
}

# Set a figure in a log
# Every whole line that gives the figure is changed; a measure's line that ends in at= is
# no figure line and stays.
proc set_figure {text name value} {
    set pattern [string map [list NAME $name] {^([ \t]*NAME[ \t]*=[ \t]*)[^ \t\n]+[ \t]*$}]
    if {[regsub -all -line $pattern $text "\\1$value" text] == 0} {
        error "the log has no figure $name"
    }
    return $text
}

# Remove a figure from a log
proc drop_figure {text name} {
    set pattern [string map [list NAME $name] {^[ \t]*NAME[ \t]*=[^\n]*\n}]
    if {[regsub -all -line $pattern $text "" text] == 0} {
        error "the log has no figure $name"
    }
    return $text
}

# Judge the passing log with one figure changed
# Returns, for each value, the figure's verdict and every failure of the run.
proc verdicts {figure values} {
    global hold_log
    set outcomes {}
    foreach value $values {
        set result [judge ss_100C_1v60 [set_figure $hold_log $figure $value]]
        lappend outcomes [dict get $result verdicts $figure] [dict get $result failures]
    }
    return $outcomes
}

# Judge mu_c2b_1's passing log with one figure changed
proc c2b_verdicts {figure values} {
    global c2b_hold_log
    set outcomes {}
    foreach value $values {
        set result [judge_c2b ss_100C_1v60 [set_figure $c2b_hold_log $figure $value]]
        lappend outcomes [dict get $result verdicts $figure] [dict get $result failures]
    }
    return $outcomes
}

check hold-log-passes "the unedited log passes at ss_100C_1v60, and its supply and temperature fail at sf_025C_1v80" -body {
    set at_ss [judge ss_100C_1v60 $hold_log]
    set at_sf [judge sf_025C_1v80 $hold_log]
    list [dict get $at_ss failures] [dict get $at_sf verdicts vdd_v] [dict get $at_sf verdicts temp_c]
} -result {{} fail fail}

check hold-limit-high-under "a node at vdd passes at 1.441 V and fails at 1.439 V, naming X (90 % of 1.6 V is 1.44 V)" -body {
    verdicts x_min_v {1.441 1.439}
} -result {pass {} fail {{X leaves its rail (vdd) in the hold A = 1, B = 0, Y = 0: x_min_v = 1.439, needs within 10 % of the supply from vdd}}}

check hold-limit-high-over "a node at vdd passes at 1.759 V and fails at 1.761 V, naming ND (110 % of 1.6 V is 1.76 V)" -body {
    verdicts nd_max_v {1.759 1.761}
} -result {pass {} fail {{ND leaves its rail (vdd) in the hold A = 1, B = 0, Y = 0: nd_max_v = 1.761, needs within 10 % of the supply from vdd}}}

check hold-limit-low-over "a node at 0 V passes at 0.159 V and fails at 0.161 V, naming NR" -body {
    verdicts nr_max_v {0.159 0.161}
} -result {pass {} fail {{NR leaves its rail (0 V) in the hold A = 1, B = 0, Y = 0: nr_max_v = 0.161, needs within 10 % of the supply from 0 V}}}

check hold-limit-low-under "a node at 0 V passes at -0.159 V and fails at -0.161 V, naming Y" -body {
    verdicts y_min_v {-0.159 -0.161}
} -result {pass {} fail {{Y leaves its rail (0 V) in the hold A = 1, B = 0, Y = 0: y_min_v = -0.161, needs within 10 % of the supply from 0 V}}}

check hold-limit-length "a hold passes 0.0009 us from 1000 us and fails 0.0011 us from it, on either side" -body {
    verdicts hold_us {1000.0009 1000.0011 999.9991 999.9989}
} -result {pass {} fail {{hold_us = 1000.0011, needs the hold, 1000 us, within 0.001 us}} pass {} fail {{hold_us = 999.9989, needs the hold, 1000 us, within 0.001 us}}}

check hold-log-missing "a log without nd_min_v fails naming it" -body {
    dict get [judge ss_100C_1v60 [drop_figure $hold_log nd_min_v]] failures
} -result {{nd_min_v is missing}}

check hold-log-garbled "a node figure given as nan, and one with no value, fail naming them" -body {
    set text [set_figure [set_figure $hold_log x_max_v nan] nr_min_v ""]
    dict get [judge ss_100C_1v60 $text] failures
} -result {{x_max_v is not a number: 'nan'} {nr_min_v is not a number: ''}}

check hold-log-error "a log whose figures all pass but which holds an Error line fails quoting the line" -body {
    set text [string map [list "ngspice-45 done" "Error: no such vector xdut.nd\nngspice-45 done"] $hold_log]
    dict get [judge ss_100C_1v60 $text] failures
} -result {{ngspice printed: Error: no such vector xdut.nd}}

check hold-log-status "a whole log from an ngspice that exited with an error fails" -body {
    dict get [judge ss_100C_1v60 $hold_log 1] failures
} -result {{ngspice exited with an error}}

check hold-log-empty "an empty log fails naming each of the 11 figures as missing" -body {
    set failures [dict get [judge ss_100C_1v60 ""] failures]
    list [llength $failures] [llength [lsearch -all -glob $failures "* is missing"]]
} -result {11 11}

check hold-states "the four hold states are those with A != B at both Y, and their rails follow from Y = !X, ND = NAND(A, Y), NR = NOR(A, Y)" -body {
    set wrong {}
    set seen {}
    dict for {state spec} [$hold eval {dict get $cells mu_c2_1 states}] {
        set a [dict get $spec a]
        set b [dict get $spec b]
        set y [dict get $spec y_set]
        lappend seen [list $a $b $y]
        set expected [dict create X [expr {!$y}] ND [expr {!($a && $y)}] NR [expr {!($a || $y)}] Y $y]
        if {$a == $b || [dict get $spec rails] ne $expected} {
            lappend wrong $state
        }
    }
    list [lsort $seen] $wrong
} -result {{{0 1 0} {0 1 1} {1 0 0} {1 0 1}} {}}

check hold-c2b-log-passes "the unedited mu_c2b_1 log passes at ss_100C_1v60, and its supply and temperature fail at sf_025C_1v80" -body {
    set at_ss [judge_c2b ss_100C_1v60 $c2b_hold_log]
    set at_sf [judge_c2b sf_025C_1v80 $c2b_hold_log]
    list [dict get $at_ss failures] [dict get $at_sf verdicts vdd_v] [dict get $at_sf verdicts temp_c]
} -result {{} fail fail}

check hold-c2b-limit-high "a node of mu_c2b_1 at vdd passes at 1.441 V and fails at 1.439 V, naming ND and the hold A = 1, B = 1" -body {
    c2b_verdicts nd_min_v {1.441 1.439}
} -result {pass {} fail {{ND leaves its rail (vdd) in the hold A = 1, B = 1, Y = 0: nd_min_v = 1.439, needs within 10 % of the supply from vdd}}}

check hold-c2b-limit-high-over "a node of mu_c2b_1 at vdd passes at 1.759 V and fails at 1.761 V, naming X" -body {
    c2b_verdicts x_max_v {1.759 1.761}
} -result {pass {} fail {{X leaves its rail (vdd) in the hold A = 1, B = 1, Y = 0: x_max_v = 1.761, needs within 10 % of the supply from vdd}}}

check hold-c2b-limit-low "a node of mu_c2b_1 at 0 V passes at 0.159 V and fails at 0.161 V, naming NR" -body {
    c2b_verdicts nr_max_v {0.159 0.161}
} -result {pass {} fail {{NR leaves its rail (0 V) in the hold A = 1, B = 1, Y = 0: nr_max_v = 0.161, needs within 10 % of the supply from 0 V}}}

check hold-c2b-limit-low-under "a node of mu_c2b_1 at 0 V passes at -0.159 V and fails at -0.161 V, naming Y" -body {
    c2b_verdicts y_min_v {-0.159 -0.161}
} -result {pass {} fail {{Y leaves its rail (0 V) in the hold A = 1, B = 1, Y = 0: y_min_v = -0.161, needs within 10 % of the supply from 0 V}}}

check hold-c2b-log-missing "a mu_c2b_1 log without x_min_v fails naming it" -body {
    dict get [judge_c2b ss_100C_1v60 [drop_figure $c2b_hold_log x_min_v]] failures
} -result {{x_min_v is missing}}

check hold-c2b-log-garbled "a mu_c2b_1 node figure given as nan, and one with no value, fail naming them" -body {
    set text [set_figure [set_figure $c2b_hold_log nd_max_v nan] y_max_v ""]
    dict get [judge_c2b ss_100C_1v60 $text] failures
} -result {{nd_max_v is not a number: 'nan'} {y_max_v is not a number: ''}}

check hold-c2b-states "mu_c2b_1's four hold states are those with A = B at both Y, each one input's move from its copy state A = Y, B = !Y, and their rails follow from Y = !X, ND = NAND(A, Y), NR = NOR(A, Y)" -body {
    set wrong {}
    set seen {}
    dict for {state spec} [$hold eval {dict get $cells mu_c2b_1 states}] {
        set a [dict get $spec a]
        set b [dict get $spec b]
        set y [dict get $spec y_set]
        lappend seen [list $a $b $y]
        set moved [expr {($a != $y) + ($b != !$y)}]
        set expected [dict create X [expr {!$y}] ND [expr {!($a && $y)}] NR [expr {!($a || $y)}] Y $y]
        if {$a != $b || $moved != 1 || [dict get $spec rails] ne $expected} {
            lappend wrong $state
        }
    }
    list [lsort $seen] $wrong
} -result {{{0 0 0} {0 0 1} {1 1 0} {1 1 1}} {}}

check hold-cplat-states "mu_cplat_1's eight hold states close each latch on 0 and 1 under both levels of P, and their rails follow from the latches and Q = P ? L : U" -body {
    set wrong {}
    set seen {}
    dict for {state spec} [$hold eval {dict get $cells mu_cplat_1 states}] {
        set c [dict get $spec c_hold]
        set d [dict get $spec d_set]
        set p [dict get $spec p_hold]
        lappend seen [list $c $d $p]

        # Close one latch on d, let the other follow !d
        set u [expr {$c ? $d : !$d}]
        set l [expr {$c ? !$d : $d}]
        set m [expr {$p ? !$l : !$u}]
        set expected [dict create U $u UB [expr {!$u}] UF $u L $l LB [expr {!$l}] LF $l M $m Q [expr {!$m}]]
        if {[dict get $spec rails] ne $expected} {
            lappend wrong $state
        }
    }
    list [lsort $seen] $wrong
} -result {{{0 0 0} {0 0 1} {0 1 0} {0 1 1} {1 0 0} {1 0 1} {1 1 0} {1 1 1}} {}}

# Judge a mu_cplat_1 log as run.tcl does
proc judge_cplat {text {status 0}} {
    global hold corners
    set job [list mu_cplat_1 l1p1 [dict get $corners ss_100C_1v60]]
    return [$hold eval [list judge_run $job $status $text]]
}

check hold-cplat-log-passes "the unedited mu_cplat_1 log passes at ss_100C_1v60" -body {
    dict get [judge_cplat $cplat_log] failures
} -result {}

check hold-cplat-limit "a node of mu_cplat_1 at 0 V passes at 0.159 V and fails at 0.161 V, naming UF and the state" -body {
    set outcomes {}
    foreach value {0.159 0.161} {
        set result [judge_cplat [set_figure $cplat_log uf_max_v $value]]
        lappend outcomes [dict get $result verdicts uf_max_v] [dict get $result failures]
    }
    set outcomes
} -result {pass {} fail {{UF leaves its rail (0 V) in the hold C = 0, P = 1, D captured = 1: uf_max_v = 0.161, needs within 10 % of the supply from 0 V}}}

check hold-cplat-limit-high "the held node L passes at 1.441 V and fails at 1.439 V, naming L" -body {
    set outcomes {}
    foreach value {1.441 1.439} {
        set result [judge_cplat [set_figure $cplat_log l_min_v $value]]
        lappend outcomes [dict get $result verdicts l_min_v] [dict get $result failures]
    }
    set outcomes
} -result {pass {} fail {{L leaves its rail (vdd) in the hold C = 0, P = 1, D captured = 1: l_min_v = 1.439, needs within 10 % of the supply from vdd}}}

check hold-cplat-log-missing "a mu_cplat_1 log without lf_min_v, or with m_max_v garbled, fails naming them" -body {
    list [dict get [judge_cplat [drop_figure $cplat_log lf_min_v]] failures] \
        [dict get [judge_cplat [set_figure $cplat_log m_max_v nan]] failures]
} -result {{{lf_min_v is missing}} {{m_max_v is not a number: 'nan'}}}

check hold-cplat-log-empty "an empty mu_cplat_1 log fails naming each of the 19 figures as missing" -body {
    set failures [dict get [judge_cplat ""] failures]
    list [llength $failures] [llength [lsearch -all -glob $failures "* is missing"]]
} -result {19 19}

check hold-worst "the worst excursion is picked whichever order the runs give it, from vdd for a high rail and from 0 V for a low one" -body {
    $hold eval {
        set one {name ss_100C_1v60 process ss vdd 1.60 temp 100}
        set two {name ss_again process ss vdd 1.60 temp 100}
        set jobs [list [list mu_c2_1 a1b0y0 $one] [list mu_c2_1 a1b0y0 $two]]
        set outcome {}
        foreach {first second} {
            {x_min_v 1.59 x_max_v 1.60 nr_min_v -0.01 nr_max_v 0.02}
            {x_min_v 1.50 x_max_v 1.60 nr_min_v -0.03 nr_max_v 0.01}
            {x_min_v 1.50 x_max_v 1.60 nr_min_v -0.03 nr_max_v 0.01}
            {x_min_v 1.59 x_max_v 1.60 nr_min_v -0.01 nr_max_v 0.02}
        } {
            set results([lindex $jobs 0]) [dict create values $first]
            set results([lindex $jobs 1]) [dict create values $second]
            foreach node {X NR} {
                lassign [worst_excursion $jobs $node] value name job
                lappend outcome $node [format %.3f $value] $name [dict get [lindex $job 2] name]
            }
        }

        # X is at vdd in a1b0y0 and at 0 V in a1b0y1
        set jobs [list [list mu_c2_1 a1b0y0 $one] [list mu_c2_1 a1b0y1 $one]]
        set results([lindex $jobs 0]) {values {x_min_v 1.58 x_max_v 1.60}}
        set results([lindex $jobs 1]) {values {x_min_v 0.00 x_max_v 0.05}}
        lassign [worst_excursion $jobs X] value name job
        lappend outcome X [format %.3f $value] $name [lindex $job 1]
    }
} -result {X 0.100 x_min_v ss_again NR 0.030 nr_min_v ss_again X 0.100 x_min_v ss_100C_1v60 NR 0.030 nr_min_v ss_100C_1v60 X 0.050 x_max_v a1b0y1}

check hold-missing-extracted "a missing extracted netlist fails naming the file and make extract" -setup {
    set folder [project_copy benches signoff/mutrim.limits.toml]
} -body {
    fails_with $folder {{build/extracted/mu_c2_1.spice is missing: `make extract` writes it}} \
        tclsh benches/hold/run.tcl -jobs 1
} -cleanup {
    file delete -force $folder
} -result "failed as expected"

check hold-unlisted-cell "a cell in neither the table of hold states nor the stateless list fails naming it" -setup {
    set folder [project_copy benches signoff/mutrim.limits.toml]
    file copy [file join $folder cells mu_exor2_1.spice] [file join $folder cells mu_exor3_1.spice]
} -body {
    fails_with $folder {{cell mu_exor3_1 is neither in the table of hold states nor in the list of cells that hold no state}} \
        tclsh benches/hold/run.tcl -netlist schematic -jobs 1
} -cleanup {
    file delete -force $folder
} -result "failed as expected"

# Copy the project for a schematic hold
# The copy holds the benches, the locked corners and the schematics of the state-holding
# cells, with the planted fault applied first when asked.
proc hold_copy {{patch ""}} {
    set folder [project_copy benches signoff/mutrim.limits.toml]
    if {$patch ne ""} {
        lassign [run_in $folder patch -p1 -i $patch] status output
        if {$status != 0} {
            error "the patch did not apply: $output"
        }
    }
    foreach cell {mu_c2_1 mu_c2b_1 mu_cplat_1} {
        lassign [run_in $folder tclsh tcl/schematic.tcl $cell] status output
        if {$status != 0} {
            error "cannot build the schematic of $cell: $output"
        }
    }
    return $folder
}

check hold-schematic-clean "the clean schematics of mu_c2_1, mu_c2b_1 and mu_cplat_1 hold every state at both corners" -setup {
    set folder [hold_copy]
} -body {
    puts "hold: running the long holds of the clean schematics, 24 runs"
    passes $folder tclsh benches/hold/run.tcl -netlist schematic -jobs 4
} -cleanup {
    file delete -force $folder
} -result "passed"

check hold-cells-unknown "-cells naming a cell without hold states fails naming it" -setup {
    set folder [project_copy benches signoff/mutrim.limits.toml]
} -body {
    fails_with $folder {{-cells names mu_exor2_1, which has no hold states}} \
        tclsh benches/hold/run.tcl -netlist schematic -cells mu_c2_1,mu_exor2_1
} -cleanup {
    file delete -force $folder
} -result "failed as expected"

check hold-schematic-fault "the schematic without XMPNY fails the hold A = 1, B = 0, Y = 0, naming ND, at both corners" -setup {
    set folder [hold_copy $fault]
} -body {
    puts "hold: running the long holds of mu_c2_1's schematic without XMPNY, 8 runs"
    lassign [run_in $folder tclsh benches/hold/run.tcl -netlist schematic -cells mu_c2_1 -jobs 4] status output
    set named {}
    foreach corner {ss_100C_1v60 sf_025C_1v80} {
        set line "- mu_c2_1, a1b0y0, $corner schematic: ND leaves its rail (vdd) in the hold A = 1, B = 0, Y = 0: nd_min_v = "
        lappend named [expr {[string first $line [read_text $folder reports/long_hold_schematic.md]] >= 0}]
    }
    list $status [expr {[string first "ND leaves its rail" $output] >= 0}] $named
} -cleanup {
    file delete -force $folder
} -result {1 1 {1 1}}

# Run the hold decks on stand-ins
# The stand-ins of mu_c2_1, mu_c2b_1 and mu_cplat_1 run once, every state at ss_100C_1v60, in a
# copy of the project. Their levels are no rails, so the runner fails, and only the logs are read. Returns
# a dict of CELL/STATE -> the figures of that run's log, empty where the log is missing.
proc run_known {} {
    global hold hold_cases
    set folder [project_copy benches signoff/mutrim.limits.toml]
    try {
        file mkdir [file join $folder known]
        file copy [file join $hold_cases known_levels.spice] [file join $folder known mu_c2_1.spice]
        file copy [file join $hold_cases known_inputs.spice] [file join $folder known mu_c2b_1.spice]
        file copy [file join $hold_cases known_levels_cplat.spice] [file join $folder known mu_cplat_1.spice]
        puts "hold: running the hold decks on stand-ins with known levels and inputs, 16 runs"
        run_in $folder tclsh benches/hold/run.tcl -extracted known -corners ss_100C_1v60 \
            -report known/report.md -runs known/runs -jobs 2
        set values [dict create]
        foreach {cell states} {mu_c2_1 {a1b0y0} mu_c2b_1 {a0b0y0 a1b1y0 a0b0y1 a1b1y1} mu_cplat_1 {l1p1}} {
            foreach state $states {
                set path known/runs/$cell/$state/ss_100C_1v60/ngspice.log
                set log [expr {[file exists [file join $folder $path]] ? [read_text $folder $path] : ""}]
                dict set values $cell/$state [dict get [$hold eval [list mutrim::spice::read_log $log 0]] values]
            }
        }
    } finally {
        file delete -force $folder
    }
    return $values
}

# Give a stand-in run's figures
# The stand-ins run once, at the first call; a run that could not finish fails every caller.
proc known_values {run} {
    global known_outcome
    if {![info exists known_outcome]} {
        set known_outcome [list [catch {run_known} value] $value]
    }
    lassign $known_outcome failed value
    if {$failed} {
        error "the stand-ins did not run: $value"
    }
    return [dict get $value $run]
}

# Compare figures with their known values
# Returns those that are missing, not a number or further than 1 mV from their known value.
proc known_misses {values expected} {
    set misses {}
    dict for {name value} $expected {
        set found [expr {[dict exists $values $name] ? [dict get $values $name] : "missing"}]
        if {![string is double -strict $found] || abs($found - $value) > 0.001} {
            lappend misses "$name: $found, not $value"
        }
    }
    return $misses
}

check hold-known-levels "the hold deck measures a stand-in's known levels and ramp within 1 mV, least and greatest the right way round" -body {
    known_misses [known_values mu_c2_1/a1b0y0] {x_min_v 0.400 x_max_v 0.400 nd_min_v 0.800
        nd_max_v 1.120 nr_min_v 0.160 nr_max_v 0.160 y_min_v 1.200 y_max_v 1.200}
} -result {}

check hold-known-c2b-inputs "mu_c2b_1's hold deck sets A = Y and B = !Y first and then holds the state's inputs, on a stand-in that shows them within 1 mV" -body {
    set misses {}
    foreach {state a b y} {a0b0y0 0 0 0 a1b1y0 1 1 0 a0b0y1 0 0 1 a1b1y1 1 1 1} {
        set expected {}
        foreach {node level} [list x $a nd $b nr $y y [expr {1 - $y}]] {
            lappend expected ${node}_min_v [expr {1.6 * $level}] ${node}_max_v [expr {1.6 * $level}]
        }
        foreach miss [known_misses [known_values mu_c2b_1/$state] $expected] {
            lappend misses "$state $miss"
        }
    }
    set misses
} -result {}

check hold-known-levels-cplat "the mu_cplat_1 hold deck measures each of eight nodes of a stand-in at its own known level within 1 mV" -body {
    known_misses [known_values mu_cplat_1/l1p1] {u_min_v 0.080 u_max_v 0.080 ub_min_v 0.240
        ub_max_v 0.240 uf_min_v 0.400 uf_max_v 0.400 l_min_v 0.560 l_max_v 0.560 lb_min_v 0.720
        lb_max_v 0.720 lf_min_v 0.880 lf_max_v 0.880 m_min_v 0.960 m_max_v 1.280 q_min_v 1.520
        q_max_v 1.520}
} -result {}

interp delete $hold
tcltest::cleanupTests
