# GDI power comparison tests

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $project_root tcl spice.tcl]

set power_cases [file join $cases gdipower]
set runs [file join $project_root build tests gdipower]
set gdi_lib [file join $project_root build lib mutrim_gdi__tt_025C_1v80.lib]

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
$bench eval [list source [file join $project_root benches gdipower run.tcl]]

# Plan the bench's sequence
set model [$bench eval {mutrim::model::read [file join $root cells mu_gdimux2_1.views]}]
set corner [lindex [$bench eval {mutrim::spice::pick_corners \
    [mutrim::spice::read_corners [file join $root signoff mutrim.limits.toml]] tt_025C_1v80}] 0]
set plan [$bench eval {plan_sequence [mutrim::model::read [file join $root cells mu_gdimux2_1.views]] \
    $start $sequence $period_ns $offset_ns}]

# Plan another sequence
proc plan_of {start sequence} {
    global bench model
    return [$bench eval [list plan_sequence $model $start $sequence 6.0 1.0]]
}

# Read the saved logs
# Both come from one run of the bench on build/lib/mutrim_gdi__tt_025C_1v80.lib and
# build/extracted/mu_gdimux2_1.spice at tt_025C_1v80.
set sta_log [read_text $power_cases sta.out]
set spice_log [read_text $power_cases ngspice.out]

# Read an OpenSTA log as run.tcl does
proc sta_of {text {status 0}} {
    global bench
    return [$bench eval [list read_sta $text $status]]
}

# Judge an ngspice log as run.tcl does
proc spice_of {text {status 0}} {
    global bench model plan corner
    return [$bench eval [list judge_spice $model $plan $corner $text $status]]
}

# Set a figure in an ngspice log
# Every whole line that gives the figure is changed.
proc set_figure {text name value} {
    set pattern [string map [list NAME $name] {^([ \t]*NAME[ \t]*=[ \t]*)[^ \t\n]+[ \t]*$}]
    if {[regsub -all -line $pattern $text "\\1$value" text] == 0} {
        error "the log has no figure $name"
    }
    return $text
}

# Make Y's rise energy negative again
# Takes each value of every rise_power table of mu_gdimux2_1's pin Y, minus the load of its
# column (index_2, in pF) times the supply squared, in pJ, as the characteriser once wrote
# them. Writes the library to a new file and returns the number of tables changed.
proc plant_negative_rise {source target vdd} {
    set text [read_text [file dirname $source] [file tail $source]]
    set y_start [string first {pin ("Y")} $text]
    if {$y_start < 0} {
        error "$source has no pin Y"
    }
    set head [string range $text 0 [expr {$y_start - 1}]]
    set tail [string range $text $y_start end]
    set changed 0
    set result ""
    while {[regexp -indices {rise_power \("[^"]*"\) \{[^\}]*\}} $tail span]} {
        lassign $span first last
        set table [string range $tail $first $last]
        if {![regexp {index_2 \("([^"]*)"\)} $table -> loads]} {
            error "a rise_power table of Y has no index_2"
        }
        set loads [split [string map {" " ""} $loads] ,]
        set rows {}
        foreach {- row} [regexp -all -inline {"([^"]*)"} [string range $table [string first values $table] end]] {
            set values [split [string map {" " ""} $row] ,]
            if {[llength $values] != [llength $loads]} {
                error "a rise_power row of Y has [llength $values] values for [llength $loads] loads"
            }
            lappend rows "\"[join [lmap value $values load $loads {format %.6f [expr {$value - $load * $vdd * $vdd}]}] {, }]\""
        }
        set values_start [string first values( $table]
        set values_end [string first ")" $table $values_start]
        set table [string cat [string range $table 0 [expr {$values_start - 1}]] \
            "values([join $rows ", \\\n                        "])" [string range $table [expr {$values_end + 1}] end]]
        append result [string range $tail 0 [expr {$first - 1}]] $table
        set tail [string range $tail [expr {$last + 1}] end]
        incr changed
    }
    write_text [file dirname $target] [file tail $target] $head$result$tail
    return $changed
}

# Read one table of a library
# Returns the rows of the first table of the kind after the related pin, in Y's section.
proc table_of {path related kind} {
    set text [read_text [file dirname $path] [file tail $path]]
    set section [string range $text [string first {pin ("Y")} $text] end]
    set section [string range $section [string first "related_pin : \"$related\"" $section] end]
    set table [string range $section [string first $kind $section] end]
    set table [string range $table 0 [string first "\}" $table]]
    return [lmap {- row} [regexp -all -inline {"([^"]*)"} [string range $table [string first values $table] end]] {
        lmap value [split $row ,] {string trim $value}
    }]
}

# Run the bench
# Returns the exit status and the output.
proc run_bench {name args} {
    global project_root runs
    puts "gdipower: running the bench ($name)"
    return [run_in $project_root tclsh benches/gdipower/run.tcl -runs [file join $runs $name] {*}$args]
}

# Read the comparison line
# Returns report_power's and ngspice's figures in uW and their ratio, or "missing".
proc comparison_of {output} {
    if {![regexp -line {^gdipower: report_power (\S+) uW, ngspice (\S+) uW, ratio (\S+),} $output -> sta spice ratio]} {
        return missing
    }
    return [list $sta $spice $ratio]
}

check gdipower-sequence "the sequence returns to its start with A, B and S at 4, 4 and 6 edges and Y at 10, over 84 ns" -body {
    list [dict get $plan count] [dict get $plan stop_ns] [dict get $plan toggles]
} -result {14 84.0 {A 4 B 4 S 6 Y 10}}

check gdipower-sequence-kinds "the sequence takes the A and B paths both ways, S edges with A != B both ways, and S edges with A = B" -body {
    lsort -unique [lmap event [dict get $plan events] {
        set y [expr {[dict get $event y] == [dict get $event y_before] ? "holds" : ([dict get $event y] ? "rises" : "falls")}]
        string cat [dict get $event kind] ": Y " $y
    }]
} -result {{A path: Y falls} {A path: Y rises} {A unselected: Y holds} {B path: Y falls} {B path: Y rises} {B unselected: Y holds} {S edge, A != B: Y falls} {S edge, A != B: Y rises} {S edge, A = B: Y holds}}

check gdipower-sequence-duty "each pin's duty is its time at 1 over the sequence, Y's taken from the model" -body {
    set short [plan_of {A 0 B 0 S 0} {A 1 S 1 S 0 A 0 S 1 B 1 B 0 S 0}]
    lmap pin {A B S Y} {format %.4f [dict get $short duty $pin]}
} -result {0.3750 0.1250 0.5000 0.3750}

check gdipower-sequence-garbled "an event that sets a pin to its level, a sequence that does not return to its start, an unknown pin and a missing B path fall each fail" -body {
    set outcomes {}
    foreach sequence {
        {A 1 A 1}
        {A 1 S 1}
        {C 1 C 0}
        {A 1 A 0 S 1 B 1 S 0 B 0}
    } {
        catch {plan_of {A 0 B 0 S 0} $sequence} message
        lappend outcomes $message
    }
    set outcomes
} -result {{event 1 sets A to 1, which it already is} {the sequence ends at A 1 B 0 S 1, not at its start A 0 B 0 S 0} {event 0 names C, which is not an input of the cell} {the sequence has no event of the kind 'B path fall'}}

check gdipower-inputs "each inverter's input takes the inverse of its pin, with 83.3 ps ramps at the events' starts" -body {
    $bench eval {input_waveform S $start [lrange [dict get [plan_sequence [mutrim::model::read [file join $root cells mu_gdimux2_1.views]] \
        $start $sequence $period_ns $offset_ns] events] 0 2] 1.8 $ramp_ns}
} -result {0 0.0 7n 0.0 7.08333n 1.8 13n 1.8 13.0833n 0.0}

check gdipower-deck "the deck measures the energy of all 16 supplies, the 3 inputs and the sense source, and leaves no field" -body {
    set text [$bench eval [list deck_text [read_text [file join $project_root benches gdipower] gdipower.sp] \
        $plan $corner {A 0 B 0 S 1} /kit/sky130.lib.spice /kit/cells.spice mu_gdimux2_1.spice]]
    list [regexp -all -line {^meas tran e_\w+ integ power_e_\w+ from=0 to=84n$} $text] \
        [regexp -all -line {^Vv(pwr|pb)_(inv_[abs]|mux) \S+ 0 \{vdd\}$} $text] \
        [regexp -all -line {^Vv(gnd|nb)_(inv_[abs]|mux) \S+ 0 0$} $text] \
        [regexp -line {^Cload yload 0 8f$} $text] [regexp {@[A-Z_]+@} $text]
} -result {20 8 8 1 0}

check gdipower-library "the library's A, B and S capacitances are the greater of rise and fall; a library without the cell and a missing one fail" -setup {
    set folder [exec mktemp -d]
    write_text $folder empty.lib "library (empty) {\n    nom_voltage : 1.80;\n}\n"
} -body {
    set figures [$bench eval [list library_figures $gdi_lib]]
    catch {$bench eval [list library_figures [file join $folder empty.lib]]} no_cell
    catch {$bench eval [list library_figures [file join $folder none.lib]]} no_file
    list [dict get $figures A] [dict get $figures B] [dict get $figures S] \
        [string map [list $folder FOLDER] $no_cell] [string map [list $folder FOLDER] $no_file]
} -cleanup {
    file delete -force $folder
} -result {0.001823 0.001958 0.001531 {FOLDER/empty.lib has no cell mu_gdimux2_1} {cannot read the gdi library FOLDER/none.lib}}

check gdipower-compare-limits "report_power passes 24.99 % above and below ngspice and fails 25.01 % either side, and a zero ngspice figure fails" -body {
    set outcomes {}
    foreach sta {1.2499 1.2501 0.7501 0.7499} {
        lappend outcomes [dict get [$bench eval [list compare $sta 1.0 0.25]] passes]
    }
    lappend outcomes [catch {$bench eval [list compare 1.0 0.0 0.25]}]
} -result {1 0 1 0 1}

check gdipower-sta-log "the saved report gives a total of 2.446928 uW, the four instances adding up to it and no failure" -body {
    set report [sta_of $sta_log]
    list [dict get $report total total] [lsort [dict keys [dict get $report instances]]] [dict get $report failures]
} -result {2.446928e-06 {inv_a inv_b inv_s mux} {}}

check gdipower-sta-garbled "an unparsed line, a missing instance, a missing section, an unannotated pin and a failed exit each fail" -body {
    set outcomes {}
    lappend outcomes [dict get [sta_of [string map {"Clock   " "Clocks? "} $sta_log]] failures]
    lappend outcomes [lindex [dict get [sta_of [regsub -line {^.* inv_b$\n} $sta_log ""]] failures] 0]
    lappend outcomes [dict get [sta_of [regsub {gdipower: annotation\n.*(?=gdipower: end)} $sta_log ""]] failures]
    lappend outcomes [dict get [sta_of [string map {"unannotated     1\nUnannotated pins:\n y" "unannotated     2\nUnannotated pins:\n y\n mux/Y"} $sta_log]] failures]
    lappend outcomes [dict get [sta_of $sta_log 1] failures]
} -result {{{unparsed line in the total power report: 'Clocks?              0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%'}} {the instance power report has no inv_b} {{the sta output has no annotation section} {the annotation report gives no count and list of unannotated pins}} {{the annotation report leaves pins without the sequence's activity: y, mux/Y}} {{sta exited with status 1}}}

check gdipower-hand-count "the saved report's switching matches the hand count; 0.09 % off passes and 0.11 % off fails" -body {
    set report [sta_of $sta_log]
    set hand [$bench eval [list hand_switching $plan [$bench eval [list library_figures $gdi_lib]] 1.8]]
    set outcomes [list [$bench eval [list check_hand_count $report $hand 0.001]]]
    foreach factor {1.0009 1.0011} {
        set shifted $report
        dict set shifted instances mux switching [expr {[dict get $hand mux] * $factor}]
        lappend outcomes [llength [$bench eval [list check_hand_count $shifted $hand 0.001]]]
    }
    set outcomes
} -result {{} 0 1}

check gdipower-spice-log "the saved log gives 141.4 fJ over the sequence and Y's load 91.5 fJ, with every pin at its level" -body {
    set result [spice_of $spice_log]
    list [format %.1f [expr {[dict get $result total_j] * 1e15}]] [format %.1f [expr {[dict get $result load_j] * 1e15}]] \
        [dict get $result failures]
} -result {141.4 91.5 {}}

check gdipower-spice-garbled "a missing energy, a garbled one, an error line, a failed exit and Y at the wrong level each fail" -body {
    set outcomes {}
    lappend outcomes [dict get [spice_of [regsub -all -line {^e_vpwr_inv_a\s*=.*$} $spice_log ""]] failures]
    lappend outcomes [dict get [spice_of [set_figure $spice_log e_a_in nan]] failures]
    lappend outcomes [dict get [spice_of [string map {"ngspice-45 done" "Error: no such vector y\nngspice-45 done"} $spice_log]] failures]
    lappend outcomes [dict get [spice_of $spice_log 1] failures]
    lappend outcomes [dict get [spice_of [set_figure $spice_log level_01_y 0.95]] failures]
} -result {{{e_vpwr_inv_a is missing}} {{e_a_in is not a number: 'nan'}} {{ngspice printed: Error: no such vector y}} {{ngspice exited with an error}} {{Y is 0.950 V before the end of event 1, not 0}}}

check gdipower-level-limits "Y at 0 passes at 0.879 V and fails at 0.881 V, Y at 1 passes at 0.951 V and fails at 0.949 V, A at 0 passes at 0.179 V and fails at 0.181 V, and the supply passes 0.9 mV off and fails 1.1 mV off" -body {
    set outcomes {}
    foreach {name value} {level_01_y 0.879 level_01_y 0.881 level_00_y 0.951 level_00_y 0.949
            level_00_a 0.179 level_00_a 0.181 vdd_v 1.7991 vdd_v 1.7989} {
        lappend outcomes [llength [dict get [spice_of [set_figure $spice_log $name $value]] failures]]
    }
    set outcomes
} -result {0 1 0 1 0 1 0 1}

check gdipower-plant "the planted copy lowers each of Y's rise_power values by its column's load times 3.24 V^2 and leaves fall_power alone" -setup {
    set folder [exec mktemp -d]
} -body {
    set changed [plant_negative_rise $gdi_lib [file join $folder negative.lib] 1.8]
    set rise [lindex [table_of [file join $folder negative.lib] B rise_power] 0]
    set fall [lindex [table_of [file join $folder negative.lib] B fall_power] 0]
    list $changed [lmap before [lindex [table_of $gdi_lib B rise_power] 0] after $rise {format %.6f [expr {$after - $before}]}] \
        [expr {$fall eq [lindex [table_of $gdi_lib B fall_power] 0]}]
} -cleanup {
    file delete -force $folder
} -result {3 {-0.001620 -0.003240 -0.006480 -0.012960 -0.025920} 1}

# Listed miss: report_power is about 45 % above ngspice, outside the 25 % that the comparison
# asks (pending row known:gdi_power_swing). OpenSTA charges each of Y's edges a full-swing C V^2,
# where Y moves only through its stated swing, and the kit's inv_1 netlist has no junction areas.
# The case expects that failure, so that a change which closes the gap shows up here.
check gdipower-real-library "listed miss: report_power on build/lib/mutrim_gdi__tt_025C_1v80.lib lies 25 to 60 % above ngspice and fails the 25 % comparison" -body {
    lassign [run_bench real -lib $gdi_lib] status output
    puts $output
    set comparison [comparison_of $output]
    list $status [expr {$comparison ne "missing" && [lindex $comparison 2] > 1.25 && [lindex $comparison 2] < 1.6}] \
        [regexp -line {^gdipower: FAILED$} $output]
} -result {1 1 1}

check gdipower-negative-copy "a copy whose Y rise energy is made negative again fails the 25 % comparison, report_power below ngspice" -setup {
    set folder [exec mktemp -d]
    plant_negative_rise $gdi_lib [file join $folder negative.lib] 1.8
} -body {
    lassign [run_bench negative -lib [file join $folder negative.lib]] status output
    puts $output
    set comparison [comparison_of $output]
    list $status [expr {$comparison ne "missing" && [lindex $comparison 2] < 0.75}] \
        [regexp -line {^gdipower: FAILED$} $output]
} -cleanup {
    file delete -force $folder
} -result {1 1 1}

check gdipower-missing-library "a missing library stops the bench naming it, before any run" -body {
    lassign [run_bench missing -lib [file join $project_root build lib no_such.lib]] status output
    list $status [expr {[string first "run.tcl: Error: cannot read the gdi library [file join $project_root build lib no_such.lib]" $output] >= 0}] \
        [expr {[string first "running ngspice" $output] >= 0}]
} -result {1 1 0}

interp delete $bench
tcltest::cleanupTests
