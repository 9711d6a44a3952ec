# One-session corner tests

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $project_root tcl spice.tcl]
source [file join $project_root tcl session.tcl]

set session_cases [file join $cases session]
set runs [file join $project_root build tests session]
set corners [mutrim::spice::read_corners [file join $project_root signoff mutrim.limits.toml]]
set tt [lindex [mutrim::spice::pick_corners $corners tt_025C_1v80] 0]
set ss [lindex [mutrim::spice::pick_corners $corners ss_100C_1v60] 0]

# Give an error's message and code
proc failure_of {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    return [list [lindex [dict get $options -errorcode] 0] $message]
}

# Give a session check's verdict
# "passes N" with the number of sections, or "fails" with the message.
proc verdict {text corners} {
    if {[catch {mutrim::session::verify $text $corners} message options]} {
        if {[lindex [dict get $options -errorcode] 0] ne "MUTRIM"} {
            error $message
        }
        return [list fails $message]
    }
    return [list passes $message]
}

# Give the inverter's deck lines
# The inverter of tests/cases/session drives 5 fF from an input that ramps over 50 ps, 0 to
# 100 % of the supply, rising at 1 ns and falling at 3 ns. The supply is the parameter vdd.
proc inverter_lines {} {
    return [list \
        ".include inverter.spice" \
        "Vsupply vp 0 {vdd}" \
        "Vin a 0 PWL(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0)" \
        "Xinverter a y 0 vp inverter" \
        "Cload y 0 5f"]
}

# Give the delay lines of one corner
# Measures from input to output at half the corner's supply. Y falls on A's rise.
proc delay_lines {corner} {
    set half [expr {[dict get $corner vdd] / 2.0}]
    return [list \
        "meas tran y_fall_s trig v(a) val=$half rise=1 targ v(y) val=$half fall=1" \
        "meas tran y_rise_s trig v(a) val=$half fall=1 targ v(y) val=$half rise=1" \
        "print y_fall_s" \
        "print y_rise_s"]
}

# Make a run folder
proc run_folder {name} {
    global runs session_cases
    set folder [file join $runs $name]
    mutrim::spice::make_folder $folder tests/session.test
    file copy [file join $session_cases inverter.spice] $folder
    return $folder
}

# Write a session deck
# The session starts at the first corner and switches to each next one. An edit, when
# given, is a command that gets the path of each later corner's run-time copy and changes
# it before its lines go into the deck: the planted fault of a test.
proc session_deck {name corner_list {edit {}}} {
    set folder [run_folder $name]
    set names [lmap corner $corner_list {dict get $corner name}]
    set lines [list "* Inverter in one session, [join $names { then }], written by tests/session.test"]
    lappend lines [mutrim::session::header [lindex $corner_list 0] $folder] {*}[inverter_lines] .control
    set first 1
    foreach corner $corner_list {
        if {!$first && $edit eq ""} {
            lappend lines {*}[mutrim::session::switch_lines $corner $folder]
        } elseif {!$first} {
            set copy [mutrim::session::write_copy $corner $folder]
            {*}$edit $copy
            lappend lines {*}[split [string trimright [read_text $folder [file tail $copy]] \n] \n] reset
        }
        set first 0
        lappend lines "tran 1p 5n" {*}[mutrim::session::check_lines $corner vp] {*}[delay_lines $corner]
    }
    lappend lines .endc .end
    write_text $folder deck.sp [join $lines \n]\n
    return [dict create key $name folder $folder deck deck.sp]
}

# Write a deck with the kit's whole section
proc kit_deck {name corner} {
    set folder [run_folder $name]
    set models [dict get [mutrim::spice::tools] models]
    set lines [list \
        "* Inverter with the kit's whole [dict get $corner process] section at [dict get $corner name], written by tests/session.test" \
        ".lib $models [dict get $corner process]" \
        ".temp [dict get $corner temp]" \
        ".param vdd=[dict get $corner vdd]" \
        {*}[inverter_lines] \
        .control \
        "tran 1p 5n" \
        "echo corner_name = [dict get $corner name]" \
        {*}[delay_lines $corner] \
        .endc .end]
    write_text $folder deck.sp [join $lines \n]\n
    return [dict create key $name folder $folder deck deck.sp]
}

# Read the delays of each section
# Returns a list of corner name, fall and rise in ps to 4 significant digits, or "missing".
proc delays_of {text} {
    set result {}
    set sections [regexp -all -inline -line {^corner_name = (\S+)$} $text]
    set bodies [lrange [split [regsub -all -line {^corner_name = \S+$} $text \x01] \x01] 1 end]
    foreach {- name} $sections body $bodies {
        set values [dict get [mutrim::spice::read_log $body 0] values]
        set figures [list $name]
        foreach figure {y_fall_s y_rise_s} {
            if {[dict exists $values $figure] && [mutrim::spice::is_number [dict get $values $figure]]} {
                lappend figures [format %.4g [expr {[dict get $values $figure] * 1e12}]]
            } else {
                lappend figures missing
            }
        }
        lappend result $figures
    }
    return $result
}

# Run decks, two at once
# Returns a dict of key -> {status text}, and reports each run's delays as it ends.
proc run_decks {jobs} {
    global outcomes
    set ngspice [dict get [mutrim::spice::tools] ngspice]
    set outcomes [dict create]
    if {[llength $jobs] == 1} {
        puts "session: running one ngspice run"
    } else {
        puts "session: running [llength $jobs] ngspice runs, two at once"
    }
    mutrim::spice::run_jobs $ngspice $jobs 2 report_run
    return $outcomes
}

# Report an ended run
proc report_run {key status text seconds} {
    global outcomes
    dict set outcomes $key [list $status $text]
    set shown {}
    foreach section [delays_of $text] {
        lassign $section name fall rise
        lappend shown "$name fall $fall ps, rise $rise ps"
    }
    puts "session: $key ended with status $status in [format %.1f $seconds] s: [join $shown {; }]"
}

# Plant a misspelt parameter name
proc misspell {path} {
    edit_pattern [file dirname $path] [file tail $path] \
        {^alterparam sw_u0_sky130_fd_pr__nfet_01v8 =} {alterparam sw_u0_sky130_fd_pr__nfet_01v9 =}
}

# Plant a garbled value
# Replaces a parameter's value in the copy, such as a zero by the letter O.
proc garble {parameter value garbled path} {
    edit_text [file dirname $path] [file tail $path] "alterparam $parameter = $value\n" "alterparam $parameter = $garbled\n"
}

# Drop the temperature line
proc drop_temperature {path} {
    edit_pattern [file dirname $path] [file tail $path] {^alterparam tc = .*\n} {}
}

# Make a kit copy
# A folder that stands in for PDK_ROOT, holding the kit's five parameter files. Returns it.
proc kit_copy {} {
    set root [exec mktemp -d]
    set target [file join $root sky130A libs.tech combined continuous]
    file mkdir $target
    foreach process $mutrim::session::processes {
        file copy [mutrim::session::parameter_file $process] $target
    }
    return $root
}

# Run a script with PDK_ROOT set to a folder
proc with_kit {root script} {
    global env
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) $root
    set failed [catch {uplevel 1 $script} result options]
    set env(PDK_ROOT) $saved
    return -options $options $result
}

check session-kit-equal "one session, tt then ss and ss then tt, gives the kit sections' delays to 4 digits at both corners" -body {
    set outcomes [run_decks [list \
        [kit_deck kit_tt $tt] [kit_deck kit_ss $ss] \
        [session_deck tt_then_ss [list $tt $ss]] [session_deck ss_then_tt [list $ss $tt]]]]
    set kit [dict create]
    set problems {}
    foreach key {kit_tt kit_ss} {
        lassign [dict get $outcomes $key] status text
        foreach error [dict get [mutrim::spice::read_log $text $status] errors] {
            lappend problems "$key: $error"
        }
        foreach section [delays_of $text] {
            dict set kit [lindex $section 0] [lrange $section 1 2]
        }
    }
    foreach key {tt_then_ss ss_then_tt} {
        lassign [dict get $outcomes $key] status text
        if {$status != 0} {
            lappend problems "$key exited with status $status"
        }
        lassign [verdict $text [expr {$key eq "tt_then_ss" ? [list $tt $ss] : [list $ss $tt]}]] outcome message
        if {$outcome ne "passes"} {
            lappend problems "$key: $message"
        }
        foreach section [delays_of $text] {
            set name [lindex $section 0]
            set figures [lrange $section 1 2]
            if {"missing" in $figures || ![dict exists $kit $name] || "missing" in [dict get $kit $name]} {
                lappend problems "$key at $name: a delay is missing"
            } elseif {$figures ne [dict get $kit $name]} {
                lappend problems "$key at $name: fall and rise $figures ps, the kit's [dict get $kit $name] ps"
            }
        }
    }
    list [dict get $kit tt_025C_1v80] [dict get $kit ss_100C_1v60] $problems
} -match glob -result {{* *} {* *} {}}

check session-misspelt "a run-time copy with a misspelt parameter name fails its check with ngspice's refusal, though ngspice exits 0" -body {
    set outcomes [run_decks [list [session_deck misspelt [list $tt $ss] misspell]]]
    lassign [dict get $outcomes misspelt] status text
    lassign [verdict $text [list $tt $ss]] outcome message
    list $status $outcome $message
} -result {0 fails {ngspice printed: Error: parameter 'sw_u0_sky130_fd_pr__nfet_01v9' not found,
ngspice printed: command 'alterparam' skipped}}

check session-garbled "a run-time copy whose sense parameter reads 0.O15 stops ngspice and fails, and one whose tc reads 1OO fails naming corner_temp_c at ss_100C_1v60, since ngspice reads it as 1 and says nothing" -body {
    set outcomes [run_decks [list \
        [session_deck garbled_parameter [list $tt $ss] {garble sw_vth0_sky130_fd_pr__nfet_01v8 0.015 0.O15}] \
        [session_deck garbled_temperature [list $tt $ss] {garble tc 100 1OO}]]]
    lassign [dict get $outcomes garbled_parameter] status text
    lassign [verdict $text [list $tt $ss]] outcome message
    set stopped [list $status $outcome [string match "*ngspice printed: ERROR: fatal error in ngspice, exit(1)*" $message] \
        [string match "*\nthe log has no section for corner ss_100C_1v60" $message]]
    lassign [dict get $outcomes garbled_temperature] status text
    list $stopped [list $status {*}[verdict $text [list $tt $ss]]]
} -result {{1 fails 1 1} {0 fails {corner ss_100C_1v60: corner_temp_c = 1.000000e+00, needs the corner's temperature, within 0.001 C}}}

check session-no-temperature "a run-time copy without its alterparam tc line, switching tt to ss, fails naming corner_temp_c at ss_100C_1v60" -body {
    set outcomes [run_decks [list [session_deck no_temperature [list $tt $ss] drop_temperature]]]
    lassign [dict get $outcomes no_temperature] status text
    lassign [verdict $text [list $tt $ss]] outcome message
    list $status $outcome $message
} -result {0 fails {corner ss_100C_1v60: corner_temp_c = 2.500000e+01, needs the corner's temperature, within 0.001 C}}

check session-copy "a run-time copy holds every corner parameter, then tc and vdd, and lives in the folder given" -body {
    set folder [file join $runs copy]
    file delete -force $folder
    set path [mutrim::session::write_copy $ss $folder]
    set lines [split [string trimright [read_text $folder [file tail $path]] \n] \n]
    set alters [lsearch -all -inline $lines alterparam*]
    list [file tail $path] [llength $alters] [lrange $alters end-1 end] \
        [lsearch -inline $alters {alterparam sw_polycd = *}] [lindex [mutrim::session::switch_lines $ss $folder] end]
} -result {corner.ss_100C_1v60.spice 44 {{alterparam tc = 100} {alterparam vdd = 1.60}} {alterparam sw_polycd = 5.5e-9} reset}

check session-values "sw_polycd is 0.0 at tt and 5.5e-09 at ss, the braced numbers of the kit's files, and all five processes give 42 parameters" -body {
    list [dict get [mutrim::session::corner_values tt] sw_polycd] \
        [expr {[dict get [mutrim::session::corner_values ss] sw_polycd] == 5.5e-09}] \
        [lmap process {tt ss ff sf fs} {dict size [mutrim::session::corner_values $process]}]
} -result {0.0 1 {42 42 42 42 42}}

set empty_kit [exec mktemp -d]
check session-values-bad "an unknown process, a missing process file, a garbled .param line and a term after the braces each fail" -body {
    set missing [with_kit $empty_kit {failure_of {mutrim::session::corner_values tt}}]
    file delete -force $empty_kit
    list [failure_of {mutrim::session::corner_values tf}] $missing \
        [failure_of {mutrim::session::read_parameters [file join $session_cases garbled.parameters.spice]}] \
        [failure_of {mutrim::session::read_parameters [file join $session_cases extra_term.parameters.spice]}]
} -result [list \
    {MUTRIM {unknown process 'tf'; the session knows tt, ss, ff, sf, fs}} \
    [list MUTRIM "cannot read [file join $empty_kit sky130A libs.tech combined continuous parameters_fet_tt.spice]"] \
    [list MUTRIM "[file join $session_cases garbled.parameters.spice] line 5: cannot read '.param sw_polycd = 0.0+corner_factor*5.5e-09 + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,1.5e-09,1)'"] \
    [list MUTRIM "[file join $session_cases extra_term.parameters.spice] line 4: cannot read the term '+ 1e-09' after the braces"]]

check session-processes "a process whose parameters come in another order, or whose sense parameter equals another's, stops the session" -body {
    set root [kit_copy]
    set continuous [file join $root sky130A libs.tech combined continuous]
    set text [read_text $continuous parameters_fet_ff.spice]
    set first [lindex [regexp -inline -line {^\.param sw_tox_lv_corner .*$} $text] 0]
    set second [lindex [regexp -inline -line {^\.param sw_tox_hv_corner .*$} $text] 0]
    write_text $continuous parameters_fet_ff.spice [string map [list $first\n$second $second\n$first] $text]
    set order [with_kit $root {failure_of {mutrim::session::header $tt [file join $runs processes]}}]
    file copy -force [mutrim::session::parameter_file ff] $continuous
    edit_pattern $continuous parameters_fet_fs.spice \
        {^(\.param sw_vth0_sky130_fd_pr__nfet_01v8 = \{0\.0\+corner_factor\*)0\.027(\})} {\1-0.027\2}
    set same [with_kit $root {failure_of {mutrim::session::write_copy $tt [file join $runs processes]}}]
    file delete -force $root
    list $order $same
} -match glob -result {{MUTRIM {*parameters_fet_ff.spice gives sw_tox_hv_corner as parameter 1, where *parameters_fet_tt.spice gives sw_tox_lv_corner; one session cannot switch between them with alterparam alone}} {MUTRIM {sw_vth0_sky130_fd_pr__nfet_01v8 is -0.027 at both sf and fs, so a run could not show which of them it simulated}}}

# Read a log case
# good.out and wrong_order.out are ngspice's output of the decks tt_then_ss and ss_then_tt
# of session-kit-equal, without the progress lines. missing_ss.out is good.out cut after the
# tt section, and error.out is good.out with a failed measure at ss.
proc log_case {name} {
    global session_cases
    return [read_text $session_cases $name.out]
}

# Set a figure in one corner's section of a log
proc set_section_figure {text corner_name figure value} {
    set start [string first "corner_name = $corner_name\n" $text]
    if {$start < 0} {
        error "the log has no section for $corner_name"
    }
    set head [string range $text 0 $start-1]
    set tail [string range $text $start end]
    set pattern [string map [list NAME $figure] {(?n)^NAME = \S+$}]
    if {[regsub $pattern $tail "$figure = $value" tail] == 0} {
        error "the section for $corner_name has no $figure"
    }
    return $head$tail
}

check session-log-good "the log of the session tt then ss passes with two sections" -body {
    verdict [log_case good] [list $tt $ss]
} -result {passes 2}

check session-log-missing "a log whose section for ss_100C_1v60 is missing fails naming it" -body {
    verdict [log_case missing_ss] [list $tt $ss]
} -result {fails {the log has no section for corner ss_100C_1v60}}

check session-log-order "a log of ss then tt, checked as tt then ss, fails as out of order" -body {
    verdict [log_case wrong_order] [list $tt $ss]
} -result {fails {the section for corner ss_100C_1v60 is out of order: the next corner asked for is tt_025C_1v80
the section for corner tt_025C_1v80 is out of order: it comes after the last corner asked for}}

check session-log-error "a log with Error lines fails with each of them" -body {
    verdict [log_case error] [list $tt $ss]
} -result {fails {ngspice printed: Error: measure  y_rise_s  trig(TRIG) : out of interval
ngspice printed: Error: no such vector y_rise_s}}

check session-log-refusal "a refusal of alterparam without the word error fails" -body {
    verdict "   command 'alterparam' skipped\n[log_case good]" [list $tt $ss]
} -result {fails {ngspice printed: command 'alterparam' skipped}}

check session-log-extra "a section for a corner not asked for fails, and so does a missing figure or one that is no number" -body {
    set extra [string map {{corner_name = ss_100C_1v60} {corner_name = ff_n40C_1v95}} [log_case good]]
    set dropped [regsub -line {^corner_vdd_v = 1.600000e\+00\n} [log_case good] ""]
    set nan [set_section_figure [log_case good] tt_025C_1v80 corner_param nan]
    list [verdict $extra [list $tt $ss]] [verdict $dropped [list $tt $ss]] [verdict $nan [list $tt $ss]]
} -result {{fails {the log has a section for corner ff_n40C_1v95, which was not asked for
the log has no section for corner ss_100C_1v60}} {fails {corner ss_100C_1v60: corner_vdd_v is missing}} {fails {corner tt_025C_1v80: corner_param is not a number: 'nan'}}}

check session-log-no-corner "a check with no corner asked for fails, even on a good log" -body {
    failure_of {mutrim::session::verify [log_case good] {}}
} -result {MUTRIM {no corner asked for, so the session's log cannot be checked}}

check session-log-repeat "two sections of one corner in a row, as two trans at a corner give, pass as two sections" -body {
    set text [log_case good]
    set start [string first "corner_name = ss_100C_1v60" $text]
    set section [string range $text $start [string first "Note: Simulation" $text]-1]
    verdict [string range $text 0 $start-1]$section$section [list $tt $ss]
} -result {passes 3}

check session-log-temperature "a temperature passes 0.0009 C from 100 C and fails 0.0011 C from it, on either side" -body {
    lmap value {100.0009 100.0011 99.9991 99.9989} {
        lindex [verdict [set_section_figure [log_case good] ss_100C_1v60 corner_temp_c $value] [list $tt $ss]] 0
    }
} -result {passes fails passes fails}

check session-log-supply "a supply passes 0.9 mV from 1.6 V and fails 1.1 mV from it, on either side" -body {
    lmap value {1.6009 1.6011 1.5991 1.5989} {
        lindex [verdict [set_section_figure [log_case good] ss_100C_1v60 corner_vdd_v $value] [list $tt $ss]] 0
    }
} -result {passes fails passes fails}

check session-log-parameter "the sense parameter passes 0.9e-6 from 15 mV and fails 1.1e-6 from it, relative, on either side, and needs 0 exactly at tt" -body {
    set at_ss [lmap value {15.0000135 15.0000165 14.9999865 14.9999835} {
        lindex [verdict [set_section_figure [log_case good] ss_100C_1v60 corner_param $value] [list $tt $ss]] 0
    }]
    list $at_ss [verdict [set_section_figure [log_case good] tt_025C_1v80 corner_param 1e-9] [list $tt $ss]]
} -result {{passes fails passes fails} {fails {corner tt_025C_1v80: corner_param = 1e-9, needs 0.0 (sw_vth0_sky130_fd_pr__nfet_01v8 in mV) within a relative 1e-6}}}

check session-netlist "the inverter and a hierarchy of inverters pass with their device counts" -body {
    list [mutrim::session::check_netlist [file join $session_cases inverter.spice]] \
        [mutrim::session::check_netlist [file join $session_cases hierarchy.spice]]
} -result {2 2}

check session-netlist-bad "a netlist with no devices, a special_nfet_01v8, a 5 V nfet or a missing file fails" -body {
    list [failure_of {mutrim::session::check_netlist [file join $session_cases no_devices.spice]}] \
        [failure_of {mutrim::session::check_netlist [file join $session_cases special_nfet.spice]}] \
        [failure_of {mutrim::session::check_netlist [file join $session_cases thick_oxide.spice]}] \
        [failure_of {mutrim::session::check_netlist [file join $session_cases none.spice]}]
} -result [list \
    [list MUTRIM "[file join $session_cases no_devices.spice] has no devices"] \
    [list MUTRIM "X0 in [file join $session_cases special_nfet.spice] uses sky130_fd_pr__special_nfet_01v8, which one session cannot switch between corners: the kit gives it one model file per corner"] \
    [list MUTRIM "M3 in [file join $session_cases thick_oxide.spice] uses sky130_fd_pr__nfet_g5v0d10v5, which one session cannot switch between corners: the session runs only sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8, sky130_fd_pr__pfet_01v8_hvt, sky130_fd_pr__nfet_01v8_lvt, sky130_fd_pr__pfet_01v8_lvt"] \
    [list MUTRIM "cannot read [file join $session_cases none.spice]"]]

tcltest::cleanupTests
