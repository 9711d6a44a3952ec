# Mask-hint and threshold checks

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $project_root tcl hints.tcl]

set hint_cases [file join $cases hints]

# Run the gate check on a case
proc gate_check {case} {
    set path [file join $::hint_cases $case.mag]
    if {[catch {mutrim::hints::check_gates $path} message]} {
        return [list fails $message]
    }
    return [list passes $message]
}

check hints-gate-at-limit "a standard-Vt gate 0.18 um from the hvtp hint passes" -body {
    lindex [gate_check hint_at_limit] 0
} -result passes

check hints-gate-inside-limit "a standard-Vt gate 0.175 um from the hvtp hint fails naming hvtp.4 and the distance" -body {
    lassign [gate_check hint_inside_limit] verdict message
    list $verdict [string match "*lies 0.175 um from the hvtp hint, under the 0.18 um of hvtp.4*" $message]
} -result {fails 1}

check hints-gate-under-hint "a standard-Vt gate under the hvtp hint fails at distance 0" -body {
    lassign [gate_check hint_over_gate] verdict message
    list $verdict [string match "*gate at (0.500, 1.500) um lies 0.000 um from the hvtp hint*" $message]
} -result {fails 1}

check hints-high-at-limit "a standard-Vt gate 0.36 um from a high-Vt gate passes" -body {
    lindex [gate_check high_at_limit] 0
} -result passes

check hints-high-inside-limit "a standard-Vt gate 0.355 um from a high-Vt gate fails" -body {
    lassign [gate_check high_inside_limit] verdict message
    list $verdict [string match "*lies 0.355 um from a high-Vt gate*" $message]
} -result {fails 1}

check hints-cells-keep-rule "both cells keep their standard-Vt gates clear of hvtp" -body {
    set lines {}
    foreach cell {mu_c2_1 mu_exor2_1} {
        lappend lines [mutrim::hints::check_gates [file join $project_root cells $cell.mag]]
    }
    set lines
} -result {{2 standard-Vt and 6 high-Vt pfet gates keep hvtp.4} {2 standard-Vt and 2 high-Vt pfet gates keep hvtp.4}}

check hints-c2b-keeps-rule "mu_c2b_1 keeps its two standard-Vt gates clear of hvtp" -body {
    mutrim::hints::check_gates [file join $project_root cells mu_c2b_1.mag]
} -result {2 standard-Vt and 6 high-Vt pfet gates keep hvtp.4}

check hints-missing-file "a missing .mag fails" -body {
    catch {mutrim::hints::check_gates [file join $hint_cases no_such_cell.mag]} message
    string match "*no_such_cell.mag*" $message
} -result 1

tcltest::cleanupTests
