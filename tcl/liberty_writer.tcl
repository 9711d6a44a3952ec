# Mutrim Liberty writer

namespace eval mutrim::liberty {}

# Name a corner's library
proc mutrim::liberty::library_name {library corner} {
    set prefix [expr {$library eq "gdi" ? "mutrim_gdi" : "mutrim"}]
    return "${prefix}__[dict get $corner name]"
}

# Format a list of numbers
proc mutrim::liberty::numbers {values format} {
    set texts {}
    foreach value $values {
        lappend texts [format $format $value]
    }
    return [join $texts ", "]
}

# Write a table group
#
# indices holds index_1 and, for a two-dimensional table, index_2, as the kit writes them
# in every table.
proc mutrim::liberty::table {indent group template indices rows format} {
    set pad [string repeat " " $indent]
    set lines [list "$pad$group (\"$template\") \{"]
    set number 1
    foreach index $indices {
        lappend lines "$pad    index_$number (\"[numbers $index %.6g]\");"
        incr number
    }
    set texts {}
    foreach row $rows {
        lappend texts "\"[numbers $row $format]\""
    }
    lappend lines "$pad    values([join $texts ", \\\n$pad        "]);"
    lappend lines "$pad\}"
    return [join $lines \n]
}

# List a corner's slew indices
proc mutrim::liberty::slews {figures} {
    set slews {}
    foreach point [dict get $figures points] {
        if {[dict get $point slew] ni $slews} {
            lappend slews [dict get $point slew]
        }
    }
    return $slews
}

# Read a cell's area from its LEF
proc mutrim::liberty::area {lef} {
    if {![file readable $lef]} {
        mutrim::characterise::fail "cannot read $lef: run make layout first"
    }
    set channel [open $lef]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;\s*$} $text -> width height]} {
        mutrim::characterise::fail "$lef has no SIZE line of the form SIZE WIDTH BY HEIGHT ;"
    }
    foreach value [list $width $height] {
        if {![mutrim::spice::is_number $value]} {
            mutrim::characterise::fail "$lef: SIZE holds '$value', which is not a number"
        }
    }
    return [expr {$width * $height}]
}

# Write the library header
proc mutrim::liberty::header {name corner threshold points} {
    set vdd [dict get $corner vdd]
    set temp [dict get $corner temp]
    set slews {}
    set loads {}
    foreach point $points {
        if {[dict get $point slew] ni $slews} {
            lappend slews [dict get $point slew]
        }
        if {[dict get $point load] ni $loads} {
            lappend loads [dict get $point load]
        }
    }
    set lower [format %g [expr {100.0 * [dict get $threshold lower]}]]
    set upper [format %g [expr {100.0 * [dict get $threshold upper]}]]
    set delay [format %g [expr {100.0 * [dict get $threshold delay]}]]
    set slew_text [numbers $slews %.6g]
    set constraint_text [numbers $mutrim::characterise::constraint_slews_ns %.6g]
    set load_text [numbers $loads %.6g]
    return [string map [list @NAME@ $name @CORNER@ [dict get $corner name] @VDD@ $vdd @TEMP@ $temp \
        @LOWER@ $lower @UPPER@ $upper @DELAY@ $delay @SLEWS@ $slew_text @LOADS@ $load_text @CONSTRAINT@ $constraint_text \
        @MAXSLEW@ [format %.6g [tcl::mathfunc::max {*}$slews]]] {library ("@NAME@") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0, "pf");
    default_cell_leakage_power : 0.0;
    default_fanout_load : 1.0;
    default_inout_pin_cap : 0.0;
    default_input_pin_cap : 0.0;
    default_output_pin_cap : 0.0;
    default_max_transition : @MAXSLEW@;
    nom_process : 1.0;
    nom_temperature : @TEMP@;
    nom_voltage : @VDD@;
    default_operating_conditions : "@CORNER@";
    operating_conditions ("@CORNER@") {
        process : 1.0;
        temperature : @TEMP@;
        voltage : @VDD@;
        tree_type : "balanced_tree";
    }
    voltage_map ("VPWR", @VDD@);
    voltage_map ("VPB", @VDD@);
    voltage_map ("VGND", 0.0);
    voltage_map ("VNB", 0.0);
    input_threshold_pct_rise : @DELAY@;
    input_threshold_pct_fall : @DELAY@;
    output_threshold_pct_rise : @DELAY@;
    output_threshold_pct_fall : @DELAY@;
    slew_lower_threshold_pct_rise : @LOWER@;
    slew_lower_threshold_pct_fall : @LOWER@;
    slew_upper_threshold_pct_rise : @UPPER@;
    slew_upper_threshold_pct_fall : @UPPER@;
    slew_derate_from_library : 1.0;
    lu_table_template ("delay_template") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("@SLEWS@");
        index_2 ("@LOADS@");
    }
    power_lut_template ("energy_template") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("@SLEWS@");
        index_2 ("@LOADS@");
    }
    lu_table_template ("constraint_template") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("@CONSTRAINT@");
        index_2 ("@CONSTRAINT@");
    }
    lu_table_template ("pulse_template") {
        variable_1 : related_pin_transition;
        index_1 ("@CONSTRAINT@");
    }
    power_lut_template ("input_energy_template") {
        variable_1 : input_transition_time;
        index_1 ("@SLEWS@");
    }
}
}]
}

# Write one cell's library
#
# figures is what mutrim::characterise::collect returns for the corner. The written
# file holds the header and one cell group, and ends with the library's closing brace.
proc mutrim::liberty::write {path cell model corner figures lef} {
    set name [library_name [dict get $model library] $corner]
    set header [header $name $corner [dict get $figures threshold] [dict get $figures points]]
    set lines [list "/* $cell at [dict get $corner name], written by mutrim views from the netlist that signoff extract writes */"]
    lappend lines [string trimright [string range [string trimright $header] 0 end-1]]
    lappend lines "    cell (\"$cell\") \{"
    lappend lines "        area : [format %.4f [area $lef]];"

    # State the leakage
    set leakage [dict get $figures leakage]
    set total 0.0
    dict for {when value} $leakage {
        set total [expr {$total + $value}]
    }
    lappend lines "        cell_leakage_power : [format %.6g [expr {$total / [dict size $leakage]}]];"
    foreach when [lsort [dict keys $leakage]] {
        lappend lines "        leakage_power () \{" "            when : \"$when\";" \
            "            value : [format %.6g [dict get $leakage $when]];" "        \}"
    }

    # State the supplies
    foreach {pin type} {VPWR primary_power VGND primary_ground VPB nwell VNB pwell} {
        lappend lines "        pg_pin (\"$pin\") \{" "            pg_type : $type;" \
            "            voltage_name : \"$pin\";" "        \}"
    }

    # Add the function groups
    # The views file indents them by four spaces, which the cell group's eight replace.
    foreach line [split [string trim [dict get $model liberty] \n] \n] {
        if {[string trim $line] ne ""} {
            lappend lines "        [regsub {^    } [string trimright $line] {}]"
        }
    }

    # Describe each input
    foreach pin [dict get $model inputs] {
        lappend lines {*}[input_pin $pin $model $figures]
    }

    # Describe each output
    foreach pin [dict get $model outputs] {
        lappend lines {*}[output_pin $pin $model $figures]
    }
    lappend lines "    \}" "\}"

    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Describe an input pin
proc mutrim::liberty::input_pin {pin model figures} {
    set capacitance [dict get $figures capacitance]
    if {![dict exists $capacitance $pin rise] || ![dict exists $capacitance $pin fall]} {
        mutrim::characterise::fail "input $pin has no rising and falling charge"
    }
    set rise [dict get $capacitance $pin rise]
    set fall [dict get $capacitance $pin fall]
    set lines [list "        pin (\"$pin\") \{" "            direction : input;" \
        "            related_power_pin : \"VPWR\";" "            related_ground_pin : \"VGND\";" \
        "            capacitance : [format %.6f [expr {max($rise, $fall)}]];" \
        "            rise_capacitance : [format %.6f $rise];" \
        "            fall_capacitance : [format %.6f $fall];"]
    if {[dict exists $model clock] && [dict get $model clock pin] eq $pin} {
        lappend lines "            clock : true;"
    }
    if {[dict exists $figures hidden $pin]} {
        lappend lines "            internal_power () \{"
        foreach edge {rise fall} {
            if {[dict exists $figures hidden $pin $edge]} {
                lappend lines [table 16 ${edge}_power input_energy_template [list [slews $figures]] \
                    [list [dict get $figures hidden $pin $edge]] %.6f]
            }
        }
        lappend lines "            \}"
    }

    # State the setup and hold times
    set checks [dict create]
    foreach constraint [dict get $figures constraints] {
        lassign $constraint data related edge kind data_edge value
        if {$data eq $pin} {
            dict set checks [list $related ${kind}_[expr {$edge eq "rise" ? "rising" : "falling"}]] $data_edge $value
        }
    }
    dict for {key edges} $checks {
        lassign $key related type
        lappend lines "            timing () \{" "                related_pin : \"$related\";" \
            "                timing_type : $type;"
        foreach data_edge {rise fall} {
            lappend lines [table 16 ${data_edge}_constraint constraint_template \
                [list $mutrim::characterise::constraint_slews_ns $mutrim::characterise::constraint_slews_ns] \
                [dict get $edges $data_edge] %.5f]
        }
        lappend lines "            \}"
    }

    # State the least pulse widths
    # A high pulse is Liberty's rise_constraint and a low pulse its fall_constraint.
    if {[dict exists $figures pulses $pin]} {
        lappend lines "            timing () \{" "                related_pin : \"$pin\";" \
            "                timing_type : min_pulse_width;"
        foreach edge {rise fall} {
            if {![dict exists $figures pulses $pin $edge]} {
                mutrim::characterise::fail "pin $pin has no least [expr {$edge eq "rise" ? "high" : "low"}] pulse width"
            }
            lappend lines [table 16 ${edge}_constraint pulse_template [list $mutrim::characterise::constraint_slews_ns] \
                [list [dict get $figures pulses $pin $edge]] %.5f]
        }
        lappend lines "            \}"
    }
    lappend lines "        \}"
    return $lines
}

# Describe an output pin
proc mutrim::liberty::output_pin {pin model figures} {
    set loads [lsort -real -unique [lmap point [dict get $figures points] {dict get $point load}]]
    set lines [list "        pin (\"$pin\") \{" "            direction : output;" \
        "            [dict get $model pins $pin]" \
        "            related_power_pin : \"VPWR\";" "            related_ground_pin : \"VGND\";" \
        "            max_capacitance : [lindex $loads end];"]

    # State the internal energy
    dict for {key edges} [dict get $figures power] {
        lassign $key output related
        if {$output ne $pin} {
            continue
        }
        lappend lines "            internal_power () \{" "                related_pin : \"$related\";"
        foreach edge {rise fall} {
            if {![dict exists $edges $edge]} {
                mutrim::characterise::fail "$pin has no $edge energy from $related"
            }
            lappend lines [table 16 ${edge}_power energy_template [list [slews $figures] $loads] \
                [dict get $edges $edge] %.6f]
        }
        lappend lines "            \}"
    }

    # State the timing arcs
    dict for {key edges} [dict get $figures timing] {
        lassign $key related output sense
        if {$output ne $pin} {
            continue
        }
        if {$sense in {rising_edge falling_edge}} {
            set when [dict get $model clock when [expr {$sense eq "rising_edge" ? "rise" : "fall"}]]
            lappend lines "            timing () \{" "                related_pin : \"$related\";" \
                "                timing_sense : non_unate;" "                timing_type : $sense;" \
                "                when : \"$when\";"
        } else {
            lappend lines "            timing () \{" "                related_pin : \"$related\";" \
                "                timing_sense : $sense;" "                timing_type : combinational;"
        }
        foreach edge {rise fall} {
            if {![dict exists $edges $edge]} {
                mutrim::characterise::fail "the $sense arc from $related to $pin has no $edge edge"
            }
            lappend lines [table 16 cell_$edge delay_template [list [slews $figures] $loads] \
                [dict get $edges $edge delay] %.5f]
            lappend lines [table 16 ${edge}_transition delay_template [list [slews $figures] $loads] \
                [dict get $edges $edge slew] %.5f]
        }
        lappend lines "            \}"
    }
    lappend lines "        \}"
    return $lines
}
