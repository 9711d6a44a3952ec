# Mutrim ngspice runs and checks

namespace eval mutrim::spice {
    # Levels, holds and dips must stay within this fraction of the supply from their rail
    variable rail_fraction 0.1

    # Tolerances of the bench figures
    variable supply_tolerance_v 0.001
    variable temperature_tolerance_c 0.001
    variable step_tolerance_ps 0.5
    variable length_tolerance_us 0.001

    # Runner state, one job set at a time
    variable queue {}
    variable running 0
    variable done 0
    variable output
    variable started
    variable on_done {}
}

# Fail with a message
proc mutrim::spice::fail {message} {
    return -code error -errorcode {MUTRIM INPUT} $message
}

# Test for a decimal number
proc mutrim::spice::is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# Read the locked corners
# Reads the [[corner]] tables of a limits file: name, process, vdd and temp, in file order.
proc mutrim::spice::read_corners {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set corners {}
    set corner {}
    set in_corner 0
    foreach line [concat $lines {{[end]}}] {
        set line [string trim $line]
        if {[string index $line 0] eq "\["} {
            if {$in_corner} {
                lappend corners $corner
            }
            set in_corner [expr {$line eq {[[corner]]}}]
            set corner {}
        } elseif {$in_corner && [regexp {^(\w+)\s*=\s*"?([^"]*?)"?\s*$} $line -> key value]} {
            dict set corner $key $value
        }
    }
    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                fail "a corner in $path has no $key"
            }
        }
        if {![is_number [dict get $corner vdd]] || ![is_number [dict get $corner temp]]} {
            fail "corner [dict get $corner name] in $path has a supply or temperature that is not a number"
        }
    }
    if {[llength $corners] == 0} {
        fail "no corners in $path"
    }
    return $corners
}

# Pick corners by name
# Returns the named corners in the order given. An unknown or repeated name fails.
proc mutrim::spice::pick_corners {corners names} {
    set known [dict create]
    foreach corner $corners {
        dict set known [dict get $corner name] $corner
    }
    set picked {}
    set seen {}
    foreach name $names {
        if {![dict exists $known $name]} {
            fail "no locked corner $name; the corners are [join [dict keys $known] {, }]"
        }
        if {$name in $seen} {
            fail "corner $name is named twice"
        }
        lappend seen $name
        lappend picked [dict get $known $name]
    }
    if {[llength $picked] == 0} {
        fail "no corner named"
    }
    return $picked
}

# Find ngspice and the kit's models
# Returns a dict of ngspice (its path), version and models (the kit's combined library).
proc mutrim::spice::tools {} {
    global env
    set ngspice [lindex [auto_execok ngspice] 0]
    if {$ngspice eq ""} {
        fail "ngspice is not on the PATH"
    }
    if {[catch {exec $ngspice -v 2>@1} version_text] || ![regexp {ngspice-\S+} $version_text version]} {
        fail "cannot read the version of $ngspice"
    }
    if {![info exists env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set models [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $models]} {
        fail "cannot read \$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
    }
    return [dict create ngspice $ngspice version $version models $models]
}

# Check a subcircuit's ports
# The first ports of the subcircuit's line must be the given ones, in order.
proc mutrim::spice::check_ports {path subckt ports} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set pattern "(?n)^\\.subckt\\s+$subckt\\s+(\[^\\n\]*)"
    if {![regexp -nocase $pattern $text -> rest]} {
        fail "$path has no subcircuit $subckt"
    }
    set found [lrange $rest 0 [expr {[llength $ports] - 1}]]
    if {$found ne $ports} {
        fail "$subckt in $path has ports $found, not $ports"
    }
}

# Make an empty run folder
# Writes the .spiceinit that gives each run one thread and the kit's model behaviour.
proc mutrim::spice::make_folder {folder writer} {
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "* ngspice start-up, written by $writer"
    puts $handle "set num_threads=1"
    puts $handle "set ngbehavior=hsa"
    puts $handle "set ng_nomodcheck"
    close $handle
}

# Run jobs, a given number at once
# Each job is a dict of key, folder and deck. As each run ends, its output goes to
# ngspice.log in its folder and the callback is called with the job's key, its exit
# status (0, or 1 when ngspice ended abnormally), its output and its seconds. Returns when
# every job has ended. The output is ngspice's standard output, then its standard error.
proc mutrim::spice::run_jobs {ngspice jobs count callback} {
    variable queue
    variable running
    variable done
    variable on_done
    if {![string is integer -strict $count] || $count < 1} {
        fail "the number of jobs at once must be a whole number of at least 1, not '$count'"
    }
    if {[llength $jobs] == 0} {
        return
    }
    set count [expr {min($count, [llength $jobs])}]
    set running 0
    set done 0
    set queue [lrange $jobs $count end]
    set on_done $callback
    foreach job [lrange $jobs 0 [expr {$count - 1}]] {
        start $ngspice $job
    }
    vwait mutrim::spice::done
}

# Start one ngspice run
# A run that cannot start ends at once with status 1 and the reason as its output.
#
# Standard error goes to a file of its own, read when the run ends. ngspice writes its
# standard output to the pipe in blocks that can end inside a line, and a note on standard
# error between two blocks, such as "Note: Starting dynamic gmin stepping", would split a
# figure line and lose the figure.
proc mutrim::spice::start {ngspice job} {
    variable running
    variable output
    variable started
    set key [dict get $job key]
    set output($key) ""
    set started($key) [clock milliseconds]
    incr running
    set here [pwd]
    set failed [catch {
        cd [dict get $job folder]
        open |[list $ngspice -b [dict get $job deck] 2> ngspice.stderr] r
    } channel]
    cd $here
    if {$failed} {
        set output($key) "mutrim::spice: cannot start $ngspice in [dict get $job folder]: $channel\n"
        after idle [list mutrim::spice::finish $ngspice $job 1]
        return
    }
    fconfigure $channel -blocking 0
    fileevent $channel readable [list mutrim::spice::collect $ngspice $job $channel]
}

# Collect a run's output
proc mutrim::spice::collect {ngspice job channel} {
    variable output
    set key [dict get $job key]
    append output($key) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message]} {
        set status 1
    }

    # Add the standard error
    set path [file join [dict get $job folder] ngspice.stderr]
    if {[file exists $path]} {
        set handle [open $path]
        set errors [read $handle]
        close $handle
        file delete $path
        if {$errors ne ""} {
            append output($key) "\n$errors"
        }
    }
    if {$status} {
        append output($key) "\nmutrim::spice: ngspice ended abnormally: $message\n"
    }
    finish $ngspice $job $status
}

# Finish a run
# Writes its log, hands it to on_done, and starts the next queued run, so that the given
# number run at once.
proc mutrim::spice::finish {ngspice job status} {
    variable queue
    variable running
    variable done
    variable output
    variable started
    variable on_done
    set key [dict get $job key]
    set text $output($key)
    set seconds [expr {([clock milliseconds] - $started($key)) / 1000.0}]

    unset output($key) started($key)
    set handle [open [file join [dict get $job folder] ngspice.log] w]
    puts -nonewline $handle $text
    close $handle

    {*}$on_done $key $status $text $seconds

    incr running -1
    if {[llength $queue] > 0} {
        set next [lindex $queue 0]
        set queue [lrange $queue 1 end]
        start $ngspice $next
    } elseif {$running == 0} {
        set done 1
    }
}

# Read an ngspice log
# A figure line is a whole line `name = value`; where a name comes twice the last counts.
# Returns a dict of values and errors: each line that holds the word error, and the exit
# status when it is not 0.
proc mutrim::spice::read_log {text status} {
    set values [dict create]
    set errors {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S*)\s*$} $line -> name value]} {
            dict set values $name $value
        }
        if {[regexp -nocase {\merror\M} $line]} {
            lappend errors "ngspice printed: [string trim $line]"
        }
    }
    if {$status} {
        lappend errors "ngspice exited with an error"
    }
    return [dict create values $values errors $errors]
}

# Describe a rule
# The context is a dict of the corner's vdd and temp, and step_ps and hold_us where a bench
# uses the rules step and length.
proc mutrim::spice::rule_text {rule context} {
    variable rail_fraction
    set percent [format %g [expr {$rail_fraction * 100}]]
    switch -- $rule {
        supply      {return "the corner's supply, within 1 mV"}
        temperature {return "the corner's temperature, within 0.001 C"}
        step        {return "the event spacing, [format %g [dict get $context step_ps]] ps, within 0.5 ps"}
        length      {return "the hold, [format %g [dict get $context hold_us]] us, within 0.001 us"}
        delay       {return "above 0 and below step_ps"}
        high        {return "within $percent % of the supply from vdd"}
        low         {return "within $percent % of the supply from 0 V"}
        dip         {return "within $percent % of the supply from 0 V"}
    }
    error "unknown rule $rule"
}

# Judge one figure
# A delay must be above 0 and below the step_ps figure of its own log, given as limit_ps.
proc mutrim::spice::passes {rule value context {limit_ps ""}} {
    variable rail_fraction
    variable supply_tolerance_v
    variable temperature_tolerance_c
    variable step_tolerance_ps
    variable length_tolerance_us
    set vdd [dict get $context vdd]
    switch -- $rule {
        supply      {return [expr {abs($value - $vdd) <= $supply_tolerance_v}]}
        temperature {return [expr {abs($value - [dict get $context temp]) <= $temperature_tolerance_c}]}
        step        {return [expr {abs($value - [dict get $context step_ps]) <= $step_tolerance_ps}]}
        length      {return [expr {abs($value - [dict get $context hold_us]) <= $length_tolerance_us}]}
        delay       {return [expr {[is_number $limit_ps] && $value > 0 && $value < $limit_ps}]}
        high        {return [expr {abs($value - $vdd) <= $rail_fraction * $vdd}]}
        low         {return [expr {abs($value) <= $rail_fraction * $vdd}]}
        dip         {return [expr {abs($value) <= $rail_fraction * $vdd}]}
    }
    error "unknown rule $rule"
}

# Judge a log's figures
# The figures are pairs of name and rule. Returns a dict of values (every figure the log
# gives), errors (from read_log), verdicts (each figure's pass, fail or missing), problems
# (the message of each figure that fails or is missing) and failures (the errors, then the
# problems in figure order).
proc mutrim::spice::judge_log {text status figures context} {
    set log [read_log $text $status]
    set values [dict get $log values]
    set limit_ps [expr {[dict exists $values step_ps] ? [dict get $values step_ps] : ""}]
    set verdicts [dict create]
    set problems [dict create]
    foreach {name rule} $figures {
        if {![dict exists $values $name]} {
            dict set verdicts $name missing
            dict set problems $name "$name is missing"
            continue
        }
        set value [dict get $values $name]
        if {![is_number $value]} {
            dict set verdicts $name missing
            dict set problems $name "$name is not a number: '$value'"
            continue
        }
        if {[passes $rule $value $context $limit_ps]} {
            dict set verdicts $name pass
        } else {
            dict set verdicts $name fail
            dict set problems $name "$name = $value, needs [rule_text $rule $context]"
        }
    }
    set failures [concat [dict get $log errors] [dict values $problems]]
    return [dict create values $values errors [dict get $log errors] verdicts $verdicts \
        problems $problems failures $failures]
}

# Format a figure
# Delays in ps get one decimal, voltages three, and a value that rounds to zero loses its sign.
proc mutrim::spice::show {value {digits 3}} {
    if {![is_number $value]} {
        return "missing"
    }
    set text [format %.${digits}f $value]
    if {[scan $text %f] == 0} {
        set text [format %.${digits}f 0]
    }
    return $text
}

# Show a path from the project root
proc mutrim::spice::shown {root path} {
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# Read a bench's options
#
# Takes the command's words, the usage line and the options the bench takes
# with their defaults, as a dict such as {-jobs 0 -report PATH}. Returns the
# dict with the values given. -jobs must be a whole number of at least 1, and
# a default of 0 stands for one run a processor. -extracted, -report and
# -runs become absolute paths and -corners a list. A word the bench does not
# take, or an option without its value, fails with the usage line.
proc mutrim::spice::read_options {words usage options} {
    if {[llength $words] % 2} {
        fail $usage
    }
    foreach {option value} $words {
        if {![dict exists $options $option]} {
            fail $usage
        }
        switch -- $option {
            -jobs {
                if {![string is integer -strict $value] || $value < 1} {
                    fail "-jobs needs a whole number of at least 1, not '$value'"
                }
            }
            -extracted - -report - -runs {
                set value [file normalize $value]
            }
            -corners {
                set value [split $value ,]
            }
        }
        dict set options $option $value
    }

    # Count the processors
    if {[dict exists $options -jobs] && [dict get $options -jobs] == 0} {
        if {[catch {exec nproc} count]} {
            set count 1
        }
        dict set options -jobs $count
    }
    return $options
}

# Mark a failing figure in a table
proc mutrim::spice::marked {result name text} {
    if {[dict get $result verdicts $name] eq "fail"} {
        append text " (fails)"
    }
    return $text
}

# Pick the greatest of scored items
# Each item is a list whose first element is its score; the first of equal scores wins.
# Returns the empty list when no item has a numeric score.
proc mutrim::spice::greatest {items} {
    return [pick $items >]
}

# Pick the least of scored items
proc mutrim::spice::least {items} {
    return [pick $items <]
}

# Pick the item whose score beats every other
#
# beats is the comparison, > or <, that a better score passes.
proc mutrim::spice::pick {items beats} {
    set best {}
    foreach item $items {
        set score [lindex $item 0]
        if {![is_number $score]} {
            continue
        }
        if {$best eq "" || [::tcl::mathop::$beats $score [lindex $best 0]]} {
            set best $item
        }
    }
    return $best
}

# Fill a deck template
# Every field of the dict must stand in the template, and no @FIELD@ may be left after.
proc mutrim::spice::fill_template {template fields} {
    dict for {field value} $fields {
        if {[string first $field $template] < 0} {
            mutrim::spice::fail "the deck template has no field $field"
        }
    }
    set text [string map $fields $template]
    if {[regexp {@[A-Z_]+@} $text left]} {
        mutrim::spice::fail "the deck template has a field $left that the runner does not fill"
    }
    return $text
}

# Check a run's corner figures
# A run prints its supply as vdd_v and its temperature as temp_c. Returns a failure for
# each one that is missing, not a number or away from the corner in context.
proc mutrim::spice::corner_failures {values context} {
    set failures {}
    foreach {name rule} {vdd_v supply temp_c temperature} {
        if {![dict exists $values $name] || ![mutrim::spice::is_number [dict get $values $name]]} {
            lappend failures "$name is missing or not a number"
        } elseif {![mutrim::spice::passes $rule [dict get $values $name] $context]} {
            lappend failures "$name = [dict get $values $name], needs [mutrim::spice::rule_text $rule $context]"
        }
    }
    return $failures
}

# Name the commit of a run
# The commit of the checkout at root, with a note when files differ from it, or a note that
# root is no git checkout.
proc mutrim::spice::run_commit {root} {
    if {[catch {exec git -C $root rev-parse --short=12 HEAD 2>@1} commit]} {
        return "none: [file tail $root] is not a git checkout"
    }
    if {[catch {exec git -C $root status --porcelain --untracked-files=no 2>@1} changes]} {
        return "$commit, with its state unknown: git status failed"
    }
    if {$changes ne ""} {
        return "$commit, with uncommitted changes"
    }
    return $commit
}
