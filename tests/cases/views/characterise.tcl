# Characteriser stand-in for the views tests

# Stand in for the characteriser and the datasheet writer
# The views tests copy this file over tcl/characterise.tcl in a copy of the project. Its
# run writes OUT_FOLDER/CELL__CORNER.lib for each corner from tests/cases/views/stub.lib,
# with the cell's and the corner's names put in, and writes its arguments to
# RUN_FOLDER/arguments. The pins come from cells/CELL.v: a pin group for each input, and
# for each output one timing group a input, whose tables are those below with 0.001 ns
# added for each input before it. A test may list corners in skip, whose Liberty it then
# leaves out.
namespace eval mutrim::characterise {
    variable skip {}

    # Made-up delay tables, rows by input transition and columns by load
    variable index_1 "0.0100000000, 0.1200000000, 0.5000000000"
    variable index_2 "0.0005000000, 0.0040000000, 0.0200000000"
    variable fall {{0.100 0.110 0.150} {0.120 0.130 0.170} {0.160 0.170 0.210}}
    variable rise {{0.200 0.210 0.250} {0.220 0.230 0.270} {0.260 0.270 0.310}}
}

# Write a made-up table
proc mutrim::characterise::table {name rows offset} {
    variable index_1
    variable index_2
    set lines [list "                $name (\"del_1_3_3\") \{" \
        "                    index_1(\"$index_1\");" \
        "                    index_2(\"$index_2\");"]
    set texts [lmap row $rows {string cat \" [join [lmap value $row {format %.10f [expr {$value + $offset}]}] {, }] \"}]
    lappend lines "                    values([join $texts ", \\\n                        "]);" "                \}"
    return [join $lines \n]
}

# Write the cell's pin groups
proc mutrim::characterise::pins {cell} {
    variable fall
    variable rise
    set ports [mutrim::verilog::ports cells/$cell.v $cell]
    set inputs [dict keys [dict filter $ports value input]]
    set groups {}
    foreach input $inputs {
        lappend groups "        pin (\"$input\") \{\n            capacitance : 0.0020000000;\n            direction : \"input\";\n        \}"
    }
    foreach output [dict keys [dict filter $ports value output]] {
        set group "        pin (\"$output\") \{\n            direction : \"output\";"
        set offset 0.0
        foreach input $inputs {
            append group "\n            timing () \{\n[table cell_fall $fall $offset]\n[table cell_rise $rise $offset]"
            append group "\n                related_pin : \"$input\";\n                timing_sense : \"positive_unate\";"
            append group "\n                timing_type : \"combinational\";\n            \}"
            set offset [expr {$offset + 0.001}]
        }
        lappend groups "$group\n        \}"
    }
    return "[join $groups \n]\n"
}

# Write a case Liberty for each corner
proc mutrim::characterise::run {cell corners out_folder run_folder jobs} {
    variable skip
    file mkdir $run_folder
    set channel [open [file join $run_folder arguments] w]
    puts $channel [list $cell [lmap corner $corners {dict get $corner name}] $out_folder $run_folder $jobs]
    close $channel

    # Read the case
    set channel [open tests/cases/views/stub.lib r]
    set template [read $channel]
    close $channel
    set pins [pins $cell]

    # Write one Liberty a corner
    set libs [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        puts "characterise stand-in: $cell at $name"
        if {$name in $skip} {
            continue
        }
        set path [file join $out_folder ${cell}__$name.lib]
        set channel [open $path w]
        puts -nonewline $channel [string map [list @CELL@ $cell @CORNER@ $name @VDD@ [dict get $corner vdd] @PINS@ $pins] $template]
        close $channel
        dict set libs $name $path
    }
    return [dict create libs $libs figures {}]
}

# Stand in for the datasheet writer
#
# The stand-in's figures hold no corners, kit cell or energies, so the views tests replace
# the datasheet writer too: it writes a page that names the cell and the run, which
# tcl/mutrim.tcl loads before this file.
namespace eval mutrim::datasheet {}
proc mutrim::datasheet::write {path cell model result} {
    set channel [open $path w]
    puts $channel "# $cell (stand-in datasheet of the views tests, run [dict get $result run time])"
    close $channel
    return $path
}
