# fifo4 bench tests

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set fifo4_cases [file join $cases fifo4]
set bench [file join $project_root benches fifo4]

# Load a bench
# Each bench gets an interpreter of its own, with argv0 set apart so that it stops after its
# procedures.
proc load_bench {name} {
    set interp [interp create]
    $interp eval [list set argv {}]
    $interp eval [list set argv0 test]
    $interp eval [list source [file join $::bench $name]]
    return $interp
}
set delays [load_bench delays.tcl]
set clear [load_bench clear.tcl]

# Write the netlist into a temporary folder
proc generate {args} {
    set folder [exec mktemp -d]
    set result [run_in $::project_root tclsh benches/fifo4/netlist.tcl -out $folder {*}$args]
    return [list $folder {*}$result]
}

# Make waveforms from ramps
# Each node is {first {end_time level} ...}: it starts at first (1 for vdd) and each change
# ramps linearly over 100 ps, ending at end_time. Points every 10 ps up to stop.
proc ramps {nodes vdd stop} {
    set waves [dict create time {}]
    set count [expr {int(round($stop / 10e-12))}]
    for {set index 0} {$index <= $count} {incr index} {
        dict lappend waves time [expr {$index * 10e-12}]
    }
    dict for {node spec} $nodes {
        set changes [lrange $spec 1 end]
        set values {}
        foreach time [dict get $waves time] {
            set level [expr {[lindex $spec 0] * $vdd}]
            foreach change $changes {
                lassign $change end next
                set begin [expr {$end - 100e-12}]
                set target [expr {$next * $vdd}]
                if {$time >= $end} {
                    set level $target
                } elseif {$time > $begin} {
                    set level [expr {$level + ($target - $level) * ($time - $begin) / 100e-12}]
                    break
                } else {
                    break
                }
            }
            lappend values $level
        }
        dict set waves [string tolower $node] $values
    }
    return $waves
}

# Run the generator once
# It runs OpenROAD on the routed block in build/fifo4, so build/ must hold the snapshot that
# the benches read.
lassign [generate] netlist_folder netlist_status netlist_output
puts "fifo4 test: netlist written to $netlist_folder with status $netlist_status"
$delays eval [list set netlist [$delays eval [list mutrim::fifo4::read_netlist $netlist_folder]]]
$delays eval {
    foreach number [dict keys $segments] {
        dict set segments $number delays [line_instances $netlist $number]
    }
}

check fifo4-netlist "the generator writes every instance of fifo4/fifo4.v, no tap, and one capacitor a routed net of the SPEF" -body {
    set text [read_text $netlist_folder fifo4.spice]
    set instances [llength [regexp -all -line -inline {^\s*(?:mu|sky130_fd_sc_hd)_\S+\s+\S+\s*\(} \
        [read_text $project_root fifo4/fifo4.v]]]
    set nets [llength [regexp -all -line -inline {^\*D_NET } [read_text $project_root build/fifo4/6_final.spef]]]
    puts "    fifo4.v has $instances instances and the SPEF $nets nets"
    list $netlist_status \
        [expr {[llength [regexp -all -line -inline {^X} $text]] == $instances}] \
        [expr {[llength [regexp -all -line -inline {^Cnet_} $text]] == $nets}] [string match *tap* $text]
} -result {0 1 1 0}

check fifo4-net-cap "ain's capacitor is the hand sum of its SPEF capacitors, ground and coupling" -body {
    # Sum the *CAP lines of net ain in build/fifo4/6_final.spef, in pF
    set spef [read_text $project_root build/fifo4/6_final.spef]
    regexp -line {^\*(\d+) ain$} $spef -> index
    set start [string first "*D_NET *$index " $spef]
    set from [expr {[string first "*CAP\n" $spef $start] + 5}]
    set lines [string range $spef $from [expr {[string first "*RES" $spef $from] - 1}]]
    set hand 0.0
    foreach line [split [string trim $lines] \n] {
        set hand [expr {$hand + [lindex $line end] * 1e-12}]
    }
    regexp -line {^Cnet_ain ain VSS (\S+)$} [read_text $netlist_folder fifo4.spice] -> written
    puts "    ain: written [format %.6g $written] F, hand sum [format %.6g $hand] F of [llength [split [string trim $lines] \n]] capacitors"
    expr {$hand > 0 && abs($written - $hand) < 1e-4 * $hand}
} -result 1

check fifo4-missing-spef "a missing SPEF fails naming it" -body {
    lassign [generate -spef /nonexistent/6_final.spef] folder status output
    list $status [string match "*SPEF /nonexistent/6_final.spef is missing*" $output]
} -result {1 1}

check fifo4-missing-odb "a missing routed block fails naming it" -body {
    lassign [generate -odb /nonexistent/6_final.odb] folder status output
    list $status [string match "*routed block /nonexistent/6_final.odb is missing*" $output]
} -result {1 1}

check fifo4-missing-cell "a missing extracted netlist fails naming it" -body {
    set extracted [exec mktemp -d]
    foreach path [glob [file join $project_root build extracted *.spice]] {
        if {[file tail $path] ne "mu_exor2_1.spice"} {
            file copy $path $extracted
        }
    }
    lassign [generate -extracted $extracted] folder status output
    list $status [string match "*extracted netlist of mu_exor2_1*mu_exor2_1.spice is missing*" $output]
} -result {1 1}

check fifo4-port-order "an extracted netlist with A and B swapped fails as a port-order mismatch" -body {
    set extracted [exec mktemp -d]
    foreach path [glob [file join $project_root build extracted *.spice]] {
        file copy $path $extracted
    }
    file copy -force [file join $fifo4_cases mu_exor2_1.swapped.spice] [file join $extracted mu_exor2_1.spice]
    lassign [generate -extracted $extracted] folder status output
    list $status [string match "*port order mismatch of mu_exor2_1*{A B VGND VNB VPB VPWR Y}*{B A VGND VNB VPB VPWR Y}*" $output]
} -result {1 1}

check fifo4-spef-hand "a coupling capacitor counts in full in both of its nets" -body {
    set caps [$delays eval [list mutrim::fifo4::read_spef [file join $fifo4_cases good.spef]]]
    list [format %.4g [dict get $caps left]] [format %.4g [dict get $caps right]]
} -result {3.5e-15 4e-15}

check fifo4-spef-garbled "a capacitor that is not a number fails naming its line" -body {
    catch {$delays eval [list mutrim::fifo4::read_spef [file join $fifo4_cases garbled.spef]]} message
    string match "*line 20: cannot read the capacitor*" $message
} -result 1

check fifo4-spef-total "a net whose total disagrees with its capacitors fails" -body {
    catch {$delays eval [list mutrim::fifo4::read_spef [file join $fifo4_cases total.spef]]} message
    string match "*net right totals 8e-15 F*sum to 4e-15 F*" $message
} -result 1

# Judge a made-up clear
# One net falls to its level before clr falls at 3 ns, then moves to the peak at 4 ns.
proc clear_case {level peak} {
    set waves [ramps [list clr {1 {3.1e-9 0}} n {1 {1.5e-9 0}}] 1.6 6e-9]
    set values {}
    foreach time [dict get $waves time] value [dict get $waves n] {
        if {$time >= 2e-9 && $time < 3.5e-9} {
            set value $level
        } elseif {$time >= 3.5e-9} {
            set value [expr {$time >= 3.995e-9 && $time < 4.195e-9 ? $peak : $level}]
        }
        lappend values $value
    }
    dict set waves n $values
    return [$::clear eval [list judge_clear $waves n 1.6 3e-9 6e-9]]
}

check fifo4-clear-inside "a net at 159 mV when clr falls, 1 mV inside 10 % of 1.6 V, passes" -body {
    llength [dict get [clear_case 0.159 0.159] failures]
} -result 0

check fifo4-clear-past "a net at 161 mV when clr falls, 1 mV past 10 %, fails" -body {
    string match "n is at 0.161 V when clr falls*" [lindex [dict get [clear_case 0.161 0.161] failures] 0]
} -result 1

check fifo4-phantom-inside "a net rising to 159 mV after clr falls passes" -body {
    llength [dict get [clear_case 0.0 0.159] failures]
} -result 0

check fifo4-phantom-past "a net rising to 161 mV after clr falls fails as a phantom event" -body {
    set failures [dict get [clear_case 0.0 0.161] failures]
    puts "    $failures"
    string match "n rises to 0.161 V at 1.000 ns after clr falls: a phantom event" [lindex $failures 0]
} -result 1

check fifo4-clear-hand "the clear time of a linear fall is the hand value" -body {
    # n falls from 1.6 V to 0 over 100 ps ending at 1.5 ns, so it enters 0.16 V at 1.49 ns
    format %.2f [expr {[dict get [clear_case 0.0 0.0] clear_time] * 1e12}]
} -result 1490.00

# Judge a recorded clear run
# The waveforms of make fifo4-clear's run (tests/fixtures/fifo4), judged again: clr's fall
# starts half its 83.3 ps ramp before it crosses 50 %, and the window ends with the run.
proc recorded_clear {name} {
    set waves [$::delays eval [list mutrim::fifo4::read_waves [file join $::project_root tests fixtures fifo4 $name]]]
    set fall [expr {[$::delays eval [list mutrim::fifo4::crossing $waves clr 0.8 fall 0 1]] - 41.65e-12}]
    # Judge the nets that the recording holds
    # The fixture comes from the route of its day, whose delay lines had other nodes.
    set nets [lsearch -all -inline -not -regexp [dict keys $waves] {^(time|clr)$}]
    return [$::clear eval [list judge_clear $waves $nets 1.6 $fall [lindex [dict get $waves time] end]]]
}

check fifo4-clear-recorded "the recorded clear from state 1111 with clr 4 ns wide passes, last net rout" -body {
    set result [recorded_clear clear_1111.waves]
    puts [format "    clear time %.1f ps, last net %s" [expr {[dict get $result clear_time] * 1e12}] [dict get $result last_net]]
    list [llength [dict get $result failures]] [dict get $result last_net]
} -result {0 rout}

check fifo4-clear-negative "the recorded clear from state 1111 with clr a quarter of the least width fails" -body {
    set failures [dict get [recorded_clear clear_negative_1111.waves] failures]
    puts "    [llength $failures] failures, the first: [lindex $failures 0]"
    expr {[llength $failures] > 0}
} -result 1

check fifo4-least-width "clr's least width is the greatest clear time in both orders" -body {
    set a [dict create clear_time 2.1e-9 last_net rout]
    set b [dict create clear_time 2.2e-9 last_net request_4]
    list [lrange [$clear eval [list least_width [list x $a y $b]]] 1 2] \
        [lrange [$clear eval [list least_width [list y $b x $a]]] 1 2]
} -result {{y request_4} {y request_4}}

check fifo4-worst-transfer "the worst transfer is the least slack in both orders" -body {
    set a [dict create transfer one slack 10e-12]
    set b [dict create transfer two slack -5e-12]
    list [dict get [$delays eval [list worst_transfer [list $a $b]]] transfer] \
        [dict get [$delays eval [list worst_transfer [list $b $a]]] transfer]
} -result {two two}

check fifo4-setup "the setup time is the greatest of the D against C setup tables in both orders, holds left out" -body {
    list [$delays eval [list mutrim::fifo4::setup_time [file join $fifo4_cases setup_first.lib]]] \
        [$delays eval [list mutrim::fifo4::setup_time [file join $fifo4_cases setup_last.lib]]]
} -result {0.30000 0.30000}

# By hand: at 0.05 ns the weight of the second point is (0.05 - 0.01) / (0.5 - 0.01) = 0.0816327,
# so the rows give 0.108163, 0.216327 and 0.324490, and between the first two 0.116993.
check fifo4-setup-table "a 3 x 3 setup table is read at 50 ps on both pins, as the hand figure gives" -body {
    $delays eval [list mutrim::fifo4::setup_time [file join $fifo4_cases setup_table.lib]]
} -result 0.11699

check fifo4-setup-garbled "a setup value that is not a number fails" -body {
    catch {$delays eval [list mutrim::fifo4::setup_time [file join $fifo4_cases setup_garbled.lib]]} message
    string match "*setup value '0.1OOOO' is not a number*" $message
} -result 1

check fifo4-chain-choice "the chain is the fewest cells that meet 15 %, then the shortest of them" -body {
    # Made-up delays: a 100 ps and a 300 ps cell, the same at every place and edge
    set cells [dict create]
    foreach cell [$delays eval {set candidates}] delay {100e-12 300e-12 1 1 1 1} {
        foreach position {mid last} {
            dict set cells 1 $cell $position [list $delay $delay]
        }
    }
    set saved [$delays eval {set candidates}]
    $delays eval {set candidates [lrange $candidates 0 1]}
    set fast [lindex [$delays eval {set candidates}] 0]
    set slow [lindex [$delays eval {set candidates}] 1]
    # Data 1 ns, setup 0 and 1.1 ns without the line: 150 ps of margin needs 50 ps of line,
    # which the single fast cell gives
    set result [dict create transfer rippled_rise data 1e-9 setup 0 without 1.1e-9]
    set short [$delays eval [list choose_chain $cells 1 [list $result]]]
    # 1.0 ns without the line against 1.45 ns data needs 0.6675 ns of line: no one or two
    # cells give it, and 300 + 300 + 100 ps is the shortest of three that does
    dict set result data 1.45e-9
    dict set result without 1e-9
    set long [$delays eval [list choose_chain $cells 1 [list $result]]]
    # A falling edge that needs 200 ps of estimated slack takes three slow cells (0.9 ns of
    # line against 0.8675 ns needed), while the same asked of the rising edge, which has no
    # transfer here, changes nothing
    dict set result transfer rippled_fall
    set by_edge [$delays eval [list choose_chain $cells 1 [list $result] {fall 0.2e-9}]]
    set by_other_edge [$delays eval [list choose_chain $cells 1 [list $result] {rise 0.2e-9}]]
    $delays eval [list set candidates $saved]
    list [expr {$short eq [list $fast] ? "fast" : $short}] [expr {$long eq [list $slow $slow $fast] ? "slow slow fast" : $long}] \
        [expr {$by_edge eq [list $slow $slow $slow] ? "slow slow slow" : $by_edge}] \
        [expr {$by_other_edge eq [list $slow $slow $fast] ? "slow slow fast" : $by_other_edge}]
} -result {fast {slow slow fast} {slow slow slow} {slow slow fast}}

# Build segment 1's made-up ramps
# Each launch crosses 50 % 41.65 ps after its start, as the deck's 83.3 ps ramp does; ain,
# delay_1_mid, request_2 and capture_2 cross 50 % at 1.0, 1.4, 1.8 and 2.5 ns after it, and
# the data bits enter their band at 0.8 (q1_3), 1.0, 1.1 and 1.3 ns (gray_in_2), 90 ps into
# each 100 ps ramp. A bit named in stuck never makes its second change. A dip moves gray_in_0
# in the first transfer down to 80 % of the supply and back, each ramp 100 ps, the first
# ending dip seconds after the launch.
proc segment_one_waves {stuck {dip ""}} {
    set nodes [dict create src_r_1 0 src_p_1 0 ain 0 delay_1_mid 0 request_2 0 capture_2 0 \
        q1_3 0 gray_in_0 0 gray_in_1 0 gray_in_2 0]
    set index 0
    foreach transfer [lrange [$::delays eval [list transfers 1 0 1.0]] 0 3] {
        incr index
        set start [dict get $transfer start]
        set launch [expr {$start + 41.65e-12}]
        set level [dict get $transfer level]
        set control [expr {[dict get $transfer control] eq "rise"}]
        dict lappend nodes [dict get $transfer launch] [list [expr {$launch + 50e-12}] [expr {[dict get $transfer edge] eq "rise"}]]
        foreach node {ain delay_1_mid request_2 capture_2} offset {1.0e-9 1.4e-9 1.8e-9 2.5e-9} {
            dict lappend nodes $node [list [expr {$launch + $offset + 50e-12}] $control]
        }
        foreach node {q1_3 gray_in_0 gray_in_1 gray_in_2} offset {0.8e-9 1.0e-9 1.1e-9 1.3e-9} {
            if {$node ne $stuck || $index < 2} {
                dict lappend nodes $node [list [expr {$launch + $offset + 10e-12}] $level]
            }
        }
        if {$dip ne "" && $index == 1} {
            dict lappend nodes gray_in_0 [list [expr {$launch + $dip}] 0.8] [list [expr {$launch + $dip + 100e-12}] 1]
        }
    }

    # Move the request and pass sources between transfers as the deck does
    set times [lindex [$::delays eval [list transfers 1 0 1.0]] end]
    dict lappend nodes src_r_1 [list [expr {[dict get $times prep1] + 91.65e-12}] 0]
    dict lappend nodes src_r_1 [list [expr {[dict get $times prep2] + 91.65e-12}] 1]
    dict lappend nodes src_p_1 [list [expr {[dict get $times prep3] + 91.65e-12}] 1]
    dict for {node spec} $nodes {
        dict set nodes $node [concat [lindex $spec 0] [lsort -real -index 0 [lrange $spec 1 end]]]
    }
    return [ramps $nodes 1.6 [dict get $times end]]
}

# Take segment 1's line as routed
# fifo4.v gives it one cell, dlymetal6s2s_1, from ain to request_2, so the made-up ramps' ain
# to request_2, 800 ps, is that cell's delay.
set chain [$delays eval {lmap name [dict get $segments 1 delays] {dict get $netlist instances $name master}}]
puts "fifo4 test: segment 1's line is $chain"
set ss_corner [dict create name ss_100C_1v60 process ss vdd 1.6 temp 100]

check fifo4-margin-hand "each transfer's figures on made-up ramps are the hand values" -body {
    set results [$delays eval [list measure_segment [segment_one_waves ""] 1 0 $ss_corner $chain 163.33e-12]]
    set shown {}
    foreach result $results {
        set figures [list [dict get $result transfer] [dict get $result data_net]]
        foreach key {data control without margin required} {
            lappend figures [format %.1f [expr {[dict get $result $key] * 1e12}]]
        }
        lappend figures [lmap value [dict get $result cells] {format %.1f [expr {$value * 1e12}]}]
        puts "    $figures"
        lappend shown $figures
    }
    lsort -unique [lmap figures $shown {lrange $figures 1 end}]
} -result {{gray_in_2 1300.0 2500.0 1700.0 1036.7 195.0 800.0}}

check fifo4-capture-dip "a dip of a latch input that starts after the capture net leaves its rail does not count" -body {
    # capture_2 leaves 10 % of the supply 40 ps before it crosses 50 % at 2.5 ns; the dip
    # leaves the band 50 ps into its 100 ps ramp, 2.55 ns after the launch
    set result [lindex [$delays eval [list measure_segment [segment_one_waves "" 2.6e-9] 1 0 $ss_corner $chain 163.33e-12]] 0]
    list [dict get $result data_net] [format %.1f [expr {[dict get $result data] * 1e12}]]
} -result {gray_in_2 1300.0}

check fifo4-early-dip "a dip that ends before the capture edge counts: the bit settles when it comes back" -body {
    # The dip's second ramp ends 2.1 ns after the launch and enters the band 50 ps before that
    set result [lindex [$delays eval [list measure_segment [segment_one_waves "" 2.0e-9] 1 0 $ss_corner $chain 163.33e-12]] 0]
    list [dict get $result data_net] [format %.1f [expr {[dict get $result data] * 1e12}]] \
        [format %.2f [expr {[dict get $result margin] * 1e12}]]
} -result {gray_in_0 2050.0 286.67}

check fifo4-late-bit "a bit that enters its band after the capture edge starts is late, timed at its first entry" -body {
    # gray_in_0 dips in the first transfer with its second ramp ending 2.55 ns after the
    # launch, so it is outside its band when capture_2 leaves its rail at 2.46 ns and first
    # enters it again at 2.50 ns: 2.5 - 2.5 - 0.16333 ns of margin
    set result [lindex [$delays eval [list measure_segment [segment_one_waves "" 2.45e-9] 1 0 $ss_corner $chain 163.33e-12]] 0]
    list [dict get $result data_net] [format %.1f [expr {[dict get $result data] * 1e12}]] \
        [format %.2f [expr {[dict get $result margin] * 1e12}]]
} -result {gray_in_0 2500.0 -163.33}

check fifo4-stuck-bit "a bit that never reaches its rail is the segment's worst transfer, named" -body {
    set results [$delays eval [list measure_segment [segment_one_waves gray_in_1] 1 0 $ss_corner $chain 163.33e-12]]
    set worst [$delays eval [list worst_transfer $results]]
    puts "    [dict get $worst transfer]: [dict get $worst problem]"
    list [dict get $worst transfer] [string match "gray_in_1 stays at 1.600 V, outside 10 % of 0 V*" [dict get $worst problem]]
} -result {pass_fall 1}

check fifo4-cell-delay "dlygate4sd3_1's delay in the bench's cell deck matches a lone-cell deck on the kit's whole ss section" -body {
    set folder [exec mktemp -d]
    $delays eval [list set netlist_dir $netlist_folder]
    $delays eval [list set netlist [$delays eval [list mutrim::fifo4::read_netlist $netlist_folder]]]
    set corner [dict create name ss_100C_1v60 process ss vdd 1.60 temp 100]
    $delays eval [list write_cell_deck $corner [file join $folder cells]]

    # Write the lone-cell deck
    # buf_1 drives dlygate4sd3_1, which drives a copy of itself and segment 1's routed mid net,
    # with the kit's ss section loaded whole and ngspice's own measure.
    set mid_cap [dict get [$delays eval [list segment_nets [$delays eval {set netlist}] 1]] mid_cap]
    puts "    segment 1's mid net: [format %.6g $mid_cap] F"
    file mkdir [file join $folder lone]
    file copy [file join $folder cells .spiceinit] [file join $folder lone]
    set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    write_text $folder lone/lone.sp [join [list \
        "* Lone dlygate4sd3_1 at ss_100C_1v60, written by tests/fifo4.test" \
        ".lib \"[file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]\" ss" \
        ".temp 100" \
        [$delays eval [list mutrim::fifo4::subckt_text $kit sky130_fd_sc_hd__buf_1]] \
        [$delays eval [list mutrim::fifo4::subckt_text $kit sky130_fd_sc_hd__dlygate4sd3_1]] \
        "Vvdd VDD 0 1.6" "Vvss VSS 0 0" \
        "Vin a 0 PWL(0 0 1n 0 1.0833n 1.6 5n 1.6 5.0833n 0)" \
        "Xdrive a VSS VSS VDD VDD in sky130_fd_sc_hd__buf_1" \
        "Xcell in VSS VSS VDD VDD out sky130_fd_sc_hd__dlygate4sd3_1" \
        "Xload out VSS VSS VDD VDD spare sky130_fd_sc_hd__dlygate4sd3_1" \
        "Cwire out VSS $mid_cap" \
        ".option method=gear reltol=1e-3 abstol=1e-12 chgtol=1e-16 klu" \
        ".control" "tran 10p 9n 0 50p" \
        "meas tran rise_delay trig v(in) val=0.8 rise=1 targ v(out) val=0.8 rise=1" \
        "meas tran fall_delay trig v(in) val=0.8 fall=1 targ v(out) val=0.8 fall=1" \
        ".endc" ".end"] \n]\n

    # Run both decks at once
    exec sh -c "cd [file join $folder lone] && ngspice -b lone.sp > lone.log 2>&1; echo \$? > lone.status" &
    lassign [run_in [file join $folder cells] ngspice -b deck.sp] status_cells
    while {![file exists [file join $folder lone lone.status]]} {
        after 200
    }
    set status_lone [string trim [read_text $folder lone/lone.status]]
    set output_lone [read_text $folder lone/lone.log]
    set bench_delays [$delays eval [list measure_cells [$delays eval [list mutrim::fifo4::read_waves [file join $folder cells waves.txt]]] $corner]]
    lassign [dict get $bench_delays 1 sky130_fd_sc_hd__dlygate4sd3_1 mid] bench_rise bench_fall
    regexp -line {rise_delay\s*=\s*(\S+)} $output_lone -> lone_rise
    regexp -line {fall_delay\s*=\s*(\S+)} $output_lone -> lone_fall
    puts [format "    rise: bench %.2f ps, lone %.2f ps; fall: bench %.2f ps, lone %.2f ps" \
        [expr {$bench_rise * 1e12}] [expr {$lone_rise * 1e12}] [expr {$bench_fall * 1e12}] [expr {$lone_fall * 1e12}]]
    # Compare within 1 %
    # That is a few ps, well inside the 52 ps between the cell's rise and fall, so a swapped edge
    # or a factor of 2 fails.
    list $status_cells $status_lone [expr {abs($bench_rise - $lone_rise) < 0.01 * $lone_rise}] [expr {abs($bench_fall - $lone_fall) < 0.01 * $lone_fall}]
} -result {0 0 1 1}

tcltest::cleanupTests
