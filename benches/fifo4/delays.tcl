# fifo4 matched-delay run

set bench_dir [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $bench_dir]]
source [file join $bench_dir fifo4.tcl]
source [file join $root tcl session.tcl]
source [file join $root tcl liberty.tcl]
set command_line [join [concat tclsh benches/fifo4/delays.tcl $argv]]

# Set the rules
set margin_fraction 0.15
set settle_fraction 0.1
set choice_corner ss_100C_1v60
set check_corners {ss_100C_1v60 tt_025C_1v80 ff_n40C_1v95 sf_025C_1v80 fs_025C_1v80}

# Name the candidate delay cells
set candidates {
    sky130_fd_sc_hd__dlygate4sd1_1 sky130_fd_sc_hd__dlygate4sd2_1 sky130_fd_sc_hd__dlygate4sd3_1
    sky130_fd_sc_hd__dlymetal6s2s_1 sky130_fd_sc_hd__dlymetal6s4s_1 sky130_fd_sc_hd__dlymetal6s6s_1
}
set longest_chain 8

# Name the segments
# stage: the launching stage k. delays: its delay instances in fifo4.v, first to last, which
# line_instances traces from the netlist (the names here are those of the first route). gate:
# the request gate that the line feeds (none for the output). word: stage k's D bits 0 to 3
# that give 1111 at the next latch inputs (dout for the output segment).
set segments {
    1 {title "stage 1 to 2, Gray encode" stage 1 delays {delay_1_a delay_1_b} gate request_gate_2
       control control_2 word {0 1 0 1} ends {latch_2_0 latch_2_1 latch_2_2 latch_2_3}}
    2 {title "stage 2 to 3, swap" stage 2 delays {delay_2_a delay_2_b} gate request_gate_3
       control control_3 word {1 1 1 1} ends {latch_3_0 latch_3_1 latch_3_2 latch_3_3}}
    3 {title "stage 3 to 4, unswap" stage 3 delays {delay_3_a delay_3_b} gate request_gate_4
       control control_4 word {1 1 1 1} ends {latch_4_0 latch_4_1 latch_4_2 latch_4_3}}
    4 {title "stage 4 to dout, Gray decode" stage 4 delays {delay_out_a delay_out_b} gate ""
       control "" word {0 0 0 1} ends {}}
}

# Pair the segments in decks
# The second segment of a deck runs one step behind the first, so that its stage captures
# just when the first segment's stage k+1 needs its acknowledge.
set decks {A {1 3} B {2 4}}

# Set the deck timing
# step_ns is the spacing of a segment's transfers at ss_100C_1v60. Faster corners take a
# shorter step, by the corner's factor, so that the whole check stays within its budget; a
# transfer that does not finish inside its step fails the run.
set start_ns 1.0
set step_ns 5.5
set cell_allowance_ns 0.45
set settle_ns 2.5
set gap_ns 1.0
set ramp_s 83.3e-12
set corner_factor {ss_100C_1v60 1.0 tt_025C_1v80 0.75 ff_n40C_1v95 0.75 sf_025C_1v80 0.75 fs_025C_1v80 0.75}

# Set the integration
# ngspice's own trtol of 7 takes half the run time of the characteriser's trtol of 1: deck A
# with the routed lines at ss_100C_1v60 ran 47 s against 106 s, and every figure of segment 1
# agreed within 5 ps (2026-12-21).
set options_line ".option method=gear reltol=1e-3 abstol=1e-12 chgtol=1e-16 klu"
set tmax 50p

# Stop with an error
proc stop {message} {
    puts stderr "delays.tcl: Error: $message"
    exit 1
}

# Trace a segment's delay line
# Follows the kit delay cells from the Cd of latch_k_0 to the request gate's input (to rout for
# the output segment) and returns their instance names, first to last. The first must be named
# delay_k_a or delay_out_a, which the chosen chains' names follow.
proc line_instances {netlist number} {
    global segments
    set spec [dict get $segments $number]
    set k [dict get $spec stage]
    set net [mutrim::fifo4::pin_net $netlist latch_${k}_0 Cd]
    if {[dict get $spec gate] ne ""} {
        set end [mutrim::fifo4::pin_net $netlist [dict get $spec gate] B]
    } else {
        set end [mutrim::fifo4::node rout]
    }
    set line {}
    while {$net ne $end} {
        set next {}
        dict for {name instance} [dict get $netlist instances] {
            if {[string match sky130_fd_sc_hd__dly* [dict get $instance master]]
                    && [dict get $instance pins A] eq $net} {
                lappend next $name
            }
        }
        if {[llength $next] != 1} {
            mutrim::fifo4::fail "segment $number: net $net drives [llength $next] delay cells ([join $next {, }]), not one"
        }
        lappend line [lindex $next 0]
        set net [dict get $netlist instances [lindex $next 0] pins X]
        if {[llength $line] > $::longest_chain} {
            mutrim::fifo4::fail "segment $number: the delay line from latch_${k}_0's Cd does not reach $end"
        }
    }
    if {[llength $line] == 0} {
        mutrim::fifo4::fail "segment $number: no delay cell between latch_${k}_0's Cd and $end"
    }
    if {![string match *_a [lindex $line 0]]} {
        mutrim::fifo4::fail "segment $number: the line's first cell [lindex $line 0] is not named *_a"
    }
    return $line
}

# Read a segment's nets
# Returns a dict of latches, pass (the P pins' net), data (D nets), request (the request
# gate's input net), cd (the Cd net that starts the line), line (the line's nets, Cd first),
# mid_caps, end (the line's last net), arrival (the capture net or rout) and outputs (the nets
# whose settling is timed).
proc segment_nets {netlist number} {
    global segments
    set spec [dict get $segments $number]
    set k [dict get $spec stage]
    set latches [lmap bit {0 1 2 3} {string cat latch_ $k _ $bit}]
    set line [list [mutrim::fifo4::pin_net $netlist [lindex $latches 0] Cd]]
    foreach delay [dict get $spec delays] {
        if {[mutrim::fifo4::pin_net $netlist $delay A] ne [lindex $line end]} {
            mutrim::fifo4::fail "$delay does not follow [lindex $line end] in the block"
        }
        lappend line [mutrim::fifo4::pin_net $netlist $delay X]
    }
    set result [dict create latches $latches \
        pass [mutrim::fifo4::pin_net $netlist [lindex $latches 0] P] \
        data [lmap latch $latches {mutrim::fifo4::pin_net $netlist $latch D}] \
        request [mutrim::fifo4::pin_net $netlist request_gate_$k B] \
        cd [lindex $line 0] line $line end [lindex $line end] \
        mid_cap [mutrim::fifo4::net_cap $netlist [lindex $line 1]] \
        end_cap [mutrim::fifo4::net_cap $netlist [lindex $line end]]]
    if {[dict get $spec gate] ne ""} {
        if {[mutrim::fifo4::pin_net $netlist [dict get $spec gate] B] ne [lindex $line end]} {
            mutrim::fifo4::fail "[dict get $spec gate] does not take [lindex $line end]"
        }
        dict set result arrival [mutrim::fifo4::pin_net $netlist [dict get $spec control] Y]
        dict set result outputs [lmap latch [dict get $spec ends] {mutrim::fifo4::pin_net $netlist $latch D}]
    } else {
        dict set result arrival [lindex $line end]
        dict set result outputs {dout_0 dout_1 dout_2 dout_3}
    }
    return $result
}

# Give a segment's step
# step_ns, or the deck's longer step where its chains need one (set_steps).
proc step_of {number} {
    global step_ns steps
    if {[info exists steps] && [dict exists $steps $number]} {
        return [dict get $steps $number]
    }
    return $step_ns
}

# Fit the steps to the chains
# A transfer must hold the control path at ss_100C_1v60, estimated as the longest control path
# without the line plus the chain's estimated delay, and settle_ns more for the capture net to
# settle and the stages behind it to acknowledge. Both segments of a deck take the longer step.
proc set_steps {chains} {
    global decks step_ns steps first cell_delays settle_ns
    set steps [dict create]
    dict for {deck numbers} $decks {
        set step $step_ns
        foreach number $numbers {
            foreach result [dict get $first $number] {
                if {[dict get $result problem] ne ""} {
                    continue
                }
                set edge [expr {[string match *rise [dict get $result transfer]] ? "rise" : "fall"}]
                set control [expr {([dict get $result without] + [chain_delay $cell_delays $number [dict get $chains $number] $edge]) * 1e9}]
                set step [expr {max($step, $control + $settle_ns)}]
            }
        }
        foreach number $numbers {
            dict set steps $number [format %.2f $step]
        }
    }
}

# Give a segment's transfers
# Each transfer is a dict of name, kind, launch (source node), direction of the launch,
# control direction, expected level at the outputs, start and end in seconds.
proc transfers {number lag factor} {
    global start_ns gap_ns
    set step [expr {[step_of $number] * $factor * 1e-9}]
    set gap [expr {$gap_ns * $factor * 1e-9}]
    set base [expr {$start_ns * 1e-9 + $lag * $step}]
    set r1 $base
    set p1 [expr {$base + $step}]
    set p2 [expr {$base + 2 * $step}]
    set r2 [expr {$base + 3 * $step + $gap}]
    set end [expr {$base + 4 * $step + $gap}]
    return [list \
        [dict create name rippled_rise kind rippled launch src_r_$number edge rise control rise level 1 start $r1 end $p1] \
        [dict create name pass_fall kind pass launch src_p_$number edge rise control fall level 0 start $p1 end $p2] \
        [dict create name pass_rise kind pass launch src_p_$number edge fall control rise level 1 start $p2 end [expr {$p2 + $step}]] \
        [dict create name rippled_fall kind rippled launch src_r_$number edge fall control fall level 0 start $r2 end $end] \
        [dict create prep1 [expr {$base + 0.5 * $step}] prep2 [expr {$base + 1.5 * $step}] \
            prep3 [expr {$base + 3 * $step}] end $end]]
}

# Give a segment's sources
proc segment_sources {number lag factor vdd} {
    global segments ramp_s
    set times [lindex [transfers $number $lag $factor] end]
    set list [transfers $number $lag $factor]
    set r1 [dict get [lindex $list 0] start]
    set p1 [dict get [lindex $list 1] start]
    set p2 [dict get [lindex $list 2] start]
    set r2 [dict get [lindex $list 3] start]
    set lines {}
    set request [list [list $r1 1] [list [dict get $times prep1] 0] [list [dict get $times prep2] 1] [list $r2 0]]
    lappend lines "Vsrc_r_$number src_r_$number 0 [mutrim::fifo4::pwl 0 $request $ramp_s $vdd]"
    set pass [list [list $p1 1] [list $p2 0] [list [dict get $times prep3] 1]]
    lappend lines "Vsrc_p_$number src_p_$number 0 [mutrim::fifo4::pwl 0 $pass $ramp_s $vdd]"
    foreach bit {0 1 2 3} {
        set one [lindex [dict get $segments $number word] $bit]
        set data [list [list $r1 $one] [list [dict get $times prep1] 0] [list [dict get $times prep2] $one] [list $r2 0]]
        lappend lines "Vsrc_d_${number}_$bit src_d_${number}_$bit 0 [mutrim::fifo4::pwl 0 $data $ramp_s $vdd]"
    }
    return $lines
}

# Name a chain's instances and nets
# The first cell keeps the line's first instance name and drives the routed mid net; each
# further cell drives a new net named after it, which gets the mid net's routed capacitance.
proc chain_layout {number chain nets} {
    global segments
    set first [lindex [dict get $segments $number delays] 0]
    set stem [string range $first 0 end-2]
    set mid [lindex [dict get $nets line] 1]
    set names {}
    set outputs {}
    set letters {a b c d e f g h}
    set index -1
    foreach cell $chain {
        incr index
        set letter [lindex $letters $index]
        lappend names ${stem}_$letter
        if {$index == [llength $chain] - 1} {
            lappend outputs [dict get $nets end]
        } elseif {$index == 0} {
            lappend outputs $mid
        } else {
            lappend outputs ${mid}_$letter
        }
    }
    return [list $names $outputs]
}

# Copy the candidates' subcircuits
# The kit's SPICE of every candidate, and of the buf_1 that drives them in the cell deck, that
# the block does not already use, into the run folder.
proc copy_candidates {folder} {
    global netlist candidates env
    set kit [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set lines [list "* Candidate delay cells, copied by benches/fifo4/delays.tcl from $kit"]
    foreach cell [concat $candidates sky130_fd_sc_hd__buf_1] {
        if {![dict exists $netlist masters $cell]} {
            lappend lines [mutrim::fifo4::subckt_text $kit $cell]
        }
    }
    mutrim::fifo4::write_file [file join $folder candidates.spice] "[join $lines \n]\n"
}

# Write one deck
# chains maps each segment of the deck to its cell list. Returns the job.
proc write_deck {deck corner chains folder} {
    global netlist decks segments corner_factor options_line tmax ramp_s netlist_dir
    set vdd [dict get $corner vdd]
    set factor [dict get $corner_factor [dict get $corner name]]
    mutrim::spice::make_folder $folder benches/fifo4/delays.tcl
    file copy -force [file join $netlist_dir cells.spice] $folder
    copy_candidates $folder
    set cuts [dict create]
    set drop {}
    set extra {}
    set skip {}
    set adds {}
    set sources {}
    set probes {}
    set end 0
    foreach number [dict get $decks $deck] lag {0 1} {
        set nets [segment_nets $netlist $number]
        set k [dict get $segments $number stage]

        # Cut the launching pins
        foreach latch [dict get $nets latches] bit {0 1 2 3} {
            dict set cuts $latch.P src_p_$number
            dict set cuts $latch.D src_d_${number}_$bit
        }
        dict set cuts request_gate_$k.B src_r_$number
        lappend sources {*}[segment_sources $number $lag $factor $vdd]

        # Put in the chain
        lassign [chain_layout $number [dict get $chains $number] $nets] names outputs
        lappend drop {*}[dict get $segments $number delays]
        set input [dict get $nets cd]
        foreach name $names cell [dict get $chains $number] output $outputs {
            lappend adds "X$name $input VSS VSS VDD VDD $output $cell"
            if {$output ni [dict get $nets line]} {
                lappend extra [list $output [dict get $nets mid_cap]]
            }
            set input $output
        }
        foreach net [dict get $nets line] {
            if {$net ne [dict get $nets cd] && $net ni $outputs} {
                lappend skip $net
            }
        }
        lappend probes src_r_$number src_p_$number [dict get $nets cd] {*}$outputs \
            [dict get $nets arrival] {*}[dict get $nets outputs]
        set end [expr {max($end, [dict get [lindex [transfers $number $lag $factor] end] end])}]
    }

    # Tie the block's other inputs
    # clr is high for the first half nanosecond, so that every C-element starts cleared.
    set ties {}
    foreach port {rin din_0 din_1 din_2 din_3} {
        lappend ties "Vtie_$port $port 0 0"
    }
    lappend ties "Vclr clr 0 PWL(0 $vdd 0.5n $vdd [format %.4g [expr {0.5e-9 + $ramp_s}]] 0)"
    lappend ties "Eaout aout 0 rout 0 1"

    # Start every latch from a stored 0
    set nodesets {}
    dict for {name spec} [dict get $netlist instances] {
        if {[dict get $spec master] eq "mu_cplat_1"} {
            foreach item [mutrim::fifo4::latch_nodes $name 0 0 $vdd] {
                lappend nodesets "v([lindex $item 0])=[lindex $item 1]"
            }
        }
    }

    set probes [lsort -unique $probes]
    set text [join [list \
        "* fifo4 matched-delay deck $deck at [dict get $corner name], written by benches/fifo4/delays.tcl" \
        [mutrim::session::header $corner $folder] \
        ".include cells.spice" \
        ".include candidates.spice" \
        "Vvdd VDD 0 $vdd" \
        "Vvss VSS 0 0" \
        {*}$ties {*}$sources \
        {*}[mutrim::fifo4::block_lines $netlist $cuts $drop $extra $skip] \
        {*}$adds \
        ".nodeset [join $nodesets]" \
        $options_line \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "tran 10p [format %.4g $end] 0 $tmax" \
        {*}[mutrim::session::check_lines $corner] \
        "wrdata waves.txt [join [lmap probe $probes {string cat v( $probe )}]]" \
        "echo deck_done = 1" \
        ".endc" \
        ".end"] \n]
    mutrim::fifo4::write_file [file join $folder deck.sp] "$text\n"
    return [dict create key [list $deck [dict get $corner name]] folder $folder deck deck.sp]
}

# Measure one segment's transfers in a deck's waves
# Returns a list of transfer results, each a dict, or fails naming the missing figure.
proc measure_segment {waves number lag corner chain setup} {
    global netlist segments corner_factor settle_fraction margin_fraction ramp_s
    set vdd [dict get $corner vdd]
    set half [expr {$vdd / 2.0}]
    set factor [dict get $corner_factor [dict get $corner name]]
    set nets [segment_nets $netlist $number]
    lassign [chain_layout $number $chain $nets] names outputs
    set line [concat [list [dict get $nets cd]] $outputs]
    if {[dict get $segments $number gate] eq ""} {
        set setup 0.0
    }
    set results {}
    foreach transfer [lrange [transfers $number $lag $factor] 0 3] {
        dict with transfer {}
        set label "segment $number, $name at [dict get $corner name]"

        # Time the launching edge
        set launched [mutrim::fifo4::crossing $waves $launch $half $edge [expr {$start - 1e-12}] [expr {$start + $ramp_s + 1e-12}]]
        if {$launched eq ""} {
            mutrim::fifo4::fail "$label: the launching edge of $launch is missing"
        }

        # Time the control
        # A control net that never crosses, or a bit that never reaches its rail, is a failure
        # of the design at that corner, kept as the transfer's problem so that the table shows it.
        set problem ""
        set times {}
        set from $launched
        foreach node $line {
            set time [mutrim::fifo4::crossing $waves $node $half $control $from $end]
            if {$time eq ""} {
                set problem "$node does not cross 50 % ([expr {$control eq "rise" ? "rising" : "falling"}]) within the transfer"
                break
            }
            lappend times $time
            set from $time
        }
        set arrived ""
        if {$problem eq "" && [dict get $nets arrival] ne [lindex $line end]} {
            set arrived [mutrim::fifo4::crossing $waves [dict get $nets arrival] $half $control [lindex $times end] $end]
            if {$arrived eq ""} {
                set problem "[dict get $nets arrival] does not cross 50 % within the transfer"
            } elseif {[mutrim::fifo4::settle_time $waves [dict get $nets arrival] [expr {$control eq "rise"}] $vdd $settle_fraction $arrived $end] eq ""} {
                set problem "[dict get $nets arrival] does not reach its rail within the transfer"
            }
        } elseif {$problem eq ""} {
            set arrived [lindex $times end]
        }

        # Time the data
        # A bit counts as settled when it last enters its band before the capture net leaves
        # 10 % of the supply from its rail: the capture edge itself then pulls the latch inputs
        # through the latches' diffusion, by design (at sf_025C_1v80 down to 1.51 V before the
        # capture net reached 50 %). A bit still outside its band then is late, and is timed
        # where it first enters the band, since the capture edge's own pull would move a later
        # entry; its margin comes out negative.
        set slowest {}
        set capturing $arrived
        if {$arrived ne "" && [dict get $nets arrival] ne [lindex $line end]} {
            set leaving [expr {$control eq "rise" ? $settle_fraction * $vdd : (1.0 - $settle_fraction) * $vdd}]
            set capturing [mutrim::fifo4::crossing $waves [dict get $nets arrival] $leaving $control [lindex $times end] $arrived]
            if {$capturing eq ""} {
                set capturing $arrived
            }
        }
        foreach output [dict get $nets outputs] {
            set settled ""
            if {$capturing ne ""} {
                set settled [mutrim::fifo4::settle_time $waves $output $level $vdd $settle_fraction $launched $capturing]
            }
            if {$settled eq "" && $capturing ne ""} {
                set edge_level [expr {$level ? (1.0 - $settle_fraction) * $vdd : $settle_fraction * $vdd}]
                set settled [mutrim::fifo4::crossing $waves $output $edge_level [expr {$level ? "rise" : "fall"}] $capturing $end]
            }
            if {$settled eq ""} {
                set stuck [mutrim::fifo4::value_at $waves $output $end]
                set problem [string trimleft "$problem; $output stays at [format %.3f $stuck] V, outside\
                    [expr {int($settle_fraction * 100)}] % of [expr {$level ? "vdd" : "0 V"}], to the end of the transfer" "; "]
                continue
            }
            lappend slowest [list [expr {$settled - $launched}] $output]
        }
        set result [dict create segment $number transfer $name kind $kind problem $problem setup $setup]
        if {$problem ne ""} {
            lappend results $result
            continue
        }
        lassign [mutrim::spice::greatest $slowest] data data_net
        set cells {}
        for {set index 1} {$index < [llength $times]} {incr index} {
            lappend cells [expr {[lindex $times $index] - [lindex $times $index-1]}]
        }
        set control_path [expr {$arrived - $launched}]
        set line_delay [expr {[lindex $times end] - [lindex $times 0]}]
        set margin [expr {$control_path - $data - $setup}]
        lappend results [dict merge $result [dict create \
            data $data data_net $data_net control $control_path without [expr {$control_path - $line_delay}] \
            cells $cells margin $margin required [expr {$margin_fraction * $data}] \
            slack [expr {$margin - $margin_fraction * $data}]]]
    }
    return $results
}

# Pick a segment's worst transfer
# The first transfer with a problem, else the one with the least slack, margin less its 15 %
# requirement.
proc worst_transfer {results} {
    foreach result $results {
        if {[dict exists $result problem] && [dict get $result problem] ne ""} {
            return $result
        }
    }
    set items [lmap result $results {list [dict get $result slack] $result}]
    return [lindex [mutrim::spice::least $items] 1]
}

# Write the delay cells' deck
# Each candidate, driven by a kit buf_1, into each segment's routed mid net with a copy of itself
# as the next cell, and into its routed last net with the request gate's input (rout has no pin).
proc write_cell_deck {corner folder} {
    global netlist candidates segments ramp_s options_line tmax netlist_dir
    set vdd [dict get $corner vdd]
    mutrim::spice::make_folder $folder benches/fifo4/delays.tcl
    file copy -force [file join $netlist_dir cells.spice] $folder
    copy_candidates $folder
    set lines {}
    set probes {}
    foreach number [dict keys $segments] {
        set nets [segment_nets $netlist $number]
        set index -1
        foreach cell $candidates {
            incr index
            foreach position {mid last} {
                set tag s${number}_${index}_$position
                lappend lines "Xdrive_$tag cell_in VSS VSS VDD VDD in_$tag sky130_fd_sc_hd__buf_1"
                lappend lines "Xcell_$tag in_$tag VSS VSS VDD VDD out_$tag $cell"
                if {$position eq "mid"} {
                    lappend lines "Xload_$tag out_$tag VSS VSS VDD VDD spare_$tag $cell"
                    lappend lines [format "Cwire_%s out_%s VSS %.6g" $tag $tag [dict get $nets mid_cap]]
                } else {
                    if {[dict get $segments $number gate] ne ""} {
                        lappend lines "Xload_$tag VSS out_$tag VSS VSS VDD VDD spare_$tag sky130_fd_sc_hd__and2b_1"
                    }
                    lappend lines [format "Cwire_%s out_%s VSS %.6g" $tag $tag [dict get $nets end_cap]]
                }
                lappend probes in_$tag out_$tag
            }
        }
    }
    set source "Vcell_in cell_in 0 [mutrim::fifo4::pwl 0 [list {1e-9 1} {5e-9 0}] $ramp_s $vdd]"
    set text [join [list \
        "* fifo4 delay cells at [dict get $corner name], written by benches/fifo4/delays.tcl" \
        [mutrim::session::header $corner $folder] \
        ".include cells.spice" ".include candidates.spice" \
        "Vvdd VDD 0 $vdd" "Vvss VSS 0 0" $source {*}$lines $options_line \
        ".control" "set wr_singlescale" "set wr_vecnames" "tran 10p 9n 0 $tmax" \
        {*}[mutrim::session::check_lines $corner] \
        "wrdata waves.txt [join [lmap probe $probes {string cat v( $probe )}]]" \
        "echo deck_done = 1" ".endc" ".end"] \n]
    mutrim::fifo4::write_file [file join $folder deck.sp] "$text\n"
    return [dict create key [list cells [dict get $corner name]] folder $folder deck deck.sp]
}

# Measure the delay cells
# Returns a dict segment -> cell -> position -> {rise fall}, in seconds from input to output at 50 %.
proc measure_cells {waves corner} {
    global candidates segments
    set half [expr {[dict get $corner vdd] / 2.0}]
    set delays [dict create]
    foreach number [dict keys $segments] {
        set index -1
        foreach cell $candidates {
            incr index
            foreach position {mid last} {
                set tag s${number}_${index}_$position
                set pair {}
                foreach edge {rise fall} from {0.9e-9 4.9e-9} to {4.9e-9 9e-9} {
                    set t_in [mutrim::fifo4::crossing $waves in_$tag $half $edge $from $to]
                    set t_out [expr {$t_in eq "" ? "" : [mutrim::fifo4::crossing $waves out_$tag $half $edge $t_in $to]}]
                    if {$t_out eq ""} {
                        mutrim::fifo4::fail "$cell ($position of segment $number) gives no $edge at 50 %"
                    }
                    lappend pair [expr {$t_out - $t_in}]
                }
                dict set delays $number $cell $position $pair
            }
        }
    }
    return $delays
}

# List the candidate chains
# Every multiset of one to longest_chain candidates, the slower cells first, ordered by the
# number of cells and then by the estimated delay of the slower edge.
proc candidate_chains {delays number} {
    global candidates longest_chain
    set sorted [lsort -command [list compare_cells $delays $number] $candidates]
    set chains {{}}
    set all {}
    for {set length 1} {$length <= $longest_chain} {incr length} {
        set next {}
        foreach chain $chains {
            set from [expr {[llength $chain] ? [lsearch -exact $sorted [lindex $chain end]] : 0}]
            foreach cell [lrange $sorted $from end] {
                lappend next [concat $chain [list $cell]]
            }
        }
        set chains $next
        set estimated [lmap chain $chains {list [chain_delay $delays $number $chain rise] [chain_delay $delays $number $chain fall] $chain}]
        lappend all {*}[lsort -real -index 0 [lmap item $estimated {list [expr {max([lindex $item 0], [lindex $item 1])}] [lindex $item 2]}]]
    }
    return $all
}

# Order two cells by delay
proc compare_cells {delays number first second} {
    set a [tcl::mathfunc::max {*}[dict get $delays $number $first mid]]
    set b [tcl::mathfunc::max {*}[dict get $delays $number $second mid]]
    return [expr {$a > $b ? -1 : ($a < $b ? 1 : 0)}]
}

# Estimate a chain's delay
# The sum of each cell's delay at its place: mid for all but the last, last for the last.
proc chain_delay {delays number chain edge} {
    set index [expr {$edge eq "rise" ? 0 : 1}]
    set total 0.0
    set count [llength $chain]
    for {set place 0} {$place < $count} {incr place} {
        set position [expr {$place == $count - 1 ? "last" : "mid"}]
        set total [expr {$total + [lindex [dict get $delays $number [lindex $chain $place] $position] $index]}]
    }
    return $total
}

# Estimate a chain's slack
# The least, over the transfers measured with the routed line whose control edge is edge, of
# the margin that the chain would give less 15 % of the data path: the control path without
# the line plus the chain's estimated delay on that edge, less data and setup.
proc estimated_slack {delays number results chain edge} {
    global margin_fraction
    set items {}
    foreach result $results {
        if {![string match *$edge [dict get $result transfer]]} {
            continue
        }
        set margin [expr {[dict get $result without] + [chain_delay $delays $number $chain $edge]
            - [dict get $result data] - [dict get $result setup]}]
        lappend items [list [expr {$margin - $margin_fraction * [dict get $result data]}]]
    }
    return [lindex [mutrim::spice::least $items] 0]
}

# Choose a segment's chain
# The first candidate chain whose estimated slack on each control edge is at least that edge's
# entry in extra, in seconds (0 where extra has none). Returns the chain, or fails when none of
# them does.
proc choose_chain {delays number results {extra {}}} {
    foreach item [candidate_chains $delays $number] {
        set chain [lindex $item 1]
        set ok 1
        foreach edge {rise fall} {
            set needed [expr {[dict exists $extra $edge] ? [dict get $extra $edge] : 0.0}]
            set slack [estimated_slack $delays $number $results $chain $edge]
            if {$slack ne "" && $slack < $needed} {
                set ok 0
            }
        }
        if {$ok} {
            return $chain
        }
    }
    mutrim::fifo4::fail "segment $number: no chain of up to $::longest_chain candidate cells meets the margin"
}

# Run a set of jobs and read their waves
proc run_set {jobs} {
    global tools job_count outcome
    array unset outcome
    mutrim::spice::run_jobs [dict get $tools ngspice] $jobs $job_count record
    set failures {}
    foreach job $jobs {
        set key [dict get $job key]
        lassign $outcome($key) status text seconds
        set corner [corner_named [lindex $key 1]]
        if {[catch {mutrim::session::verify $text [list $corner]} message]} {
            lappend failures "deck $key: $message"
        }
        set log [mutrim::spice::read_log $text $status]
        foreach error [dict get $log errors] {
            lappend failures "deck $key: $error"
        }
        if {![dict exists $log values deck_done]} {
            lappend failures "deck $key: ngspice stopped before the end of the deck"
        }
    }
    if {[llength $failures]} {
        stop [join [lsort -unique $failures] \n]
    }
}

# Record a finished run
proc record {key status text seconds} {
    global outcome run_seconds
    set outcome($key) [list $status $text $seconds]
    lappend run_seconds [list $key $seconds]
    puts [format {delays: deck %s at %s done (%.1f s)} [lindex $key 0] [lindex $key 1] $seconds]
}

# Find a corner by name
proc corner_named {name} {
    global corners
    foreach corner $corners {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    stop "no corner $name"
}

# Note a finding of the run
# Printed at once and listed in the table.
proc note {text} {
    global notes
    lappend notes $text
    puts "delays: $text"
}

# Show seconds as ps
proc ps {value} {
    return [format %.1f [expr {$value * 1e12}]]
}

# Stop here when sourced
if {[info script] ne $::argv0} {
    return
}

# Read the options
set usage "usage: tclsh benches/fifo4/delays.tcl ?-mode choose|check? ?-netlist DIR? ?-lib DIR? ?-runs DIR? ?-report PATH? ?-jobs N?"
set options [dict create -netlist [file join $root build fifo4 netlist] -lib [file join $root build lib] \
    -runs [file join $root build fifo4 delays] -report [file join $root build fifo4 delays.md] -jobs 2 \
    -mode choose]
if {[llength $argv] % 2} {
    stop $usage
}
foreach {option value} $argv {
    if {![dict exists $options $option]} {
        stop $usage
    }
    dict set options $option [expr {$option in {-jobs -mode} ? $value : [file normalize $value]}]
}
if {[dict get $options -mode] ni {choose check}} {
    stop "-mode is choose or check, not '[dict get $options -mode]'"
}
set job_count [dict get $options -jobs]
if {![string is integer -strict $job_count] || $job_count < 1} {
    stop "-jobs needs a whole number of at least 1, not '$job_count'"
}
set netlist_dir [dict get $options -netlist]
set runs_dir [dict get $options -runs]

# Read the inputs
if {[catch {
    set tools [mutrim::spice::tools]
    set corners [mutrim::spice::pick_corners \
        [mutrim::spice::read_corners [file join $root signoff mutrim.limits.toml]] $check_corners]
    set netlist [mutrim::fifo4::read_netlist $netlist_dir]
    foreach corner $corners {
        set path [file join [dict get $options -lib] mutrim__[dict get $corner name].lib]
        mutrim::fifo4::need $path "Liberty of [dict get $corner name]"
        dict set setups [dict get $corner name] [expr {[mutrim::fifo4::setup_time $path] * 1e-9}]
    }
    foreach number [dict keys $segments] {
        dict set segments $number delays [line_instances $netlist $number]
        segment_nets $netlist $number
    }
} message]} {
    stop $message
}
set stamp [clock format [clock seconds] -format {%Y-%m-%d %H:%M UTC} -gmt 1]
set begin [clock milliseconds]
set run_seconds {}
puts "delays: [dict get $tools version], $job_count runs at once, netlist of [dict get $netlist stamp], in [mutrim::spice::shown $root $runs_dir]"

# Measure at the choice corner with the routed lines
set ss [corner_named $choice_corner]
set routed [dict create]
foreach number [dict keys $segments] {
    dict set routed $number [lmap name [dict get $segments $number delays] {dict get $netlist instances $name master}]
}
# Lengthen the first run's step for long routed lines
# The cells' delays are not measured yet, so each routed cell past two adds cell_allowance_ns,
# about the slowest candidate's fall at ss_100C_1v60.
set steps [dict create]
dict for {deck numbers} $decks {
    set step $step_ns
    foreach number $numbers {
        set step [expr {max($step, $step_ns + $cell_allowance_ns * max(0, [llength [dict get $routed $number]] - 2))}]
    }
    foreach number $numbers {
        dict set steps $number [format %.2f $step]
    }
}
if {[catch {
    set jobs [list [write_cell_deck $ss [file join $runs_dir cells $choice_corner]]]
    foreach deck [dict keys $decks] {
        lappend jobs [write_deck $deck $ss $routed [file join $runs_dir routed $deck $choice_corner]]
    }
} message]} {
    stop $message
}
puts "delays: the delay cells and the routed lines at $choice_corner, [llength $jobs] runs"
run_set $jobs
if {[catch {
    set cell_delays [measure_cells [mutrim::fifo4::read_waves [file join $runs_dir cells $choice_corner waves.txt]] $ss]
    set first [dict create]
    foreach deck [dict keys $decks] {
        set waves [mutrim::fifo4::read_waves [file join $runs_dir routed $deck $choice_corner waves.txt]]
        foreach number [dict get $decks $deck] lag {0 1} {
            dict set first $number [measure_segment $waves $number $lag $ss [dict get $routed $number] \
                [dict get $setups $choice_corner]]
        }
    }
} message]} {
    stop $message
}

# Choose each segment's chain
# A segment with a transfer that fails outright with the routed line keeps the routed line,
# since no chain mends a bit that never arrives.
set chosen [dict create]
set notes {}
foreach number [dict keys $segments] {
    set worst [worst_transfer [dict get $first $number]]
    if {[dict get $options -mode] eq "check"} {
        dict set chosen $number [dict get $routed $number]
        continue
    }
    if {[dict get $worst problem] ne ""} {
        dict set chosen $number [dict get $routed $number]
        note "segment $number fails at $choice_corner with the routed line ([dict get $worst transfer]): [dict get $worst problem]; it keeps the routed line"
        continue
    }
    if {[catch {choose_chain $cell_delays $number [dict get $first $number]} chain]} {
        stop $chain
    }
    dict set chosen $number $chain
    puts "delays: segment $number: data [ps [dict get $worst data]] ps, control without the line\
        [ps [dict get $worst without]] ps, chosen [join [lmap cell $chain {string map {sky130_fd_sc_hd__ {}} $cell}] { + }]"
}

# Check the chains at every corner
# A segment short at some corner takes the next longer chain, and the corners of its deck run
# again. A segment whose transfer fails outright at some corner is a failure that no chain
# mends.
set rounds 0
set rerun [dict keys $decks]
set checked [dict create]
while 1 {
    incr rounds
    if {[catch {
        set_steps $chosen
        set jobs {}
        foreach corner $corners {
            foreach deck $rerun {
                lappend jobs [write_deck $deck $corner $chosen [file join $runs_dir chosen $deck [dict get $corner name]]]
            }
        }
    } message]} {
        stop $message
    }
    puts "delays: round $rounds, the chosen lines of deck [join $rerun { and }] at [llength $corners] corners, [llength $jobs] runs, steps of [join [lmap deck $rerun {string cat [step_of [lindex [dict get $decks $deck] 0]] " ns"}] { and }] at $choice_corner"
    run_set $jobs
    if {[catch {
        foreach corner $corners {
            set name [dict get $corner name]
            foreach deck $rerun {
                set waves [mutrim::fifo4::read_waves [file join $runs_dir chosen $deck $name waves.txt]]
                foreach number [dict get $decks $deck] lag {0 1} {
                    dict set checked $number $name [measure_segment $waves $number $lag $corner \
                        [dict get $chosen $number] [dict get $setups $name]]
                }
            }
        }
    } message]} {
        stop $message
    }
    # Find the short segments
    # Each short transfer's shortfall is scaled to ss_100C_1v60 by the ratio of the line's
    # delays on its control edge, so that the next chain makes up the worst corner's shortfall
    # on the edge that falls short.
    set short {}
    set extra [dict create]
    foreach deck $rerun {
        foreach number [dict get $decks $deck] {
            foreach corner $corners {
                set worst [worst_transfer [dict get $checked $number [dict get $corner name]]]
                set cells [join [lmap cell [dict get $chosen $number] {string map {sky130_fd_sc_hd__ {}} $cell}] { + }]
                if {[dict get $worst problem] ne ""} {
                    note "round $rounds: segment $number with $cells fails at [dict get $corner name] ([dict get $worst transfer]): [dict get $worst problem]"
                } elseif {[dict get $worst slack] < 0} {
                    lappend short $number
                    note "round $rounds: segment $number with $cells is short at [dict get $corner name] by [ps [expr {-[dict get $worst slack]}]] ps ([dict get $worst transfer])"
                    set edge [expr {[string match *rise [dict get $worst transfer]] ? "rise" : "fall"}]
                    set line_ss ""
                    foreach result [dict get $checked $number $choice_corner] {
                        if {[dict get $result transfer] eq [dict get $worst transfer] && [dict get $result problem] eq ""} {
                            set line_ss [tcl::mathop::+ {*}[dict get $result cells]]
                        }
                    }
                    if {$line_ss eq ""} {
                        set line_ss [tcl::mathop::+ {*}[dict get $worst cells]]
                    }
                    set scaled [expr {[estimated_slack $cell_delays $number [dict get $first $number] [dict get $chosen $number] $edge]
                        - [dict get $worst slack] * $line_ss / [tcl::mathop::+ {*}[dict get $worst cells]]}]
                    if {![dict exists $extra $number $edge] || $scaled > [dict get $extra $number $edge]} {
                        dict set extra $number $edge $scaled
                    }
                }
            }
        }
    }
    set short [lsort -unique $short]
    if {[llength $short] == 0 || $rounds >= 3 || [dict get $options -mode] eq "check"} {
        break
    }
    foreach number $short {
        if {[catch {choose_chain $cell_delays $number [dict get $first $number] [dict get $extra $number]} chain]} {
            note "round $rounds: segment $number: no chain of up to $longest_chain candidate cells gives an estimated slack of [join [lmap {edge value} [dict get $extra $number] {string cat [ps $value] " ps on the " $edge}] { and }] at $choice_corner; it keeps [join [lmap cell [dict get $chosen $number] {string map {sky130_fd_sc_hd__ {}} $cell}] { + }]"
            set short [lsearch -all -inline -not -exact $short $number]
            continue
        }
        note "round $rounds: segment $number takes [join [lmap cell $chain {string map {sky130_fd_sc_hd__ {}} $cell}] { + }] instead, by the worst corner: an estimated slack of at least [join [lmap {edge value} [dict get $extra $number] {string cat [ps $value] " ps on the " $edge}] { and }] at $choice_corner"
        dict set chosen $number $chain
    }
    if {[llength $short] == 0} {
        break
    }

    # Run again the decks of the chains that changed
    set rerun {}
    dict for {deck numbers} $decks {
        foreach number $short {
            if {$number in $numbers && $deck ni $rerun} {
                lappend rerun $deck
            }
        }
    }
}
set elapsed [expr {([clock milliseconds] - $begin) / 1000.0}]

# Write the table
set lines [list "# fifo4 matched delays" "" \
    "Written by benches/fifo4/delays.tcl; do not edit, run `make fifo4-delays`." "" \
    "| item | value |" "|---|---|" \
    "| run | $stamp |" \
    "| command | `$command_line` |" \
    "| commit | [mutrim::spice::run_commit $root] |" \
    "| netlist | [mutrim::spice::shown $root $netlist_dir], written [dict get $netlist stamp] from [file tail [dict get $netlist odb]] and [file tail [dict get $netlist spef]] |" \
    "| simulator | [dict get $tools version], one thread a run, $job_count runs at once |" \
    "| wall time | [format %.0f $elapsed] s, [expr {[llength $run_seconds]}] runs, the longest [format %.1f [tcl::mathfunc::max {*}[lmap item $run_seconds {lindex $item 1}]]] s |" \
    "| rule | margin = control - (data + setup), output segment rout - dout, at least [expr {int($margin_fraction * 100)}] % of the data path of the same corner |" \
    "| transfer steps | [join [lmap {deck numbers} $decks {string cat "deck " $deck " (segments " [join $numbers { and }] ") " [step_of [lindex $numbers 0]] " ns"}] {, }] at $choice_corner, times [dict get $corner_factor tt_025C_1v80] at the other corners |" \
    "" "Each row is the segment's transfer with the least slack (margin less its requirement) at that corner. The cell delays are from the line's input net crossing 50 % to each cell's output crossing 50 %, in ps." "" \
    "| segment | corner | transfer | data path (ps) | slowest bit | control without the line (ps) | chosen cells' delays (ps) | setup (ps) | margin (ps) | needed (ps) | result |" \
    "|---|---|---|---|---|---|---|---|---|---|---|"]
set failed 0
set misses {}
foreach number [dict keys $segments] {
    foreach corner $corners {
        set name [dict get $corner name]
        set worst [worst_transfer [dict get $checked $number $name]]
        if {[dict get $worst problem] ne ""} {
            if {$name eq $choice_corner} {
                set failed 1
            } else {
                lappend misses "segment $number fails at $name ([dict get $worst transfer]): [dict get $worst problem]"
            }
            lappend lines "| $number, [dict get $segments $number title] | $name | [dict get $worst transfer] | none | | | | [ps [dict get $worst setup]] | none | | fails: [dict get $worst problem] |"
            continue
        }
        set verdict [expr {[dict get $worst slack] >= 0 ? "meets" : "short"}]
        if {$verdict eq "short" && $name eq $choice_corner} {
            set failed 1
        } elseif {$verdict eq "short"} {
            lappend misses "segment $number is short at $name by [ps [expr {-[dict get $worst slack]}]] ps ([dict get $worst transfer])"
        }
        lappend lines "| $number, [dict get $segments $number title] | $name | [dict get $worst transfer] | [ps [dict get $worst data]] | [dict get $worst data_net] | [ps [dict get $worst without]] | [join [lmap value [dict get $worst cells] {ps $value}] {, }] | [ps [dict get $worst setup]] | [ps [dict get $worst margin]] | [ps [dict get $worst required]] | $verdict |"
    }
}
if {[llength $misses]} {
    lappend lines "" "## Misses at the other corners" "" \
        "The choice is judged at $choice_corner. These transfers fall short or fail at another corner; the margin bench is to judge every corner, and signoff/pending lists them." ""
    foreach miss $misses {
        lappend lines "- $miss"
    }
}
lappend lines "" "## Chosen cells" "" "| segment | cells, first to last | estimated at $choice_corner from the routed lines' run (ps, rise / fall) |" "|---|---|---|"
foreach number [dict keys $segments] {
    set chain [dict get $chosen $number]
    lappend lines "| $number | [join $chain {, }] | [ps [chain_delay $cell_delays $number $chain rise]] / [ps [chain_delay $cell_delays $number $chain fall]] |"
}
lappend lines "" "## Every transfer" "" "| segment | corner | transfer | data (ps) | control (ps) | without the line (ps) | margin (ps) | needed (ps) |" "|---|---|---|---|---|---|---|---|"
foreach number [dict keys $segments] {
    foreach corner $corners {
        foreach result [dict get $checked $number [dict get $corner name]] {
            if {[dict get $result problem] ne ""} {
                lappend lines "| $number | [dict get $corner name] | [dict get $result transfer] | fails: [dict get $result problem] | | | | |"
                continue
            }
            lappend lines "| $number | [dict get $corner name] | [dict get $result transfer] | [ps [dict get $result data]] | [ps [dict get $result control]] | [ps [dict get $result without]] | [ps [dict get $result margin]] | [ps [dict get $result required]] |"
        }
    }
}
lappend lines "" "## The routed lines at $choice_corner" "" "The run that chose the cells, with the lines as routed (two dlygate4sd3_1 a stage)." "" \
    "| segment | transfer | data (ps) | control (ps) | without the line (ps) | margin (ps) |" "|---|---|---|---|---|---|"
foreach number [dict keys $segments] {
    foreach result [dict get $first $number] {
        if {[dict get $result problem] ne ""} {
            lappend lines "| $number | [dict get $result transfer] | fails: [dict get $result problem] | | | |"
            continue
        }
        lappend lines "| $number | [dict get $result transfer] | [ps [dict get $result data]] | [ps [dict get $result control]] | [ps [dict get $result without]] | [ps [dict get $result margin]] |"
    }
}
lappend lines "" "## Delay cells at $choice_corner" "" "Each driven by a kit buf_1 into the routed mid net with a copy of itself, and into the routed last net with the request gate's input (rout alone for the output segment), in ps, rise / fall." "" \
    "| cell | [join [lmap number [dict keys $segments] {string cat "segment $number mid | segment $number last"}] { | }] |" \
    "|---|[string repeat ---| [expr {2 * [dict size $segments]}]]"
foreach cell $candidates {
    set row "| $cell |"
    foreach number [dict keys $segments] {
        foreach position {mid last} {
            lassign [dict get $cell_delays $number $cell $position] rise fall
            append row " [ps $rise] / [ps $fall] |"
        }
    }
    lappend lines $row
}
if {[llength $notes]} {
    lappend lines "" "## Rounds" "" {*}[lmap note $notes {string cat "- " $note}]
}

# Propose the delay lines for fifo4.v
lappend lines "" "## Delay lines for fifo4.v" "" "```verilog"
set wires {}
foreach number [dict keys $segments] {
    set nets [segment_nets $netlist $number]
    lassign [chain_layout $number [dict get $chosen $number] $nets] names outputs
    foreach output [lrange $outputs 0 end-1] {
        if {$output ni [dict get $nets line]} {
            lappend wires $output
        }
    }
}
if {[llength $wires]} {
    lappend lines "    wire [join $wires {, }];"
}
foreach number [dict keys $segments] {
    set nets [segment_nets $netlist $number]
    lassign [chain_layout $number [dict get $chosen $number] $nets] names outputs
    set input [dict get $nets cd]
    if {$number ne [lindex [dict keys $segments] 0]} {
        lappend lines ""
    }
    foreach name $names cell [dict get $chosen $number] output $outputs {
        lappend lines [format "    %-31s %-12s (.A(%s), .X(%s));" $cell $name $input $output]
        set input $output
    }
}
lappend lines "```"
mutrim::fifo4::write_file [dict get $options -report] "[join $lines \n]\n"
foreach miss $misses {
    puts "delays: miss, listed and not failing the run: $miss"
}
puts "delays: [expr {$failed ? "FAILED: a segment fails or is short at $choice_corner" : "every segment meets its margin at $choice_corner"}] in [format %.0f $elapsed] s, table in [mutrim::spice::shown $root [dict get $options -report]]"
exit $failed
