# Mutrim Verilog view

namespace eval mutrim::verilog {
    # Grid point of the specify delays: input transition in ns and load in pF
    variable transition_ns 0.1
    variable load_pf 0.005

    # The delay tables must be indexed by input transition, then load
    variable table_variables {input_net_transition total_output_net_capacitance}

    # Timing types that describe a delay path, and those of a setup and hold check
    variable path_types {combinational rising_edge falling_edge}
    variable check_types {setup_rising hold_rising setup_falling hold_falling}
}

# Fail naming a file
proc mutrim::verilog::fail {path message} {
    return -code error -errorcode {MUTRIM INPUT} "$path: $message"
}

# Read a model's text
proc mutrim::verilog::read_model {path} {
    if {![file isfile $path]} {
        fail $path "no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Drop comments and compiler directives
#
# Lines are kept, so that what remains keeps its line numbers. A directive's line is
# dropped whole, so the ports under `ifdef USE_POWER_PINS count as declared.
proc mutrim::verilog::code_of {text} {
    regsub -all {/\*.*?\*/} $text {} text
    set lines {}
    foreach line [split $text \n] {
        regsub {//.*$} $line {} line
        if {[regexp {^\s*`} $line]} {
            set line ""
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# Read a module's port directions
#
# Returns a dict of port -> input, output or inout, in the order of the port list. Ports
# may be declared in the list (ANSI style, where a port without a direction takes the one
# before it) or in the body. A bus, an undeclared port and a second module fail.
proc mutrim::verilog::ports {path module} {
    set code [code_of [read_model $path]]
    set modules [regexp -all -inline {\mmodule\s+([A-Za-z_][A-Za-z0-9_$]*)} $code]
    if {[llength $modules] != 2} {
        fail $path "holds [expr {[llength $modules] / 2}] modules; a cell's model holds one"
    }
    if {[lindex $modules 1] ne $module} {
        fail $path "the module is named '[lindex $modules 1]', not $module"
    }
    if {![regexp {\mmodule\s+[A-Za-z_][A-Za-z0-9_$]*\s*\(([^)]*)\)\s*;(.*)\mendmodule\M} $code -> list body]} {
        fail $path "cannot read the port list of module $module"
    }

    # Read the port list
    set directions [dict create]
    set direction ""
    foreach entry [split $list ,] {
        set words [regexp -all -inline {\S+} $entry]
        if {[llength $words] == 0} {
            fail $path "module $module has an empty entry in its port list"
        }
        if {[lindex $words 0] in {input output inout}} {
            set direction [lindex $words 0]
            set words [lrange $words 1 end]
        }
        if {[lindex $words 0] in {wire reg logic}} {
            set words [lrange $words 1 end]
        }
        if {[llength $words] != 1 || ![regexp {^[A-Za-z_][A-Za-z0-9_$]*$} [lindex $words 0]]} {
            fail $path "cannot read the port entry '[string trim $entry]': mutrim views reads scalar ports only"
        }
        dict set directions [lindex $words 0] $direction
    }

    # Read declarations in the body
    foreach {- kind names} [regexp -all -inline {\m(input|output|inout)\M([^;]*);} $body] {
        foreach name [split $names ,] {
            set words [regexp -all -inline {\S+} $name]
            if {[lindex $words 0] in {wire reg logic}} {
                set words [lrange $words 1 end]
            }
            if {[llength $words] != 1 || ![dict exists $directions [lindex $words 0]]} {
                fail $path "cannot read the declaration '$kind[string trimright $names]': mutrim views reads scalar ports of the port list only"
            }
            dict set directions [lindex $words 0] $kind
        }
    }

    # Check every port has a direction
    dict for {name kind} $directions {
        if {$kind eq ""} {
            fail $path "port $name of module $module has no direction"
        }
    }
    return $directions
}

# Read a delay table's value at the grid point
#
# The table is a cell_rise or cell_fall group. Returns a dict of value, transition and
# load, the grid point's indexes. A table that is missing, indexed otherwise, or garbled
# fails naming its line.
proc mutrim::verilog::table_value {path templates timing name} {
    variable transition_ns
    variable load_pf
    variable table_variables
    set tables [mutrim::liberty::groups [lindex $timing 4] $name]
    if {[llength $tables] == 0} {
        mutrim::liberty::fail $path [lindex $timing 3] "the timing group has no $name table"
    }
    if {[llength $tables] > 1} {
        mutrim::liberty::fail $path [lindex $tables 1 3] "the timing group has a second $name table"
    }
    set table [lindex $tables 0]
    set line [lindex $table 3]
    set items [lindex $table 4]

    # Check the template's variables
    set template [lindex $table 2 0]
    if {![dict exists $templates $template]} {
        mutrim::liberty::fail $path $line "$name uses template '$template', which the library does not define"
    }
    if {[dict get $templates $template] ne $table_variables} {
        mutrim::liberty::fail $path $line "$name uses template '$template' with variables\
            [dict get $templates $template], not [join $table_variables {, }]"
    }

    # Read the indexes
    set indexes {}
    foreach index {index_1 index_2} {
        set found [mutrim::liberty::complexes $items $index]
        if {[llength $found] != 1} {
            mutrim::liberty::fail $path $line "$name needs one $index, not [llength $found]"
        }
        lappend indexes [numbers $path [lindex $found 0 3] $name $index [join [lindex $found 0 2] ,]]
    }
    lassign $indexes transitions loads
    foreach index {index_1 index_2} list $indexes {
        foreach first [lrange $list 0 end-1] second [lrange $list 1 end] {
            if {$second <= $first} {
                mutrim::liberty::fail $path $line "$name $index does not rise: $first then $second"
            }
        }
    }

    # Read the values
    set found [mutrim::liberty::complexes $items values]
    if {[llength $found] != 1} {
        mutrim::liberty::fail $path $line "$name needs one values list, not [llength $found]"
    }
    set values_line [lindex $found 0 3]
    set rows [lindex $found 0 2]
    if {[llength $rows] != [llength $transitions]} {
        mutrim::liberty::fail $path $values_line "$name has [llength $rows] rows of values for\
            [llength $transitions] entries of index_1"
    }
    set table_rows {}
    foreach row $rows {
        set row_values [numbers $path $values_line $name values $row]
        if {[llength $row_values] != [llength $loads]} {
            mutrim::liberty::fail $path $values_line "$name has a row of [llength $row_values] values for\
                [llength $loads] entries of index_2"
        }
        lappend table_rows $row_values
    }

    # Take the nearest grid point
    set row [nearest $transitions $transition_ns]
    set column [nearest $loads $load_pf]
    set value [lindex $table_rows $row $column]
    if {$value < 0} {
        mutrim::liberty::fail $path $values_line "$name is negative ($value ns) at the grid point, and a specify path cannot be"
    }
    return [dict create value $value transition [lindex $transitions $row] load [lindex $loads $column]]
}

# Read a list of numbers
proc mutrim::verilog::numbers {path line name what text} {
    set result {}
    foreach entry [split $text ,] {
        set entry [string trim $entry]
        if {![mutrim::spice::is_number $entry]} {
            mutrim::liberty::fail $path $line "$name $what holds '$entry', which is not a number"
        }
        lappend result $entry
    }
    return $result
}

# Find the entry nearest a value
# Of two entries equally near, the first wins.
proc mutrim::verilog::nearest {entries target} {
    set best 0
    set index 0
    foreach entry $entries {
        if {abs($entry - $target) < abs([lindex $entries $best] - $target)} {
            set best $index
        }
        incr index
    }
    return $best
}

# Read a cell's specify delays from Liberty
#
# Returns a list of paths {related output rise fall}, one for each pair of related pin and
# output in the cell's timing groups, in the order the pairs first appear. rise and fall
# are the greatest cell_rise and cell_fall over the pair's timing groups at the grid point.
proc mutrim::verilog::delays {liberty_path cell} {
    variable path_types
    set liberty [mutrim::liberty::parse $liberty_path]
    set library_items [lindex [dict get $liberty library] 4]

    # Find the cell
    set cells {}
    foreach group [mutrim::liberty::cells $liberty] {
        if {[lindex $group 2] eq [list $cell]} {
            lappend cells $group
        }
    }
    if {[llength $cells] != 1} {
        fail $liberty_path "holds [llength $cells] cell groups named $cell, not one"
    }
    set cell_items [lindex $cells 0 4]
    foreach kind {bus bundle} {
        set found [mutrim::liberty::groups $cell_items $kind]
        if {[llength $found] > 0} {
            mutrim::liberty::fail $liberty_path [lindex $found 0 3] "cell $cell has a $kind group; mutrim views reads scalar pins only"
        }
    }

    # Read the table templates
    set templates [dict create]
    foreach template [mutrim::liberty::groups $library_items lu_table_template] {
        set variables {}
        foreach variable {variable_1 variable_2 variable_3} {
            foreach found [mutrim::liberty::attributes [lindex $template 4] $variable] {
                lappend variables [lindex $found 2]
            }
        }
        dict set templates [lindex $template 2 0] $variables
    }

    # Collect each pair's table values
    set pairs [dict create]
    foreach pin [mutrim::liberty::groups $cell_items pin] {
        set output [lindex $pin 2 0]
        foreach timing [mutrim::liberty::groups [lindex $pin 4] timing] {
            set line [lindex $timing 3]
            set related [mutrim::liberty::attributes [lindex $timing 4] related_pin]
            if {[llength $related] != 1} {
                mutrim::liberty::fail $liberty_path $line "the timing group of pin $output needs one related_pin"
            }
            set types [mutrim::liberty::attributes [lindex $timing 4] timing_type]
            if {[llength $types] > 0 && [lindex $types 0 2] in [concat $mutrim::verilog::check_types min_pulse_width]} {
                continue
            }
            if {[llength $types] > 0 && [lindex $types 0 2] ni $path_types} {
                mutrim::liberty::fail $liberty_path $line "the timing group of pin $output has timing_type\
                    [lindex $types 0 2]; mutrim views writes specify paths for [join $path_types {, }] timing groups only"
            }
            set rise [table_value $liberty_path $templates $timing cell_rise]
            set fall [table_value $liberty_path $templates $timing cell_fall]
            foreach input [lindex $related 0 2] {
                dict lappend pairs [list $input $output] \
                    [list [dict get $rise value] [dict get $fall value] $line]
            }
        }
    }
    if {[dict size $pairs] == 0} {
        fail $liberty_path "cell $cell has no timing groups"
    }

    # Take each pair's greatest delays
    set paths {}
    dict for {pair groups} $pairs {
        set rise [lindex [mutrim::spice::greatest [lmap group $groups {lindex $group 0}]] 0]
        set fall [lindex [mutrim::spice::greatest [lmap group $groups {lindex $group 1}]] 0]
        lappend paths [concat $pair $rise $fall]
    }
    return $paths
}

# Read a cell's setup and hold checks from Liberty
#
# Returns a list of checks {pin related related_edge data_edge setup hold}, one for each
# data pin, related pin, related edge and data edge that the cell's setup_* and hold_*
# groups give, in ns. A constraint table's value at the grid point nearest transition_ns on
# both pins stands for it, and a setup without its hold, or a hold without its setup, fails.
proc mutrim::verilog::checks {liberty_path cell} {
    variable check_types
    variable transition_ns
    set liberty [mutrim::liberty::parse $liberty_path]
    set found [dict create]
    foreach group [mutrim::liberty::cells $liberty] {
        if {[lindex $group 2] ne [list $cell]} {
            continue
        }
        foreach pin [mutrim::liberty::groups [lindex $group 4] pin] {
            set data [lindex $pin 2 0]
            foreach timing [mutrim::liberty::groups [lindex $pin 4] timing] {
                set types [mutrim::liberty::attributes [lindex $timing 4] timing_type]
                if {[llength $types] == 0 || [lindex $types 0 2] ni $check_types} {
                    continue
                }
                lassign [split [lindex $types 0 2] _] kind edge_word
                set related_edge [expr {$edge_word eq "rising" ? "posedge" : "negedge"}]
                set related [lindex [mutrim::liberty::attributes [lindex $timing 4] related_pin] 0 2]
                foreach table {rise_constraint fall_constraint} data_edge {posedge negedge} {
                    set groups [mutrim::liberty::groups [lindex $timing 4] $table]
                    if {[llength $groups] != 1} {
                        mutrim::liberty::fail $liberty_path [lindex $timing 3] "the $kind group of pin $data needs one $table"
                    }
                    set values [mutrim::liberty::complexes [lindex $groups 0 4] values]
                    if {[llength $values] != 1} {
                        mutrim::liberty::fail $liberty_path [lindex $groups 0 3] "$table needs one values list"
                    }
                    set rows {}
                    foreach row [lindex $values 0 2] {
                        lappend rows [numbers $liberty_path [lindex $values 0 3] $table values $row]
                    }

                    # Take the grid point nearest the delays' transition on both pins
                    set place {}
                    foreach index {index_1 index_2} {
                        set found_index [mutrim::liberty::complexes [lindex $groups 0 4] $index]
                        if {[llength $found_index] != 1} {
                            mutrim::liberty::fail $liberty_path [lindex $groups 0 3] "$table needs one $index"
                        }
                        lappend place [nearest [numbers $liberty_path [lindex $found_index 0 3] $table $index \
                            [join [lindex $found_index 0 2] ,]] $transition_ns]
                    }
                    set value [lindex $rows {*}$place]
                    if {$value eq ""} {
                        mutrim::liberty::fail $liberty_path [lindex $values 0 3] "$table has no value at its grid point $place"
                    }
                    dict set found [list $data $related $related_edge $data_edge] $kind $value
                }
            }
        }
    }
    set checks {}
    dict for {key kinds} $found {
        foreach kind {setup hold} {
            if {![dict exists $kinds $kind]} {
                fail $liberty_path "[lindex $key 0] has no $kind against [lindex $key 2] [lindex $key 1] for its [lindex $key 3]"
            }
        }
        lappend checks [concat $key [dict get $kinds setup] [dict get $kinds hold]]
    }
    return $checks
}

# Write a cell's Verilog view
#
# Copies the model and adds a specify block before endmodule, with one path a pair of
# related pin and output. Returns the number of paths.
proc mutrim::verilog::write {cell model_path liberty_path target} {
    set text [read_model $model_path]
    set ports [ports $model_path $cell]
    set code [code_of $text]

    # Check the model's time unit
    if {![regexp -line {^\s*`timescale\s+1\s*ns\s*/} $text]} {
        fail $model_path "needs `timescale 1ns / ...: the specify delays are written in ns"
    }
    if {[regexp {\mspecify\M} $code]} {
        fail $model_path "holds a specify block of its own; the view's delays come from Liberty"
    }

    # Read the delays
    set paths [delays $liberty_path $cell]
    foreach path $paths {
        lassign $path input output
        if {![dict exists $ports $input] || [dict get $ports $input] ne "input"} {
            fail $liberty_path "related pin $input is no input of module $cell in $model_path"
        }
        if {![dict exists $ports $output] || [dict get $ports $output] ne "output"} {
            fail $liberty_path "pin $output is no output of module $cell in $model_path"
        }
    }

    # Find the end of the module
    set lines [split [string trimright $text \n] \n]
    set ends [lsearch -all -regexp $lines {^\s*endmodule\M}]
    if {[llength $ends] != 1} {
        fail $model_path "needs one endmodule line, not [llength $ends]"
    }
    set end [lindex $ends 0]

    # Build the specify block
    variable transition_ns
    variable load_pf
    set block [list \
        "" \
        "    // Path delays (rise, fall) in ns from [file tail $liberty_path]: each pair's greatest" \
        "    // cell_rise and cell_fall over its timing groups, at the grid point nearest" \
        "    // [format %g $transition_ns] ns input transition and [format %g $load_pf] pF load" \
        "    specify"]
    foreach path $paths {
        lassign $path input output rise fall
        lappend block [format "        (%s => %s) = (%.4f, %.4f);" $input $output $rise $fall]
    }
    set checks [checks $liberty_path $cell]
    if {[llength $checks] > 0} {
        lappend block "        // Setup and hold in ns from the constraint tables, at the grid point nearest" \
            "        // [format %g $transition_ns] ns on both pins"
    }
    foreach check $checks {
        lassign $check data related related_edge data_edge setup hold
        lappend block [format "        \$setuphold(%s %s, %s %s, %.4f, %.4f);" $related_edge $related $data_edge $data $setup $hold]
    }
    lappend block "    endspecify"

    # Write through a temporary file
    set header "// Generated by mutrim views (tcl/verilog.tcl) from $model_path and $liberty_path; edit those, not this file"
    set output [concat [list $header] [lrange $lines 0 $end-1] $block [lrange $lines $end end]]
    file mkdir [file dirname $target]
    set channel [open $target.tmp w]
    puts $channel [join $output \n]
    close $channel
    file rename -force $target.tmp $target
    return [llength $paths]
}
