# Characteriser tests

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
foreach package {spice session model characterise liberty liberty_writer} {
    source [file join $project_root tcl $package.tcl]
}

set characterise_cases [file join $cases characterise]
set limits [file join $project_root signoff mutrim.limits.toml]
set corners [mutrim::spice::read_corners $limits]
set tt [lindex [mutrim::spice::pick_corners $corners tt_025C_1v80] 0]
set ss [lindex [mutrim::spice::pick_corners $corners ss_100C_1v60] 0]
set kit_netlist [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]

# Give an error's message and code
proc failure_of {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    return [list [lindex [dict get $options -errorcode] 0] $message]
}

# Give a case's path
proc case {name} {
    return [file join $::characterise_cases $name]
}

# Plan one corner
# As write_deck plans it: the corner's thresholds and table points.
proc plan_of {model corner swing} {
    set threshold [mutrim::characterise::thresholds [dict get $model library] $corner $swing]
    set points [mutrim::characterise::points [dict get $model library] $threshold]
    return [dict create [dict get $corner name] [dict create threshold $threshold points $points]]
}

# List the figures that a deck prints
#
# Reads the print lines of every point and of the leakage operating points, as write_deck
# writes them for the first corner. Returns a dict of names (in order) and states (the
# leakage state of each operating point, by index).
proc deck_figures {model events corner plan} {
    set lines {}
    foreach point [dict get $plan [dict get $corner name] points] {
        set threshold [dict get $plan [dict get $corner name] threshold]
        lappend lines {*}[mutrim::characterise::point_lines $model $events $point $corner $threshold \
            "c0p[dict get $point index]" [dict get $point reference] [dict get $point datasheet]]
    }
    lappend lines {*}[mutrim::characterise::leakage_lines $model $events $corner c0]
    set names [lmap line $lines {expr {[regexp {^print (\S+)$} $line -> name] ? $name : [continue]}}]
    set states [lmap line $lines {expr {[regexp {^\* leakage state (\S+)$} $line -> when] ? $when : [continue]}}]
    return [dict create names $names states $states]
}

# Set the leakage currents
#
# The currents are in A, as ngspice gives a source's current, negative when it delivers.
# By hand, leakage is -(sum of V I) over the supplies and the inputs: at A&!B, 1.8 V times
# (1 nA + 0.1 nA) from VPWR and VPB plus 1.8 V times 0.1 nA from A, with B at 0 V, is
# 2.16 nW. The same gives 3.78 nW at !A&!B, 5.94 nW at !A&B and 7.92 nW at A&B.
set leakage_currents {
    A&!B  {vpwr -1e-9 vpb -1e-10 a -1e-10 b -2e-10}
    !A&!B {vpwr -2e-9 vpb -1e-10 a -1e-10 b -2e-10}
    !A&B  {vpwr -3e-9 vpb -1e-10 a -1e-10 b -2e-10}
    A&B   {vpwr -4e-9 vpb -1e-10 a -1e-10 b -2e-10}
}

# Give the figures of a clean run
#
# Every figure the deck prints, with values that pass collect. The delay at slew index ROW
# and load index COLUMN is 0.1 + 0.01 ROW + 0.001 COLUMN ns and the output slew 0.05 +
# 0.01 ROW + 0.001 COLUMN ns, so that a table read on swapped axes shows. Each event draws
# 0.11 pC from the supplies, each input driver gives 1 fJ, each moving input draws 1.8 fC
# and each output ends on its rail.
proc clean_values {model events corner plan} {
    global leakage_currents
    set vdd [dict get $corner vdd]
    set points [dict get $plan [dict get $corner name] points]
    set figures [deck_figures $model $events $corner $plan]
    set outputs [dict create]
    foreach output [dict get $model outputs] {
        dict set outputs [string tolower $output] $output
    }
    set values [dict create]
    foreach name [dict get $figures names] {
        if {[regexp {^c0p(\d+)([ds])(\d+)_(\w+)$} $name -> point kind event output]} {
            set row [dict get [lindex $points $point] row]
            set column [dict get [lindex $points $point] column]
            set base [expr {$kind eq "d" ? 0.1 : 0.05}]
            dict set values $name [expr {($base + 0.01 * $row + 0.001 * $column) * 1e-9}]
        } elseif {[regexp {^c0p\d+v(\d+)_(\w+)$} $name -> event output]} {
            set level [dict get [lindex $events $event] after [dict get $outputs $output]]
            dict set values $name [expr {$level * $vdd}]
        } elseif {[regexp {^c0p\d+([ebqw])\d+} $name -> kind]} {
            dict set values $name [dict get {e -1.0e-13 b -0.1e-13 q -1.8e-15 w 1e-15} $kind]
        } elseif {[regexp {^c0o(\d+)_(\w+)$} $name -> index source]} {
            set when [lindex [dict get $figures states] $index]
            dict set values $name [dict get $leakage_currents $when $source]
        } else {
            error "no clean value for the figure $name"
        }
    }
    return $values
}

# Set up the follow_a case
# Reads its model and events and plans tt_025C_1v80.
set follow [mutrim::model::read [case follow_a.views]]
set follow_events [mutrim::model::events $follow]
set follow_plan [plan_of $follow $tt {}]
set follow_values [clean_values $follow $follow_events $tt $follow_plan]

# Collect follow_a at tt_025C_1v80
# changes is a dict of figures to set, each to a value, or to the word none to drop it.
proc collect_follow {{changes {}}} {
    global follow follow_events follow_plan follow_values tt
    set values $follow_values
    dict for {name value} $changes {
        if {![dict exists $values $name]} {
            error "the deck prints no $name"
        }
        if {$value eq "none"} {
            set values [dict remove $values $name]
        } else {
            dict set values $name $value
        }
    }
    return [mutrim::characterise::collect follow_a $follow $follow_events $tt $follow_plan 0 $values]
}

# Give a collect's outcome
# "passes", or "fails: " and the message of an input error.
proc outcome {script} {
    set failure [uplevel 1 [list failure_of $script]]
    if {$failure eq "no error"} {
        return passes
    }
    if {[lindex $failure 0] ne "MUTRIM"} {
        error [lindex $failure 1]
    }
    return "fails: [lindex $failure 1]"
}

# Give the capacitances in pF to 6 digits
proc capacitances {result} {
    dict map {pin edges} [dict get $result capacitance] {
        dict map {edge value} $edges {format %.6g $value}
    }
}

# Give a timing table
proc timing_table {result edge figure} {
    return [dict get $result timing {A Y positive_unate} $edge $figure]
}

# Check the thresholds

check characterise-thresholds-row "the row library's thresholds are 0.2, 0.8 and 0.5 at every corner" -body {
    lsort -unique [lmap corner $corners {mutrim::characterise::thresholds row $corner {}}]
} -result {{lower 0.2 upper 0.8 delay 0.5}}

check characterise-thresholds-gdi "the gdi library's thresholds lie the inset inside each corner's locked swing, to 0.001 of the supply" -body {
    set swing [mutrim::characterise::locked_swing $limits]
    set inset $mutrim::characterise::gdi_inset
    lmap corner $corners {
        set name [dict get $corner name]
        set vdd [dict get $corner vdd]
        set vol [dict get $swing $name vol]
        set voh [dict get $swing $name voh]
        set threshold [mutrim::characterise::thresholds gdi $corner $swing]
        set lower [expr {[dict get $threshold lower] * $vdd}]
        set upper [expr {[dict get $threshold upper] * $vdd}]
        set problems {}
        if {!($vol < $lower && $lower < $upper && $upper < $voh)} {
            lappend problems "$lower V and $upper V are not inside $vol V to $voh V"
        }
        if {abs($lower - ($vol + $inset * ($voh - $vol))) > 0.0005 * $vdd} {
            lappend problems "lower $lower V is not $inset of the swing above $vol V"
        }
        if {abs($upper - ($voh - $inset * ($voh - $vol))) > 0.0005 * $vdd} {
            lappend problems "upper $upper V is not $inset of the swing below $voh V"
        }
        if {[dict get $threshold delay] != 0.5} {
            lappend problems "delay [dict get $threshold delay]"
        }
        list $name $problems
    }
} -result {{tt_025C_1v80 {}} {ss_100C_1v60 {}} {ff_n40C_1v95 {}} {sf_025C_1v80 {}} {fs_025C_1v80 {}}}

check characterise-swing-empty "a swing of 1 mV passes, and one whose VOH equals or lies below its VOL fails" -body {
    lmap voh {0.751 0.75 0.749} {
        outcome {mutrim::characterise::thresholds gdi $tt [dict create tt_025C_1v80 [dict create vol 0.75 voh $voh]]}
    }
} -result {passes {fails: the locked swing at tt_025C_1v80 is empty: VOL 0.75 V, VOH 0.75 V} {fails: the locked swing at tt_025C_1v80 is empty: VOL 0.75 V, VOH 0.749 V}}

check characterise-swing-missing "a corner with no swing row, or with a VOL row and no VOH row, fails" -body {
    list [outcome {mutrim::characterise::thresholds gdi $ss [mutrim::characterise::locked_swing [case swing_vol_only.limits.toml]]}] \
        [outcome {mutrim::characterise::thresholds gdi $tt [mutrim::characterise::locked_swing [case swing_vol_only.limits.toml]]}]
} -result {{fails: the locked rows give no swing of mu_gdimux2_1 at ss_100C_1v60} {fails: the locked rows give no swing of mu_gdimux2_1 at tt_025C_1v80}}

check characterise-swing-bad "a missing limits file, a swing row with no bound and one with no corners each fail" -body {
    list [failure_of {mutrim::characterise::locked_swing [case none.limits.toml]}] \
        [failure_of {mutrim::characterise::locked_swing [case swing_no_bound.limits.toml]}] \
        [failure_of {mutrim::characterise::locked_swing [case swing_no_corners.limits.toml]}]
} -result [list \
    [list MUTRIM "cannot read [case none.limits.toml]"] \
    [list MUTRIM "[case swing_no_bound.limits.toml]: a row on gdiswing.vol_v has no max or no corners"] \
    [list MUTRIM "[case swing_no_corners.limits.toml]: a row on gdiswing.voh_v has no min or no corners"]]

# Where two rows bound one level, the narrowest swing must win whatever their order: the
# highest VOL, 0.75 V, and the lowest VOH, 1.00 V.
check characterise-swing-order "two rows on each swing figure give the highest VOL and the lowest VOH, in either order" -body {
    list [mutrim::characterise::locked_swing [case swing_worst_first.limits.toml]] \
        [mutrim::characterise::locked_swing [case swing_worst_last.limits.toml]]
} -result {{tt_025C_1v80 {vol 0.75 voh 1.0}} {tt_025C_1v80 {vol 0.75 voh 1.0}}}

# A bound such as 0.7O must stop the run as an input error naming the file and the value,
# not on Tcl's own arithmetic error.
check characterise-swing-garbled "a swing bound that reads 0.7O fails as an input error naming the file and the value" -body {
    failure_of {mutrim::characterise::thresholds gdi $tt [mutrim::characterise::locked_swing [case swing_garbled.limits.toml]]}
} -match glob -result "MUTRIM *swing_garbled.limits.toml*0.7O*"

check characterise-points "a corner has 25 points, the reference at the second slew and least load and the datasheet at the second slew and third load" -body {
    set row [mutrim::characterise::points row [mutrim::characterise::thresholds row $tt {}]]
    set gdi [mutrim::characterise::points gdi [dict create lower 0.45 upper 0.55 delay 0.5]]
    set picked {}
    foreach points [list $row $gdi] {
        set reference [lmap point $points {expr {[dict get $point reference] ? $point : [continue]}}]
        set datasheet [lmap point $points {expr {[dict get $point datasheet] ? $point : [continue]}}]
        lappend picked [llength $points] \
            [lmap point [concat $reference $datasheet] {list [dict get $point slew] [dict get $point load]}]
    }
    set picked
} -result {25 {{0.05 0.0005} {0.05 0.005}} 25 {{0.00833333 0.0005} {0.00833333 0.002}}}

# Check the output levels

# Judge a level at every corner
#
# A gdi output's bounds are those of mu_gdimux2_1, vdd/2 - 0.02 V and vdd/2 + 0.05 V, and a
# row output's limit lies 10 % of the supply from its rail. The level is offset V past the
# limit, to 0.1 mV as ngspice prints it. Returns the corners whose verdict differs from the
# one expected.
proc level_misses {model expected offset verdict} {
    global corners
    set misses {}
    foreach corner $corners {
        set vdd [dict get $corner vdd]
        if {[dict exists $model levels Y]} {
            set bound [lindex {{vdd / 2.0 - 0.02} {vdd / 2.0 + 0.05}} $expected]
            set limit [expr [string map [list vdd $vdd] $bound]]
        } else {
            set limit [expr {$expected ? 0.9 * $vdd : 0.1 * $vdd}]
        }
        set level [format %.4f [expr {$expected ? $limit - $offset : $limit + $offset}]]
        if {[mutrim::characterise::level_passes $model Y $expected $level $vdd] != $verdict} {
            lappend misses "[dict get $corner name] at $level V"
        }
    }
    return $misses
}

set exor [mutrim::model::read [file join $project_root cells mu_exor2_1.views]]
set gdimux [mutrim::model::read [file join $project_root cells mu_gdimux2_1.views]]

check characterise-level-row-past "a row output 0.1 vdd plus 1 mV from its rail fails, both levels, at every corner" -body {
    list [level_misses $exor 0 0.001 0] [level_misses $exor 1 0.001 0]
} -result {{} {}}

# An output exactly 10 % below the supply, 1.44 V at 1.60 V and 1.755 V at 1.95 V, lies past
# 0.1 vdd in binary floating point, so the comparison needs its slack.
check characterise-level-row-at "a row output exactly 0.1 vdd from its rail passes, both levels, at every corner" -body {
    list [level_misses $exor 0 0 1] [level_misses $exor 1 0 1]
} -result {{} {}}

check characterise-level-gdi-past "a gdi output 1 mV past its bound fails, both levels, at every corner" -body {
    list [level_misses $gdimux 0 0.001 0] [level_misses $gdimux 1 0.001 0]
} -result {{} {}}

# The bound vdd/2 + 0.05 at 1.80 V is 0.9500000000000001 in binary floating point, so a level
# of exactly 0.95 V, and 0.85 V at 1.60 V, need the comparison's slack.
check characterise-level-gdi-at "a gdi output exactly at its bound passes, both levels, at every corner" -body {
    list [level_misses $gdimux 0 0 1] [level_misses $gdimux 1 0 1]
} -result {{} {}}

# Check the collected figures

check characterise-collect-clean "the clean figures of follow_a collect into 5 by 5 tables, the deck printing every figure collect reads" -body {
    set result [collect_follow]
    list [dict keys [dict get $result timing]] [dict keys [dict get $result power]] \
        [llength [timing_table $result rise delay]] [lsort -unique [lmap row [timing_table $result rise delay] {llength $row}]] \
        [dict keys [dict get $result hidden]] [capacitances $result]
} -result {{{A Y positive_unate}} {{Y A}} 5 5 B {A {rise 0.001 fall 0.001} B {rise 0.001 fall 0.001}}}

# Raise one event's figure
# Returns changes for collect_follow: FIGURE of FIRST gets the clean value plus extra, or
# of SECOND when swap is 1, for every point that prints it.
proc raise_one {figure first second extra swap} {
    global follow_values
    set changes [dict create]
    set event [expr {$swap ? $second : $first}]
    dict for {name value} $follow_values {
        if {[regexp "^c0p\\d+${figure}${event}_y\$" $name]} {
            dict set changes $name [expr {$value + $extra}]
        }
    }
    return $changes
}

check characterise-collect-delay "the delay and slew tables take the greater of A's two rises, B = 0 (event 0) or B = 1 (event 3), in both orders" -body {
    set tables {}
    foreach figure {d s} name {delay slew} {
        foreach swap {0 1} {
            set result [collect_follow [raise_one $figure 0 3 20e-12 $swap]]
            set table [timing_table $result rise $name]
            lappend tables [format %.4f [lindex $table 1 2]] [format %.4f [lindex $table 4 0]] \
                [format %.4f [lindex [timing_table $result fall $name] 1 2]]
        }
    }
    set tables
} -result {0.1320 0.1600 0.1120 0.1320 0.1600 0.1120 0.0820 0.1100 0.0620 0.0820 0.1100 0.0620}

check characterise-collect-fall "the fall tables take the greater of A's two falls, B = 0 (event 1) or B = 1 (event 4), in both orders" -body {
    lmap swap {0 1} {
        set result [collect_follow [raise_one d 1 4 30e-12 $swap]]
        format %.4f [lindex [timing_table $result fall delay] 2 3]
    }
} -result {0.1530 0.1530}

check characterise-collect-capacitance "capacitance takes the greater charge of A's two rises, 3.6 fC against 1.8 fC, in both orders" -body {
    lmap changes {{c0p5q0 -3.6e-15} {c0p5q3 -3.6e-15}} {
        dict get [capacitances [collect_follow $changes]] A
    }
} -result {{rise 0.002 fall 0.001} {rise 0.002 fall 0.001}}

# Work the energy by hand
#
# At slew 0.6 ns and load 0.05 pF the step is 3 + 2 x 1.0 + 80 x 0.05 = 9 ns, and C V^2 is
# 0.05 pF x 1.8 V x 1.8 V = 0.162 pJ. A's rise with B = 0 draws 0.11 pC from the supplies,
# 0.198 pJ, less 2.16 nW x 9 ns and 0.162 pJ, leaving 0.03598056 pJ. With B = 1 it draws
# 0.13 pC: 0.234 pJ less 7.92 nW x 9 ns and 0.162 pJ is 0.07192872 pJ. The mean is
# 0.05395464 pJ. A's falls draw 0.06 pC and 0.08 pC, with no C V^2: 0.108 pJ less 3.78 nW x
# 9 ns is 0.10796598 pJ, 0.144 pJ less 5.94 nW x 9 ns is 0.14394654 pJ, and their mean is
# 0.12595626 pJ.
check characterise-collect-energy "energy at 0.6 ns and 0.05 pF is the mean over A's two edges, less leakage over the step and C V^2 for the rise, as worked by hand" -body {
    set result [collect_follow {c0p19e0 -1.0e-13 c0p19e3 -1.2e-13 c0p19e1 -0.5e-13 c0p19e4 -0.7e-13}]
    list [format %.8g [lindex [dict get $result power {Y A} rise] 3 4]] \
        [format %.8g [lindex [dict get $result power {Y A} fall] 3 4]]
} -result {0.05395464 0.12595626}

check characterise-collect-leakage "leakage in nW at each state is -(sum of V I) over the operating point's sources, as worked by hand" -body {
    dict map {when value} [dict get [collect_follow] leakage] {format %.6g $value}
} -result {A&!B 2.16 !A&!B 3.78 !A&B 5.94 A&B 7.92}

check characterise-collect-datasheet "the datasheet delay is the greatest delay at 0.05 ns and 5 fF, the rise's or the fall's, and the energy sums the supplies and drivers of the 8 events" -body {
    set first [collect_follow {c0p7d0_y 0.3e-9 c0p7d1_y 0.2e-9}]
    set second [collect_follow {c0p7d0_y 0.2e-9 c0p7d4_y 0.3e-9}]
    list [format %.1f [dict get $first datasheet delay_ps]] [format %.1f [dict get $second datasheet delay_ps]] \
        [format %.1f [dict get $first datasheet energy_fj]] [dict size [dict get $first datasheet events]]
} -result {300.0 300.0 1600.0 8}

# The greatest datasheet delay must be a table value even when every delay at the
# datasheet point is below zero.
check characterise-collect-datasheet-negative "the datasheet delay is the greatest delay even when every delay at the datasheet point is below zero" -body {
    set changes [dict create]
    foreach event {0 3} {
        dict set changes c0p7d${event}_y -2e-12
    }
    foreach event {1 4} {
        dict set changes c0p7d${event}_y -1e-12
    }
    format %.1f [dict get [collect_follow $changes] datasheet delay_ps]
} -result -1.0

check characterise-collect-missing "a missing delay, reference level, charge or leakage current fails naming the figure" -body {
    lmap name {c0p19d3_y c0p5v0_y c0p5q3 c0o2_b} {
        outcome {collect_follow [dict create $name none]}
    }
} -result {{fails: follow_a at tt_025C_1v80, slew 0.6 ns, load 0.05 pF, event 3 (A rise): ngspice gave no c0p19d3_y} {fails: follow_a at tt_025C_1v80, event 0 (A rise): ngspice gave no c0p5v0_y} {fails: follow_a at tt_025C_1v80, event 3 (A rise): ngspice gave no c0p5q3} {fails: follow_a at tt_025C_1v80, leakage state !A&B: ngspice gave no c0o2_b}}

check characterise-collect-garbled "a delay that reads 1.2e-1O and a supply charge that reads nan each fail" -body {
    list [outcome {collect_follow {c0p19d3_y 1.2e-1O}}] [outcome {collect_follow {c0p0e2 nan}}]
} -result {{fails: follow_a at tt_025C_1v80, slew 0.6 ns, load 0.05 pF, event 3 (A rise): c0p19d3_y is not a number: '1.2e-1O'} {fails: follow_a at tt_025C_1v80, slew 0.01 ns, load 0.0005 pF, event 2 (B rise): c0p0e2 is not a number: 'nan'}}

check characterise-collect-rail "an output at the reference point on the other rail after A's rise, or after A's fall, fails" -body {
    list [outcome {collect_follow {c0p5v0_y 0.0}}] [outcome {collect_follow {c0p5v1_y 1.8}}]
} -result {{fails: follow_a at tt_025C_1v80, event 0 (A rise): Y is 0.000 V at the end of the step, not 1} {fails: follow_a at tt_025C_1v80, event 1 (A fall): Y is 1.800 V at the end of the step, not 0}}

check characterise-collect-step "a delay 1 ps inside the 9 ns step passes and 1 ps past it fails, and a slew of 1 fs passes where 0 fails" -body {
    lmap changes {{c0p19d0_y 8.999e-9} {c0p19d0_y 9.001e-9} {c0p19s0_y 1e-15} {c0p19s0_y 0}} {
        string range [outcome {collect_follow $changes}] 0 5
    }
} -result {passes fails: passes fails:}

check characterise-collect-no-reference "a plan with no reference point fails" -body {
    set plan [dict create tt_025C_1v80 [dict create threshold {lower 0.2 upper 0.8 delay 0.5} \
        points [lmap point [dict get $follow_plan tt_025C_1v80 points] {expr {[dict get $point reference] ? [continue] : $point}}]]]
    outcome {mutrim::characterise::collect follow_a $follow $follow_events $tt $plan 0 $follow_values}
} -result {fails: follow_a at tt_025C_1v80: no reference point}

# Read the Liberty back

# Find a group by type and first argument
proc group_of {items type {name {}}} {
    foreach group [mutrim::liberty::groups $items $type] {
        if {$name eq "" || [lindex $group 2 0] eq $name} {
            return $group
        }
    }
    error "no group $type $name"
}

# Read a simple attribute
proc attribute_of {items name} {
    set found [mutrim::liberty::attributes $items $name]
    if {[llength $found] != 1} {
        error "[llength $found] attributes $name"
    }
    return [lindex $found 0 2]
}

# Read a list of numbers
proc numbers_of {text} {
    return [lmap item [split $text ,] {string trim $item}]
}

# Read a table group
# Returns a dict of template, index_1, index_2 (empty in one dimension) and rows.
proc table_of {group} {
    set items [lindex $group 4]
    set table [dict create template [lindex $group 2 0] index_1 {} index_2 {} rows {}]
    foreach name {index_1 index_2} {
        foreach item [mutrim::liberty::complexes $items $name] {
            dict set table $name [numbers_of [lindex $item 2 0]]
        }
    }
    foreach item [mutrim::liberty::complexes $items values] {
        dict set table rows [lmap row [lindex $item 2] {numbers_of $row}]
    }
    return $table
}

# List a Liberty cell's tables
#
# Walks every group below the cell and returns a list of each group that holds values,
# named by the path of groups to it, such as "Y timing cell_rise", with its table.
proc tables_below {items path} {
    set found {}
    foreach item $items {
        if {[lindex $item 0] ne "group"} {
            continue
        }
        set name [lindex $item 1]
        if {$name eq "pin"} {
            set name [lindex $item 2 0]
        }
        if {[llength [mutrim::liberty::complexes [lindex $item 4] values]] > 0} {
            lappend found [concat $path $name] [table_of $item]
        } else {
            lappend found {*}[tables_below [lindex $item 4] [concat $path $name]]
        }
    }
    return $found
}

# Check a table's shape
#
# A table of a template with variable_2 needs index_1, index_2 and a row a slew. A table of
# one without needs index_1 and one row. Returns the problems.
proc shape_problems {library_items name table} {
    set problems {}
    set template [dict get $table template]
    set group {}
    foreach type {lu_table_template power_lut_template} {
        foreach candidate [mutrim::liberty::groups $library_items $type] {
            if {[lindex $candidate 2 0] eq $template} {
                set group $candidate
            }
        }
    }
    if {$group eq ""} {
        return [list "$name: no template $template"]
    }
    set two [expr {[llength [mutrim::liberty::attributes [lindex $group 4] variable_2]] > 0}]
    set rows [dict get $table rows]
    if {[llength [dict get $table index_1]] == 0} {
        lappend problems "$name has no index_1"
    }
    if {$two && [llength [dict get $table index_2]] == 0} {
        lappend problems "$name has no index_2"
    }
    if {$two && [llength $rows] != [llength [dict get $table index_1]]} {
        lappend problems "$name has [llength $rows] rows for [llength [dict get $table index_1]] slews"
    }
    if {!$two && [llength $rows] != 1} {
        lappend problems "$name has [llength $rows] rows in one dimension"
    }
    set width [expr {$two ? [llength [dict get $table index_2]] : [llength [dict get $table index_1]]}]
    foreach row $rows {
        if {[llength $row] != $width} {
            lappend problems "$name has a row of [llength $row] values for $width indices"
        }
    }
    return $problems
}

# Write follow_a's Liberty and read it back
proc written_liberty {model corner result lef} {
    set path [file join [exec mktemp -d] follow_a__[dict get $corner name].lib]
    mutrim::liberty::write $path follow_a $model $corner $result $lef
    set liberty [mutrim::liberty::parse $path]
    file delete -force [file dirname $path]
    return $liberty
}

set follow_result [collect_follow]
set follow_liberty [written_liberty $follow $tt $follow_result [case follow_a.lef]]
set follow_library_items [lindex [dict get $follow_liberty library] 4]
set follow_cell_items [lindex [group_of $follow_library_items cell follow_a] 4]
set follow_tables [tables_below $follow_cell_items {}]

check characterise-liberty-tables "follow_a's Liberty holds 8 tables, each with index_1, index_2 where its template has two variables, and a row a slew" -body {
    set problems {}
    dict for {name table} $follow_tables {
        lappend problems {*}[shape_problems $follow_library_items $name $table]
    }
    list [dict keys $follow_tables] $problems
} -result {{{B internal_power rise_power} {B internal_power fall_power} {Y internal_power rise_power} {Y internal_power fall_power} {Y timing cell_rise} {Y timing rise_transition} {Y timing cell_fall} {Y timing fall_transition}} {}}

check characterise-liberty-axes "every timing table gives at slew index ROW and load index COLUMN the figure of that point, and the energy tables collect's" -body {
    set points [dict get $follow_plan tt_025C_1v80 points]
    set slews [lsort -unique -real [lmap point $points {dict get $point slew}]]
    set loads [lsort -unique -real [lmap point $points {dict get $point load}]]
    set problems {}
    dict for {name table} $follow_tables {
        set two [expr {[llength [dict get $table index_2]] > 0}]
        if {[dict get $table index_1] ne [lmap slew $slews {format %.6g $slew}]} {
            lappend problems "$name: index_1 [dict get $table index_1]"
        }
        if {$two && [dict get $table index_2] ne [lmap load $loads {format %.6g $load}]} {
            lappend problems "$name: index_2 [dict get $table index_2]"
        }
        lassign $name pin group figure
        foreach point $points {
            set row [dict get $point row]
            set column [expr {$two ? [dict get $point column] : 0}]
            if {!$two && [dict get $point column] != 0} {
                continue
            }
            switch -glob -- $group/$figure {
                timing/cell_* {set expected [format %.5f [expr {0.1 + 0.01 * $row + 0.001 * $column}]]}
                timing/*_transition {set expected [format %.5f [expr {0.05 + 0.01 * $row + 0.001 * $column}]]}
                internal_power/* {
                    set edge [string map {_power {}} $figure]
                    if {$pin eq "Y"} {
                        set expected [format %.6f [lindex [dict get $follow_result power {Y A} $edge] $row $column]]
                    } else {
                        set expected [format %.6f [lindex [dict get $follow_result hidden $pin $edge] $row]]
                    }
                }
            }
            if {$two} {
                set written [lindex [dict get $table rows] $row $column]
            } else {
                set written [lindex [dict get $table rows] 0 $row]
            }
            if {$written ne $expected} {
                lappend problems "$name at slew index $row, load index $column: $written, not $expected"
            }
        }
    }
    set problems
} -result {}

check characterise-liberty-pins "the pins carry the greater charges, the arc's related pin and sense, and the largest load as max_capacitance" -body {
    set a [lindex [group_of $follow_cell_items pin A] 4]
    set y [lindex [group_of $follow_cell_items pin Y] 4]
    set timing [lindex [group_of $y timing] 4]
    list [attribute_of $a capacitance] [attribute_of $a rise_capacitance] \
        [attribute_of $y max_capacitance] [attribute_of $timing related_pin] [attribute_of $timing timing_sense]
} -result {0.001000 0.001000 0.05 A positive_unate}

check characterise-liberty-area "the cell's area is the SIZE product of its LEF, 1.38 by 2.72 um" -body {
    attribute_of $follow_cell_items area
} -result 3.7536

check characterise-liberty-lef-bad "a missing LEF and a LEF with no SIZE line each fail" -body {
    set path [file join [exec mktemp -d] follow_a.lib]
    set outcomes [list \
        [outcome {mutrim::liberty::write $path follow_a $follow $tt $follow_result [case none.lef]}] \
        [outcome {mutrim::liberty::write $path follow_a $follow $tt $follow_result [case no_size.lef]}]]
    file delete -force [file dirname $path]
    set outcomes
} -result [list \
    "fails: cannot read [case none.lef]: run make layout first" \
    "fails: [case no_size.lef] has no SIZE line of the form SIZE WIDTH BY HEIGHT ;"]

# A height of 2.72O must not read as 2.72, and a width of 1.3.80 must not stop on Tcl's own
# arithmetic error: both are input errors.
check characterise-liberty-lef-garbled "a LEF whose SIZE reads 1.380 BY 2.72O, or 1.3.80 BY 2.720, fails as an input error" -body {
    set folder [exec mktemp -d]
    set outcomes {}
    foreach size {{1.380 BY 2.72O} {1.3.80 BY 2.720}} {
        set lef [file join $folder follow_a.lef]
        write_text $folder follow_a.lef [string map [list "1.380 BY 2.720" $size] [read_text $::characterise_cases follow_a.lef]]
        set failure [failure_of {mutrim::liberty::write [file join $folder follow_a.lib] follow_a $follow $tt $follow_result $lef}]
        lappend outcomes [expr {$failure eq "no error" ? "passes" : [lindex $failure 0]}]
    }
    file delete -force $folder
    set outcomes
} -result {MUTRIM MUTRIM}

check characterise-liberty-name "the library is mutrim__CORNER for the row library and mutrim_gdi__CORNER for the gdi library, with the gdi thresholds in its header" -body {
    set gdi [mutrim::model::read [case follow_a_gdi.views]]
    set gdi_events [mutrim::model::events $gdi]
    set plan [plan_of $gdi $ss [mutrim::characterise::locked_swing $limits]]
    set values [clean_values $gdi $gdi_events $ss $plan]
    set result [mutrim::characterise::collect follow_a $gdi $gdi_events $ss $plan 0 $values]
    set liberty [written_liberty $gdi $ss $result [case follow_a.lef]]
    set items [lindex [dict get $liberty library] 4]
    set threshold [dict get $plan ss_100C_1v60 threshold]
    list [lindex [dict get $follow_liberty library] 2] [lindex [dict get $liberty library] 2] \
        [expr {abs([attribute_of $items slew_lower_threshold_pct_rise] - 100 * [dict get $threshold lower]) < 1e-9}] \
        [expr {abs([attribute_of $items slew_upper_threshold_pct_fall] - 100 * [dict get $threshold upper]) < 1e-9}] \
        [expr {[dict get $threshold lower] != 0.2}]
} -result {mutrim__tt_025C_1v80 mutrim_gdi__ss_100C_1v60 1 1 1}

# Check the kit neighbours

# Read a kit cell's ports
# Reads the .subckt line of the kit's SPICE with a pattern of its own.
proc kit_ports {cell} {
    global kit_netlist
    set channel [open $kit_netlist]
    set text [read $channel]
    close $channel
    if {![regexp -line "^\\.subckt $cell (.*)\$" $text -> ports]} {
        return {}
    }
    return [regexp -all -inline {\S+} $ports]
}

check characterise-neighbour-cells "every cell's neighbour is a kit cell with a node for each port, and the model's pins and the four supplies reach it" -body {
    lmap path [lsort [glob -directory [file join $project_root cells] *.views]] {
        set cell [file rootname [file tail $path]]
        set model [mutrim::model::read $path]
        set entry [dict get $model neighbour]
        set here [pwd]
        cd $project_root
        try {
            set neighbour [mutrim::characterise::neighbour $model $cell]
        } finally {
            cd $here
        }
        set kit_model [dict get $neighbour model]
        set ports [kit_ports [dict get $entry cell]]
        set problems {}
        if {[llength $ports] == 0} {
            lappend problems "no kit cell [dict get $entry cell]"
        }
        foreach port $ports {
            if {![dict exists $entry nodes $port]} {
                lappend problems "no node for $port"
            }
        }
        set nodes [dict values [dict get $entry nodes]]
        set fixture [expr {[dict exists $entry fixture] ? [join [dict get $entry fixture] \n] : ""}]
        foreach pin [concat [dict get $kit_model inputs] [dict get $kit_model outputs] {VPWR VPB VGND VNB}] {
            set node [string tolower $pin]
            if {$node ni $nodes && [string first "v($node)" $fixture] < 0} {
                lappend problems "no node $node"
            }
        }
        foreach line [split $fixture \n] {
            if {[lindex $line 1] ni $nodes} {
                lappend problems "the fixture line {$line} drives no node of the kit cell"
            }
        }
        if {[dict get $neighbour dut subckt] ne [dict get $entry cell] || [dict get $neighbour netlist] ne $kit_netlist} {
            lappend problems "neighbour gives [dict get $neighbour dut subckt] in [dict get $neighbour netlist]"
        }
        list $cell [dict get $entry cell] [llength $ports] $problems
    }
} -result {{mu_c2_1 sky130_fd_sc_hd__maj3_1 8 {}} {mu_c2b_1 sky130_fd_sc_hd__maj3_1 8 {}} {mu_cplat_1 sky130_fd_sc_hd__dlxtp_1 7 {}} {mu_exor2_1 sky130_fd_sc_hd__xor2_1 7 {}} {mu_gdimux2_1 sky130_fd_sc_hd__mux2_1 8 {}}}

check characterise-neighbour-bad "a neighbour with no nodes or no cell fails, and one without a node for buf_1's VNB fails its deck" -body {
    set folder [exec mktemp -d]
    set missing [mutrim::model::read [case neighbour_missing_port.views]]
    set neighbour [mutrim::characterise::neighbour $missing neighbour_missing_port]
    set deck [failure_of {mutrim::characterise::write_deck neighbour_missing_port [dict get $neighbour model] \
        [mutrim::model::events $missing] [list $tt] [dict get $neighbour netlist] $folder {} [dict get $neighbour dut]}]
    set written [glob -nocomplain -directory $folder *]
    file delete -force $folder
    list [failure_of {mutrim::characterise::neighbour [mutrim::model::read [case neighbour_no_nodes.views]] neighbour_no_nodes}] \
        [failure_of {mutrim::characterise::neighbour [mutrim::model::read [case neighbour_no_cell.views]] neighbour_no_cell}] \
        $deck $written [mutrim::characterise::neighbour $follow follow_a]
} -result [list \
    [list MUTRIM "[case neighbour_no_nodes.views]: the neighbour has no nodes"] \
    [list MUTRIM "[case neighbour_no_cell.views]: the neighbour has no cell"] \
    [list MUTRIM "$kit_netlist: no node is given for sky130_fd_sc_hd__buf_1's port VNB"] \
    {} {}]

# Set up the latch case
# A transparent latch with one constraint, D against C's fall, and one pulse, C high.
set latch [mutrim::model::read [case latch_c.views]]

# Give a latch's bisection figures
# Each table point's window ends pass and its bisection ends at hi = 0.1 + 0.01 ROW + 0.001
# COLUMN ns and lo 1 ps below, so that setup and hold read on swapped axes show. The
# pulse's full ramp fails and its bisection ends at 0.2 + 0.01 ROW ns, with data 1, and
# 0.3 + 0.01 ROW ns with data 0. changes sets figures, or drops them with the word none.
proc latch_values {{changes {}}} {
    set values [dict create]
    foreach data_edge {0 1} {
        for {set row 0} {$row < 3} {incr row} {
            for {set column 0} {$column < 3} {incr column} {
                set name c0k${data_edge}r${row}c${column}
                set hi [expr {(0.1 + 0.01 * $row + 0.001 * $column) * 1e-9}]
                dict set values ${name}_late 1
                dict set values ${name}_early 0
                dict set values ${name}_hi $hi
                dict set values ${name}_lo [expr {$hi - 1e-12}]
            }
        }
    }
    for {set row 0} {$row < 3} {incr row} {
        foreach new {1 0} base {0.2 0.3} {
            set name c0w0r${row}d$new
            dict set values ${name}_floor 0
            dict set values ${name}_late 1
            dict set values $name [expr {($base + 0.01 * $row) * 1e-9}]
        }
    }
    dict for {name value} $changes {
        if {$value eq "none"} {
            set values [dict remove $values $name]
        } else {
            dict set values $name $value
        }
    }
    return $values
}

# Round a table to picoseconds
proc in_ps {table} {
    lmap row $table {lmap value $row {format %.0f [expr {$value * 1000}]}}
}

check characterise-constraints-tables "one bisection gives each point's setup as hi and hold as minus lo, rows over C's slews and columns over D's" -body {
    set found [mutrim::characterise::read_constraints $latch 0 [latch_values] case]
    lmap item $found {
        lassign $item pin related edge kind data_edge table
        list $pin $related $edge $kind $data_edge [in_ps $table]
    }
} -result {{D C fall setup rise {{100 101 102} {110 111 112} {120 121 122}}} {D C fall hold rise {{-99 -100 -101} {-109 -110 -111} {-119 -120 -121}}} {D C fall setup fall {{100 101 102} {110 111 112} {120 121 122}}} {D C fall hold fall {{-99 -100 -101} {-109 -110 -111} {-119 -120 -121}}}}

check characterise-constraints-window "a window whose late end kept the old level, or whose early end stored the new one, fails naming the point; a missing end fails" -body {
    list [outcome {mutrim::characterise::read_constraints $latch 0 [latch_values {c0k1r2c0_late 0}] case}] \
        [outcome {mutrim::characterise::read_constraints $latch 0 [latch_values {c0k0r0c1_early 1}] case}] \
        [outcome {mutrim::characterise::read_constraints $latch 0 [latch_values {c0k0r1c1_hi none}] case}]
} -result {{fails: case, D fall at C fall, slews 1.5 and 0.01 ns: the late end of the bisection window does not store the new level, so the window is too short} {fails: case, D rise at C fall, slews 0.01 and 0.5 ns: the early end of the bisection window stores the new level, so the window is too short} {fails: case, D rise at C fall, slews 0.5 and 0.5 ns: ngspice gave no c0k0r1c1_hi}}

check characterise-pulses-greater "the least pulse width is the greater over the two data levels, in both orders" -body {
    set first [dict get [mutrim::characterise::read_pulses $latch 0 [latch_values] case] C rise]
    set swapped [latch_values {c0w0r0d1 0.3e-9 c0w0r0d0 0.2e-9 c0w0r1d1 0.31e-9 c0w0r1d0 0.21e-9 c0w0r2d1 0.32e-9 c0w0r2d0 0.22e-9}]
    set second [dict get [mutrim::characterise::read_pulses $latch 0 $swapped case] C rise]
    list [lmap value $first {format %.3f $value}] [lmap value $second {format %.3f $value}]
} -result {{0.300 0.310 0.320} {0.300 0.310 0.320}}

# By hand, the full ramp of a 0.5 ns slew between 20 and 80 % is 0.5 / 0.6 = 0.8333 ns.
check characterise-pulses-floor "a full ramp that already stores the level is the figure, 0.8333 ns at 0.5 ns, and the other level's longer bisection still wins" -body {
    set both [dict get [mutrim::characterise::read_pulses $latch 0 [latch_values {c0w0r1d1_floor 1 c0w0r1d0_floor 1}] case] C rise]
    set one [dict get [mutrim::characterise::read_pulses $latch 0 [latch_values {c0w0r2d1_floor 1 c0w0r2d0 3.0e-9}] case] C rise]
    list [format %.4f [lindex $both 1]] [format %.4f [lindex $one 2]]
} -result {0.8333 3.0000}

check characterise-pulses-window "a pulse whose longest trial kept the old level fails; a missing floor fails" -body {
    list [outcome {mutrim::characterise::read_pulses $latch 0 [latch_values {c0w0r0d0_late 0}] case}] \
        [outcome {mutrim::characterise::read_pulses $latch 0 [latch_values {c0w0r2d1_floor none}] case}]
} -result {{fails: case, pulse of C to 1 at slew 0.01 ns, data 0: the longest pulse tried does not store the level, so the window is too short} {fails: case, pulse of C to 1 at slew 1.5 ns, data 1: ngspice gave no c0w0r2d1_floor}}

check characterise-arc-sense "the clock's arcs to its outputs are edge arcs by the clock's edge, and every other arc is unate" -body {
    list [mutrim::characterise::arc_sense $latch C Q rise fall] [mutrim::characterise::arc_sense $latch C Q fall fall] \
        [mutrim::characterise::arc_sense $latch D Q rise rise] [mutrim::characterise::arc_sense $latch D Q fall rise] \
        [mutrim::characterise::arc_sense $follow A Y rise rise]
} -result {rising_edge falling_edge positive_unate negative_unate positive_unate}

# By hand: a rise of -3 fJ and a fall of 1 fJ share -1 fJ each, which counts as none, and a
# rise of -1 fJ and a fall of 3 fJ share 1 fJ each. Values are in pJ.
check characterise-share-pairs "an output that the inputs charge gets half its pair's sum on each edge, none below zero, in both orders, and its hidden energy likewise" -body {
    set model [dict create charged_by_inputs Y]
    set power [dict create {Y A} [dict create rise {0 {0 -0.003 1 -0.001}} fall {0 {0 0.001 1 0.003}}] \
        {Y S} [dict create rise {0 {0 0.001 1 0.003}} fall {0 {0 -0.003 1 -0.001}}]]
    set hidden [dict create S [dict create rise {-0.004 0.002} fall {0.002 -0.004}]]
    lassign [mutrim::characterise::share_pairs $model $power $hidden] shared_power shared_hidden
    list [dict get $shared_power {Y A} rise 0] [dict get $shared_power {Y A} fall 0] \
        [dict get $shared_power {Y S} rise 0] [dict get $shared_power {Y S} fall 0] \
        [dict get $shared_hidden S rise] [dict get $shared_hidden S fall]
} -result {{0 0.0 1 0.001} {0 0.0 1 0.001} {0 0.0 1 0.001} {0 0.0 1 0.001} {0.0 0.0} {0.0 0.0}}

check characterise-share-row-output "an output that the supplies charge keeps its own rise and fall" -body {
    set model [dict create charged_by_inputs Z]
    set power [dict create {Y A} [dict create rise {0 {0 -0.003}} fall {0 {0 0.001}}]]
    lindex [mutrim::characterise::share_pairs $model $power {}] 0
} -result {{Y A} {rise {0 {0 -0.003}} fall {0 {0 0.001}}}}

tcltest::cleanupTests
