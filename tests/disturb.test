# Held-input disturbance tests

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $project_root tcl spice.tcl]

set disturb_cases [file join $cases disturb]
set runs [file join $project_root build tests disturb]

# Stop the runner with an error
proc runner_exit {{status 0}} {
    error "run.tcl stopped with exit status $status"
}

# Load the runner
# run.tcl gets an interpreter of its own, so that its procs and globals stay apart from the
# helpers'. Its exit becomes an error, so that a stop fails a test instead of ending this file.
set bench [interp create]
$bench eval [list set argv {}]
$bench eval [list set argv0 [info script]]
interp hide $bench exit
interp alias $bench exit {} runner_exit
$bench eval [list source [file join $project_root benches disturb run.tcl]]

# Read the corners and the plan of mu_exor2_1
set corners [dict create]
foreach corner [$bench eval [list mutrim::spice::read_corners [file join $project_root signoff mutrim.limits.toml]]] {
    dict set corners [dict get $corner name] $corner
}
set exor_netlist [file join $disturb_cases mu_exor2_1.spice]
set plan [$bench eval [list cell_plan mu_exor2_1 [file join $project_root cells mu_exor2_1.views] $exor_netlist]]

# Read the passing log
# The extracted mu_exor2_1 at tt_025C_1v80, as the bench ran it.
set exor_log [read_text $disturb_cases mu_exor2_1.tt_025C_1v80.out]

# Judge a log as run.tcl does
proc judge {corner_name text {status 0}} {
    global bench plan corners
    return [$bench eval [list judge_run $plan [dict get $corners $corner_name] $status $text]]
}

# Set a figure in a log
# Every whole line that gives the figure is changed.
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

# Find an excursion of the judged log
proc excursion {result index pin} {
    foreach item [dict get $result excursions] {
        if {[lindex $item 2] == $index && [lindex $item 3] eq $pin} {
            return [lmap value [lrange $item 0 1] {format %.1f $value}]
        }
    }
    return missing
}

check disturb-drivers "each inverter's input takes the inverse of its pin's walk, with 83.3 ps ramps at the events' starts" -body {
    $bench eval [list driver_waveform A [dict get $plan model] [lrange [dict get $plan events] 0 1] 1.8]
} -result {0 1.8 2n 1.8 2.08333n 0.0 8n 0.0 8.08333n 1.8}

check disturb-deck-fields "the deck has a driver and an inverter for each input, the cell on its lower-case ports and 5 fF on Y, and no field left" -body {
    set tools [dict create models /kit/sky130.lib.spice]
    set text [$bench eval [list deck_text [read_text [file join $project_root benches disturb] disturb.sp] \
        $plan [dict get $corners tt_025C_1v80] mu_exor2_1.spice $tools /kit/cells.spice]]
    list [regexp -all -line {^V[ab]_in [ab]_in 0 PWL} $text] \
        [regexp -all -line {^X[ab]_drive [ab]_in vgnd vnb vpb vpwr [ab] sky130_fd_sc_hd__inv_1$} $text] \
        [regexp -line {^Xdut a b vgnd vnb vpb vpwr y mu_exor2_1$} $text] \
        [regexp -line {^Cload_y y 0 5f$} $text] [regexp -line {^\.lib "/kit/sky130.lib.spice" tt$} $text] \
        [regexp {@[A-Z_]+@} $text]
} -result {2 2 1 1 1 0}

check disturb-deck-gdi-load "mu_gdimux2_1's Y carries 2 fF, the load of its locked swing" -body {
    set gdi [$bench eval [list cell_plan mu_gdimux2_1 [file join $project_root cells mu_gdimux2_1.views] \
        [file join $disturb_cases mu_gdimux2_1.spice]]]
    set text [$bench eval [list deck_text [read_text [file join $project_root benches disturb] disturb.sp] \
        $gdi [dict get $corners tt_025C_1v80] mu_gdimux2_1.spice {models /kit/sky130.lib.spice} /kit/cells.spice]]
    regexp -inline -line {^Cload_y .*$} $text
} -result {{Cload_y y 0 2f}}

check disturb-template-field "a deck template without the MEASURES field fails naming it" -body {
    set template [string map {@MEASURES@ {}} [read_text [file join $project_root benches disturb] disturb.sp]]
    catch {$bench eval [list deck_text $template $plan [dict get $corners tt_025C_1v80] mu_exor2_1.spice \
        {models /kit/sky130.lib.spice} /kit/cells.spice]} message
    set message
} -result {the deck template has no field @MEASURES@}

check disturb-log-passes "the bench's log passes at tt_025C_1v80 with an excursion for each held input of every event, and fails its supply and temperature at ss_100C_1v60" -body {
    set at_tt [judge tt_025C_1v80 $exor_log]
    set at_ss [judge ss_100C_1v60 $exor_log]
    list [dict get $at_tt failures] [llength [dict get $at_tt excursions]] [lrange [dict get $at_ss failures] 0 1]
} -result {{} 9 {{vdd_v = 1.800000e+00, needs the corner's supply, within 1 mV} {temp_c = 2.500000e+01, needs the corner's temperature, within 0.001 C}}}

check disturb-excursion-side "B held at 0 rises 133.4 mV when A rises, and held at 1 dips 149.1 mV below the supply when A rises" -body {
    set result [judge tt_025C_1v80 $exor_log]
    list [excursion $result 0 B] [excursion $result 3 B]
} -result {{133.4 133.4} {149.1 -149.1}}

check disturb-level-limits "an output at 0 V passes at 0.179 V and fails at 0.181 V, and one at the supply passes at 1.621 V and fails at 1.619 V (10 % of 1.8 V)" -body {
    set outcomes {}
    foreach {name value} {e1_y_level 0.179 e1_y_level 0.181 e0_y_level 1.621 e0_y_level 1.619} {
        lappend outcomes [dict get [judge tt_025C_1v80 [set_figure $exor_log $name $value]] failures]
    }
    set outcomes
} -result {{} {{Y is 0.181 V at the end of event 1 (A falls with B = 0), not 0}} {} {{Y is 1.619 V at the end of event 0 (A rises with B = 0), not 1}}}

check disturb-log-missing "a log without e0_b_high fails naming it and gives no excursion for that event" -body {
    set result [judge tt_025C_1v80 [drop_figure $exor_log e0_b_high]]
    list [dict get $result failures] [excursion $result 0 B]
} -result {{{e0_b_high is missing}} missing}

check disturb-log-garbled "a figure given as nan, and one with no value, fail naming them" -body {
    set text [set_figure [set_figure $exor_log e2_a_low nan] e3_y_level ""]
    dict get [judge tt_025C_1v80 $text] failures
} -result {{e2_a_low is not a number: 'nan'} {e3_y_level is not a number: ''}}

check disturb-log-error "a log whose figures pass but which holds an Error line fails quoting it, and so does an exit status of 1" -body {
    set text [string map [list "ngspice-45 done" "Error: no such vector b\nngspice-45 done"] $exor_log]
    list [dict get [judge tt_025C_1v80 $text] failures] [dict get [judge tt_025C_1v80 $exor_log 1] failures]
} -result {{{ngspice printed: Error: no such vector b}} {{ngspice exited with an error}}}

check disturb-worst-orders "the worst excursion is the greatest in either order, and a dip below the rail counts by its size" -body {
    set first {{40.0 40.0 0 B 0} {60.0 -60.0 3 B 0} {90.0 90.0 1 A 0}}
    set second [lreverse $first]
    list [$bench eval [list worst_excursion $first B 0]] [$bench eval [list worst_excursion $second B 0]] \
        [$bench eval [list worst_excursion $first B 1]] [$bench eval [list worst_excursion $second B]]
} -result {{60.0 -60.0 3 B 0} {60.0 -60.0 3 B 0} {} {60.0 -60.0 3 B 0}}

check disturb-second-simulation "a deck written apart gives the bench's worst excursion of mu_exor2_1's B at each level within 2 mV, from the same edge, and the other edge less" -body {
    # Run the bench on mu_exor2_1 at tt_025C_1v80
    set folder [file join $runs second]
    file delete -force $folder
    file mkdir $folder
    puts "disturb: running the bench on mu_exor2_1 at tt_025C_1v80"
    lassign [run_in $project_root tclsh benches/disturb/run.tcl -cells mu_exor2_1 -corners tt_025C_1v80 -jobs 1 \
        -report [file join $folder report.md] -figures [file join $folder figures.dict] -runs [file join $folder runs]] \
        status output
    if {$status != 0} {
        error "the bench failed:\n$output"
    }
    set figures [lindex [split [read_text $folder figures.dict] \n] 1]
    set bench_b [dict get $figures cells mu_exor2_1 corners tt_025C_1v80 B]

    # Run the second deck
    set corner [dict get $corners tt_025C_1v80]
    set tools [mutrim::spice::tools]
    mutrim::spice::make_folder [file join $folder second] tests/disturb.test
    write_text $folder second/second.sp [join [list \
        "* mu_exor2_1 with B held at tt_025C_1v80, written by tests/disturb.test" \
        ".lib \"[dict get $tools models]\" [dict get $corner process]" \
        ".param vdd=[dict get $corner vdd]" ".temp [dict get $corner temp]" \
        ".include \"[file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]\"" \
        ".include \"[file join $project_root build extracted mu_exor2_1.spice]\"" \
        [read_text $disturb_cases exor_held_b.sp]] \n]
    puts "disturb: running the second deck"
    lassign [run_in [file join $folder second] ngspice -b second.sp] status text
    set log [mutrim::spice::read_log $text $status]
    if {[llength [dict get $log errors]] > 0} {
        error "the second deck failed: [dict get $log errors]"
    }
    set values [dict get $log values]

    # Compare each level
    set vdd [dict get $corner vdd]
    set outcome {}
    foreach level {0 1} {
        set rail [expr {$level * $vdd}]
        foreach edge {rise fall} {
            set above [expr {1000 * ([dict get $values b${level}_${edge}_max] - $rail)}]
            set below [expr {1000 * ([dict get $values b${level}_${edge}_min] - $rail)}]
            set deck($edge) [expr {abs($above) >= abs($below) ? $above : $below}]
        }
        set entry [dict get $bench_b $level]
        set edge [dict get $entry event edge]
        set other [expr {$edge eq "rise" ? "fall" : "rise"}]
        puts [format "disturb: B held at %d: bench %s mV when A %ss, second deck %.1f mV then and %.1f mV when A %ss" \
            $level [dict get $entry signed_mv] $edge $deck($edge) $deck($other) $other]
        lappend outcome [dict get $entry event pin] \
            [expr {abs([dict get $entry signed_mv] - $deck($edge)) <= 2.0}] \
            [expr {abs($deck($other)) < abs($deck($edge)) - 2.0}]
    }
    set outcome
} -result {A 1 1 A 1 1}

check disturb-missing-netlist "a missing extracted netlist stops the runner naming it and make extract" -setup {
    set folder [project_copy benches signoff]
    file mkdir [file join $folder build extracted]
} -body {
    fails_with $folder {{build/extracted/mu_exor2_1.spice is missing: `make extract` writes it}} \
        tclsh benches/disturb/run.tcl -cells mu_exor2_1 -jobs 1
} -cleanup {
    file delete -force $folder
} -result {failed as expected}

check disturb-garbled-views "a views file that is no list of keys and values stops the runner naming it" -setup {
    set folder [project_copy benches signoff]
    file mkdir [file join $folder build extracted]
    file copy $exor_netlist [file join $folder build extracted]
    write_text $folder cells/mu_exor2_1.views "library row\ninputs\n"
} -body {
    fails_with $folder {{cells/mu_exor2_1.views is not a list of keys and values}} \
        tclsh benches/disturb/run.tcl -cells mu_exor2_1 -jobs 1
} -cleanup {
    file delete -force $folder
} -result {failed as expected}

check disturb-unknown-cell "a cell with no views file stops the runner naming it" -setup {
    set folder [project_copy benches signoff]
} -body {
    fails_with $folder {{-cells names mu_exor3_1, which has no cells/mu_exor3_1.views}} \
        tclsh benches/disturb/run.tcl -cells mu_exor3_1 -jobs 1
} -cleanup {
    file delete -force $folder
} -result {failed as expected}

interp delete $bench
tcltest::cleanupTests
