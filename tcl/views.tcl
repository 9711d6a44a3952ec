# Mutrim views

namespace eval mutrim::views {
    variable usage "usage: mutrim views CELL \[-corners tt_025C_1v80,ss_100C_1v60,...\] \[-jobs N\]"
    variable limits signoff/mutrim.limits.toml
    variable library signoff/mutrim.toml

    # The corner whose Liberty gives the Verilog view's delays
    variable verilog_corner tt_025C_1v80

    # Progress lines of the run, which the caller writes to its status file
    variable report {}
}

# Report a progress line
proc mutrim::views::say {cell text} {
    variable report
    set line "views $cell: $text"
    puts $line
    flush stdout
    lappend report $line
}

# Read the library's cell list
# Reads the cells = [...] line of the [library] table of signoff/mutrim.toml.
proc mutrim::views::library_cells {} {
    variable library
    if {![file readable $library]} {
        mutrim::spice::fail "cannot read $library"
    }
    set channel [open $library r]
    set lines [split [read $channel] \n]
    close $channel
    set table ""
    foreach line $lines {
        set line [string trim $line]
        if {[regexp {^\[([^\]]*)\]$} $line -> name]} {
            set table $name
        } elseif {$table eq "library" && [regexp {^cells\s*=\s*\[(.*)\]\s*$} $line -> list]} {
            return [regexp -all -inline {[A-Za-z0-9_]+} $list]
        }
    }
    mutrim::spice::fail "$library has no cells = \[...\] line in its \[library\] table"
}

# Check an extracted netlist
#
# The netlist must hold the cell's subcircuit, and mutrim::session::check_netlist must find
# MOS devices in it that one session can run.
proc mutrim::views::check_netlist {path cell} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\M" $text]} {
        mutrim::spice::fail "$path has no subcircuit $cell"
    }
    return [mutrim::session::check_netlist $path]
}

# Check a cell's inputs
#
# Returns the picked corners. Each check fails with the step that makes the missing file.
proc mutrim::views::check_inputs {cell names} {
    variable limits
    variable verilog_corner

    # Check the corner names
    set corners [mutrim::spice::pick_corners [mutrim::spice::read_corners $limits] $names]
    if {$verilog_corner ni $names} {
        mutrim::spice::fail "the corners must include $verilog_corner, whose Liberty gives the Verilog view's delays"
    }

    # Check the cell's sources
    if {![regexp {^[A-Za-z0-9_]+$} $cell]} {
        mutrim::spice::fail "no cell '$cell': a cell name holds letters, digits and underscores"
    }
    foreach source [list cells/$cell.mag cells/$cell.spice cells/$cell.v] {
        if {![file isfile $source]} {
            mutrim::spice::fail "no cell $cell: $source is missing"
        }
    }
    if {$cell ni [library_cells]} {
        mutrim::spice::fail "no cell $cell in the library: the cells line of \[library\] in signoff/mutrim.toml does not list it"
    }

    # Check the build
    if {![file isfile build/mag/$cell.mag]} {
        mutrim::spice::fail "build/mag/$cell.mag is missing: run make layout CELL=$cell first"
    }
    if {![file isfile build/cells/$cell.spice]} {
        mutrim::spice::fail "build/cells/$cell.spice is missing: run make layout CELL=$cell first"
    }
    set netlist build/extracted/$cell.spice
    if {![file isfile $netlist]} {
        mutrim::spice::fail "$netlist is missing: run make extract first"
    }
    if {[file mtime build/mag/$cell.mag] > [file mtime $netlist]} {
        mutrim::spice::fail "$netlist is older than build/mag/$cell.mag: run make extract first"
    }
    check_netlist $netlist $cell
    return $corners
}

# Write a cell's views
#
# Usage: mutrim::views::run CELL ?-corners NAME,NAME,...? ?-jobs N?
# Runs inside Magic. Returns a dict of cdl, lef and verilog, the paths written, and libs,
# corner name -> Liberty path.
proc mutrim::views::run {cell args} {
    variable usage
    variable limits
    variable verilog_corner
    variable report {}

    # Read the options
    set all [lmap corner [mutrim::spice::read_corners $limits] {dict get $corner name}]
    set options [mutrim::spice::read_options $args $usage [dict create -corners $all -jobs 1]]
    set names [dict get $options -corners]
    set jobs [dict get $options -jobs]
    set corners [check_inputs $cell $names]
    say $cell "corners [join $names {, }], [expr {$jobs == 1 ? "1 job" : "$jobs jobs"}] at once"

    # Clear the views folder
    set folder build/views/$cell
    file delete -force $folder
    file mkdir $folder

    # Write the CDL view
    set cdl $folder/$cell.cdl
    set count [mutrim::cdl::write $cell build/cells/$cell.spice cells/$cell.v $cdl]
    say $cell "wrote $cdl, $count devices from build/cells/$cell.spice"

    # Write the LEF view
    set layout build/mag/$cell.mag
    load $layout
    if {[cellname list self] ne $cell} {
        mutrim::spice::fail "$layout: Magic loaded cell '[cellname list self]', not $cell"
    }
    set lef $folder/$cell.lef
    mutrim::lef::write $lef "# Generated by mutrim views (tcl/views.tcl, Magic's lef write and tcl/lef.tcl's contact cuts) from $layout" $layout
    say $cell "wrote $lef from $layout"

    # Characterise at each corner
    set runs build/runs/views-$cell
    say $cell "characterising at [llength $corners] [expr {[llength $corners] == 1 ? "corner" : "corners"}] in $runs"
    set run [mutrim::datasheet::stamp]
    set result [mutrim::characterise::run $cell $corners $folder $runs $jobs]
    dict set result run $run

    # Check each corner's Liberty
    set libs [dict create]
    foreach name $names {
        set path $folder/${cell}__$name.lib
        if {![file isfile $path]} {
            mutrim::spice::fail "the characteriser wrote no $path"
        }
        if {![dict exists $result libs $name]
                || [file normalize [dict get $result libs $name]] ne [file normalize $path]} {
            mutrim::spice::fail "the characteriser does not name $path as the Liberty of corner $name"
        }
        set cells [lmap group [mutrim::liberty::cells [mutrim::liberty::parse $path]] {lindex $group 2}]
        if {$cells ne [list [list $cell]]} {
            mutrim::spice::fail "$path holds the cells [join $cells {, }], not $cell alone"
        }
        dict set libs $name $path
        say $cell "wrote $path"
    }

    # Write the Verilog view
    set verilog $folder/$cell.v
    set paths [mutrim::verilog::write $cell cells/$cell.v [dict get $libs $verilog_corner] $verilog]
    say $cell "wrote $verilog, $paths specify paths from [dict get $libs $verilog_corner]"

    # Write the datasheet
    set sheet [mutrim::datasheet::write $folder/$cell.md $cell [mutrim::model::read cells/$cell.views] $result]
    say $cell "wrote $sheet and its layout picture $folder/$cell.png"
    return [dict create cdl $cdl lef $lef verilog $verilog libs $libs datasheet $sheet]
}

# Split a single-cell library
#
# Returns a dict of header (the token texts up to the cell, with the library's name
# replaced, for comparison), head (the text from the library group to the
# start of the cell's line, with the name replaced by NAME), cell (the cell's name) and
# body (the cell group's text from the start of its line to its closing brace).
proc mutrim::views::split_library {path name} {
    set liberty [mutrim::liberty::parse $path]
    set text [dict get $liberty text]
    set library [dict get $liberty library]
    set items [lindex $library 4]
    set cells [mutrim::liberty::groups $items cell]
    if {[llength $cells] != 1} {
        mutrim::spice::fail "$path holds [llength $cells] cell groups; a single-cell library holds one"
    }
    set cell [lindex $cells 0]
    if {[lindex $items end] ne $cell} {
        mutrim::liberty::fail $path [lindex $items end 3] "[lindex $items end 1] follows the cell group; a single-cell library ends with its cell"
    }
    set library_start [lindex $library 5]
    set cell_start [lindex $cell 5]

    # Find the library's name token
    set tokens [dict get $liberty tokens]
    set first [lsearch -exact -integer -index 3 $tokens $library_start]
    set name_token [lindex $tokens $first+2]
    if {[lindex $tokens $first+1 1] ne "(" || [lindex $name_token 0] ni {word string}} {
        mutrim::liberty::fail $path [lindex $library 3] "cannot read the library's name"
    }

    # Compare by token texts, name aside
    #
    # A string's text lacks its quotes, so a quoted and a bare name compare equal, as
    # Liberty readers take them.
    set header {}
    foreach token $tokens {
        lassign $token - token_text - start
        if {$start >= $cell_start} {
            break
        }
        if {$start == [lindex $name_token 3]} {
            set token_text "\0NAME"
        }
        lappend header $token_text
    }

    # Cut the texts at line starts
    set line_start [expr {[string last \n $text $cell_start] + 1}]
    if {[string trim [string range $text $line_start $cell_start-1]] ne ""} {
        set line_start $cell_start
    }
    lassign [lrange $name_token 3 4] name_start name_end
    set quote [expr {[lindex $name_token 0] eq "string" ? "\"" : ""}]
    set head "[string range $text $library_start $name_start-1]$quote$name$quote[string range $text $name_end $line_start-1]"
    set body [string range $text $line_start [lindex $cell 6]-1]
    return [dict create header $header head $head cell [lindex $cell 2 0] body $body]
}

# Merge single-cell libraries
#
# Writes out_lib, one library named name that holds the header of the first file, with the
# name replaced, and every file's cell group in the order given. The files must hold one
# cell each, all different, and headers that are equal but for the library's name, as
# tokens, so that comments and white space may differ.
proc mutrim::views::merge {out_lib name cell_libs} {
    if {[llength $cell_libs] == 0} {
        mutrim::spice::fail "merge of $out_lib: no Liberty files given"
    }
    set parts {}
    set names {}
    foreach path $cell_libs {
        set part [split_library $path $name]
        if {[dict get $part cell] in $names} {
            mutrim::spice::fail "merge of $out_lib: cell [dict get $part cell] comes twice, the second time in $path"
        }
        lappend names [dict get $part cell]
        if {[llength $parts] > 0 && [dict get $part header] ne [dict get [lindex $parts 0] header]} {
            mutrim::spice::fail "merge of $out_lib: the header of $path differs from that of [lindex $cell_libs 0] by more than the library's name"
        }
        lappend parts $part
    }

    # Write through a temporary file
    set output "/* Generated by make views-all (tcl/merge.tcl) from these single-cell libraries, which\n   mutrim views characterises from cells/CELL.views and the extracted netlists; rebuild it\n   with make lib rather than editing it:\n   [join $cell_libs "\n   "] */\n"
    append output [dict get [lindex $parts 0] head]
    foreach part $parts {
        append output [dict get $part body] \n\n
    }
    set output "[string trimright $output \n]\n\}\n"
    file mkdir [file dirname $out_lib]
    set channel [open $out_lib.tmp w]
    puts -nonewline $channel $output
    close $channel
    file rename -force $out_lib.tmp $out_lib
    return $names
}
