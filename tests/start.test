# Verilog views from time 0 tests

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set start_cases [file join $cases start]
set runs [file join $project_root build tests start]
set views [file join $project_root lib verilog]
set view_cells {mu_c2_1 mu_c2b_1 mu_cplat_1 mu_exor2_1 mu_gdimux2_1}
set block [file join $project_root fifo4 fifo4.v]
set old_views [file join $project_root tests faults views_time0.patch]
set kit_verilog [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]

# Messages that Icarus may give for these sources
# mu_cplat_1's view holds $setuphold, which Icarus 13 compiles to nothing.
set known_messages {{warning: Timing checks are not supported}}

# Run a bench on a folder of views
#
# Compiles the bench with the five cells' views in folder, fifo4's netlist and the kit's
# functional models, in the language mode given (2005 or 2012), and runs it. Returns a dict
# of each CASE line's name -> {expected seen}, in the bench's order. A missing file, a failed
# compile, a message beyond the known ones, an unparsed line and a repeated name each fail,
# and so does a run that ends without its DONE line, as a stalled stream does, or with a DONE
# count unlike its CASE lines.
proc run_bench {bench folder mode} {
    global runs view_cells block kit_verilog known_messages
    set sources [list $bench $block]
    foreach cell $view_cells {
        lappend sources [file join $folder $cell.v]
    }
    lappend sources [file join $kit_verilog primitives.v] [file join $kit_verilog sky130_fd_sc_hd.v]
    foreach path $sources {
        if {![file isfile $path]} {
            error "missing input: $path"
        }
    }

    # Compile the bench
    set channel [open $bench r]
    set text [read $channel]
    close $channel
    if {![regexp {\mmodule\s+(\w+)} $text -> top]} {
        error "$bench holds no module"
    }
    set run [file join $runs [file rootname [file tail $bench]]_$mode]
    file delete -force $run
    file mkdir $run
    set compiled [file join $run bench.vvp]
    puts "start: compiling $top with -g$mode and the views in $folder"
    if {[catch {exec iverilog -g$mode -DFUNCTIONAL -DUNIT_DELAY= -s $top -o $compiled {*}$sources 2>@1} output]} {
        error "iverilog failed on $bench with -g$mode: $output"
    }
    foreach line [split $output \n] {
        set known [lmap message $known_messages {expr {[string first $message $line] >= 0}}]
        if {$line ne "" && 1 ni $known} {
            error "iverilog gave a message beyond the known ones: $line"
        }
    }

    # Run the bench and read its lines
    set output [exec vvp -n $compiled 2>@1]
    set results [dict create]
    set done ""
    foreach line [split $output \n] {
        if {[regexp {^CASE (\S+) (\S+) (\S+)$} $line -> name expected seen]} {
            if {[dict exists $results $name]} {
                error "$bench gave CASE $name twice"
            }
            dict set results $name [list $expected $seen]
        } elseif {[regexp {^DONE (\d+)$} $line -> done]} {
        } elseif {[regexp {: \$finish called at \d+ } $line]} {
        } elseif {[regexp {^STALLED } $line]} {
        } else {
            error "$bench gave a line that is not a CASE, DONE, STALLED or \$finish line: $line"
        }
    }
    if {$done eq ""} {
        error "$bench ended without its DONE line; its output:\n$output"
    }
    if {$done != [dict size $results]} {
        error "$bench gave DONE $done after [dict size $results] CASE lines"
    }
    puts "start: $top with -g$mode gave [dict size $results] cases"
    return $results
}

# List the cases that differ
proc differences {results} {
    set found {}
    dict for {name values} $results {
        lassign $values expected seen
        if {$expected ne $seen} {
            lappend found "$name: expected $expected, seen $seen"
        }
    }
    return $found
}

# Copy the views with a patch applied
proc patched_views {patch} {
    global views
    set folder [exec mktemp -d]
    file mkdir [file join $folder lib]
    file copy $views [file join $folder lib]
    lassign [run_in $folder patch -p1 -i $patch] status output
    if {$status != 0} {
        error "the patch did not apply: $output"
    }
    return [file join $folder lib verilog]
}

# Give an error's message
proc message_of {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return $message
}

foreach mode {2012 2005} {
    check start-views-cells-$mode "every cell's view, with inputs held from time 0, takes its level at time 0 under -g$mode" -body {
        set results [run_bench [file join $start_cases cells.v] $views $mode]
        list [dict size $results] [differences $results]
    } -result {15 {}}

    check start-views-fifo4-$mode "fifo4 on the views, cleared by clr held from time 0, clears and passes 66 words under -g$mode" -body {
        set results [run_bench [file join $start_cases fifo4.v] $views $mode]
        list [dict size $results] [differences $results]
    } -result {9 {}}
}

check start-old-views "the views that evaluate only on an input event stay unknown under -g2012, and fifo4 on them stalls" -body {
    set folder [patched_views $old_views]
    set cells [differences [run_bench [file join $start_cases cells.v] $folder 2012]]
    set stalled [message_of {run_bench [file join $start_cases fifo4.v] $folder 2012}]
    file delete -force [file dirname [file dirname $folder]]
    list $cells [string match "*ended without its DONE line*STALLED after 0 words sent*" $stalled]
} -result [list [list \
    "mu_c2_1.gated.Y: expected 0, seen x" \
    "mu_c2b_1.gated.Y: expected 0, seen x" \
    "mu_c2_1.held.Y: expected 1, seen x" \
    "mu_c2b_1.held.Y: expected 1, seen x" \
    "mu_cplat_1.held.Q: expected 1, seen x" \
    "mu_cplat_1.lower.Q: expected 0, seen x" \
    "mu_cplat_1.moved.Q: expected 1, seen x"] 1]

check start-missing-view "a views folder without mu_cplat_1's view fails before compiling" -body {
    set folder [exec mktemp -d]
    foreach cell {mu_c2_1 mu_c2b_1 mu_exor2_1 mu_gdimux2_1} {
        file copy [file join $views $cell.v] $folder
    }
    set message [message_of {run_bench [file join $start_cases cells.v] $folder 2012}]
    file delete -force $folder
    set message
} -match glob -result "missing input: */mu_cplat_1.v"

check start-cut-bench "a bench that ends before its DONE line fails" -body {
    string match "*ended without its DONE line*" [message_of {run_bench [file join $start_cases cut.v] $views 2012}]
} -result 1

check start-garbled-bench "a bench line that is no CASE, DONE, STALLED or \$finish line fails" -body {
    message_of {run_bench [file join $start_cases garbled.v] $views 2012}
} -match glob -result "*gave a line that is not a CASE, DONE, STALLED or \$finish line: CASE mu_c2_1.held.Y 1"

check start-count-bench "a DONE count unlike the CASE lines fails" -body {
    message_of {run_bench [file join $start_cases miscounted.v] $views 2012}
} -match glob -result "*gave DONE 2 after 1 CASE lines"

tcltest::cleanupTests
