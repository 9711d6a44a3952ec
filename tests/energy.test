# Energy hand check of mu_gdimux2_1

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
foreach file {spice model characterise liberty liberty_writer session} {
    source [file join $project_root tcl $file.tcl]
}

set runs [file join $project_root build tests energy]
set netlist [file join $project_root build extracted mu_gdimux2_1.spice]
set corners [mutrim::spice::read_corners [file join $project_root signoff mutrim.limits.toml]]
set tt [lindex [mutrim::spice::pick_corners $corners tt_025C_1v80] 0]
set tolerance 0.25

# Take the kit's junction and overlap figures at tt
# The devices on Y are nfet_01v8 and pfet_01v8 at W = 0.42 um, L = 0.15 um, both in the bin
# lmin = 0.15 um, lmax = 0.18 um, wmin = 0.42 um, wmax = 0.55 um of
# $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice: nshort_model.48 at line
# 15247 and pshort_model.48 at line 36782. Neither card gives drain figures of its own, so
# BSIM4 takes the source ones (cjs for cjd and so on), and permod = 1, so a drain's pd holds
# its gate edge. At tt:
#   sw_nsd_pw_cj = 0.00135 F/m^2 and sw_psd_nw_cj = 0.0007408 F/m^2
#     (continuous/parameters_fet_tt.spice lines 23 and 24)
#   sw_func_nsd_pw_cj = sw_nsd_pw_cj/1.35E-03 = 1, sw_func_psd_nw_cj = sw_psd_nw_cj/7.3802e-4
#     = 1.003767 (continuous/models_global.spice lines 44 and 45)
#   sw_func_tox_lv_ratio = 1, as sw_tox_lv_corner = sw_tox_lv_nom = 4.148e-9 m
#     (parameters_fet_tt.spice line 17, models_global.spice lines 30 and 42)
# nfet_01v8 (models_fet.spice lines 15331 to 15341):
#   cjs = {sw_nsd_pw_cj}, mjs = 0.44, pbs = 0.729 V                      area, F/m^2
#   cjsws = {3.67354204E-11*sw_func_nsd_pw_cj}, mjsws = 9E-4, pbsws = 0.2 V   sidewall, F/m
#   cjswgs = {2.38232788E-10*sw_func_nsd_pw_cj}, mjswgs = 0.8, pbswgs = 0.95578 V   gate edge
#   cgdo = {2.449068E-10/sw_func_tox_lv_ratio} F/m, cgdl = 0
# pfet_01v8 (models_fet.spice lines 36868 to 36878):
#   cjs = {sw_psd_nw_cj}, mjs = 0.34629, pbs = 0.6587 V
#   cjsws = {9.888891999999999E-11*sw_func_psd_nw_cj}, mjsws = 0.29781, pbsws = 0.7418 V
#   cjswgs = {2.39155046E-10*sw_func_psd_nw_cj}, mjswgs = 0.9274, pbswgs = 1.4338 V
#   cgdo = {5.248925E-11/sw_func_tox_lv_ratio} F/m, cgdl = {9.548271750000001E-12/...} F/m
# The cards hold tnom = 30 C; the 5 C to tt's 25 C moves a junction by well under 1 %.
set kit_lines {
    continuous/models_fet.spice 15247 {.model nshort_model.48 nmos}
    continuous/models_fet.spice 15248 {+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 4.2E-7}
    continuous/models_fet.spice 15249 {+ wmax = 5.5E-7 version = 4.5}
    continuous/models_fet.spice 15331 {+ cgso = {2.449068E-10/sw_func_tox_lv_ratio} cgdo = {2.449068E-10/sw_func_tox_lv_ratio} cgbo = {1E-13/sw_func_tox_lv_ratio}}
    continuous/models_fet.spice 15338 {+ jsws = 6E-10 cjs = {sw_nsd_pw_cj} mjs = 0.44}
    continuous/models_fet.spice 15339 {+ mjsws = 9E-4 cjsws = {3.67354204E-11*sw_func_nsd_pw_cj} cjswgs = {2.38232788E-10*sw_func_nsd_pw_cj}}
    continuous/models_fet.spice 15340 {+ mjswgs = 0.8 pbs = 0.729 pbsws = 0.2}
    continuous/models_fet.spice 15341 {+ pbswgs = 0.95578 xrcrg1 = 12 xrcrg2 = 1}
    continuous/models_fet.spice 36782 {.model pshort_model.48 pmos}
    continuous/models_fet.spice 36783 {+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 4.2E-7}
    continuous/models_fet.spice 36784 {+ wmax = 5.5E-7 version = 4.5}
    continuous/models_fet.spice 36868 {+ xpart = 0 cgso = {5.248925E-11/sw_func_tox_lv_ratio} cgdo = {5.248925E-11/sw_func_tox_lv_ratio}}
    continuous/models_fet.spice 36875 {+ jss = 2.1483E-5 jsws = 8.040000000000001E-10 cjs = {sw_psd_nw_cj}}
    continuous/models_fet.spice 36876 {+ mjs = 0.34629 mjsws = 0.29781 cjsws = {9.888891999999999E-11*sw_func_psd_nw_cj}}
    continuous/models_fet.spice 36877 {+ cjswgs = {2.39155046E-10*sw_func_psd_nw_cj} mjswgs = 0.9274 pbs = 0.6587}
    continuous/models_fet.spice 36878 {+ pbsws = 0.7418 pbswgs = 1.4338 xrcrg1 = 12}
    continuous/parameters_fet_tt.spice 17 {.param sw_tox_lv_corner = {4.148e-09+corner_factor*0.0}}
    continuous/parameters_fet_tt.spice 23 {.param sw_nsd_pw_cj = {0.00135+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.025,1)}
    continuous/parameters_fet_tt.spice 24 {.param sw_psd_nw_cj = {0.0007408+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.025,1)}
    continuous/models_global.spice 44 {+ sw_func_nsd_pw_cj = {sw_nsd_pw_cj/1.35E-03}}
    continuous/models_global.spice 45 {+ sw_func_psd_nw_cj = {sw_psd_nw_cj/7.3802e-4}}
}
set cards {
    nfet_01v8 {
        area {cj 1.35e-3 mj 0.44 pb 0.729}
        sidewall {cj 3.67354204e-11 mj 9e-4 pb 0.2}
        gate_edge {cj 2.38232788e-10 mj 0.8 pb 0.95578}
        cgdo 2.449068e-10
        bulk 0
    }
    pfet_01v8 {
        area {cj 7.408e-4 mj 0.34629 pb 0.6587}
        sidewall {cj [expr {9.888892e-11 * 0.0007408 / 7.3802e-4}] mj 0.29781 pb 0.7418}
        gate_edge {cj [expr {2.39155046e-10 * 0.0007408 / 7.3802e-4}] mj 0.9274 pb 1.4338}
        cgdo 5.248925e-11
        bulk 1
    }
}
set cards [subst $cards]

# Charge a junction over a swing
# The charge in C that a junction of zero-bias capacitance cj0 (F), grading mj and built-in
# potential pb takes while its reverse bias goes from one value to another (V):
# cj0 pb / (1 - mj) ((1 + v/pb)^(1 - mj)), between the two biases.
proc junction_charge {cj0 mj pb from to} {
    set scale [expr {$cj0 * $pb / (1.0 - $mj)}]
    set upper [expr {pow(1.0 + $to / $pb, 1.0 - $mj)}]
    set lower [expr {pow(1.0 + $from / $pb, 1.0 - $mj)}]
    return [expr {abs($scale * ($upper - $lower))}]
}

# Read Y's wiring
# Returns the sum in F of the extracted netlist's C lines with Y on one side, and the lines.
proc wiring_on {path node} {
    set total 0.0
    set lines {}
    foreach line [split [read_text [file dirname $path] [file tail $path]] \n] {
        if {[regexp -nocase {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> first second value]
                && ($first eq $node || $second eq $node)} {
            set total [expr {$total + $value}]
            lappend lines $line
        }
    }
    return [list $total $lines]
}

# Read the devices on Y
# Returns a list of model, W (um), the diffusion area (um^2) and perimeter (um) on Y, for
# each device with its drain or source on Y.
proc devices_on {path node} {
    set devices {}
    foreach line [split [read_text [file dirname $path] [file tail $path]] \n] {
        if {![regexp -nocase {^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(\w+)\s+(.*)$} $line -> drain gate source bulk model parameters]} {
            continue
        }
        set values [dict create]
        foreach {- key value} [regexp -all -inline {(\w+)=(\S+)} $parameters] {
            dict set values $key $value
        }
        if {$drain eq $node} {
            lappend devices [list $model [dict get $values w] [dict get $values ad] [dict get $values pd]]
        } elseif {$source eq $node} {
            lappend devices [list $model [dict get $values w] [dict get $values as] [dict get $values ps]]
        }
    }
    return $devices
}

# Find an event of the datasheet point
# The indices of the events of the given pin and edge with the given inputs after it.
proc events_of {figures pin edge inputs} {
    set found {}
    dict for {index entry} [dict get $figures datasheet events] {
        set event [dict get $entry event]
        if {[dict get $event pin] eq $pin && [dict get $event edge] eq $edge && [dict get $event inputs] eq $inputs} {
            lappend found $index
        }
    }
    return $found
}

# Run the tiny level check
# One session deck at the corner: A at vdd, B at 0 V, S falls at 1 ns and rises one step
# later, each over the datasheet point's ramp, with the point's load on Y. Returns a dict of
# y_before, y_risen and y_fallen in V, read 10 ps before each edge and before the end. The
# characteriser prints levels only at its reference point (0.5 fF), so its own figures cannot
# give ΔV at 2 fF.
proc level_check {corner point} {
    global runs netlist
    set folder [file join $runs levels]
    mutrim::spice::make_folder $folder tests/energy.test
    set step [dict get $point step]
    set ramp [dict get $point ramp]
    set fall 1.0
    set rise [expr {$fall + $step}]
    set end [expr {$rise + $step}]
    set lines [list "* mu_gdimux2_1 levels around S's edges with A = 1, B = 0, written by tests/energy.test" \
        [mutrim::session::header $corner $folder] ".include [file normalize $netlist]" \
        ".options $mutrim::characterise::options" \
        "xdut a b s vgnd vnb vpb vpwr y mu_gdimux2_1" \
        "vvpwr vpwr 0 {vdd}" "vvpb vpb 0 {vdd}" "vvgnd vgnd 0 0" "vvnb vnb 0 0" \
        "va a 0 {vdd}" "vb b 0 0" \
        [format "vs s 0 pwl(0 {vdd} %gn {vdd} %gn 0 %gn 0 %gn {vdd})" $fall [expr {$fall + $ramp}] $rise [expr {$rise + $ramp}]] \
        "cload_y y 0 [dict get $point load]p" \
        .control [format "tran 10p %gn 0 %gp" $end $mutrim::characterise::largest_step_ps] \
        {*}[mutrim::session::check_lines $corner vpwr] \
        [format "meas tran y_before find v(y) at=%gn" [expr {$fall - 0.01}]] \
        [format "meas tran y_risen find v(y) at=%gn" [expr {$rise - 0.01}]] \
        [format "meas tran y_fallen find v(y) at=%gn" [expr {$end - 0.01}]] \
        "print y_before" "print y_risen" "print y_fallen" quit .endc .end]
    write_text $folder levels.sp [join $lines \n]\n
    puts "energy: running the tiny level check in [mutrim::spice::shown $::project_root $folder]"
    lassign [run_in $folder ngspice -b levels.sp] status text
    write_text $folder ngspice.log $text
    set log [mutrim::spice::read_log $text $status]
    if {[llength [dict get $log errors]] > 0} {
        error "the level check failed: [join [dict get $log errors] {; }]"
    }
    mutrim::session::verify $text [list $corner]
    set levels [dict create]
    foreach name {y_before y_risen y_fallen} {
        set value [dict get $log values $name]
        if {![mutrim::spice::is_number $value]} {
            error "the level check gave no number for $name"
        }
        dict set levels $name $value
    }
    return $levels
}

# Work out C·V·ΔV by hand
# Prints each term. Y swings from one level to the other; each junction's charge follows
# its own reverse bias, Y to VNB for the nfet and VPB to Y for the pfet. Returns the energy
# in fJ and C in fF.
proc hand_energy {label vdd from to load} {
    global netlist cards
    set swing [expr {abs($to - $from)}]
    puts "energy: $label: V = [format %.4f $vdd] V, Y from [format %.4f $from] V to [format %.4f $to] V,\
        dV = [format %.4f $swing] V"
    set total $load
    puts "energy: $label:   load                          [format %.4f [expr {$load * 1e15}]] fF"
    lassign [wiring_on $netlist Y] wiring lines
    set total [expr {$total + $wiring}]
    puts "energy: $label:   wiring, [llength $lines] C lines on Y         [format %.4f [expr {$wiring * 1e15}]] fF"
    foreach device [devices_on $netlist Y] {
        lassign $device model width area perimeter
        set card [dict get $cards $model]
        set bulk [expr {[dict get $card bulk] * $vdd}]
        set bias_from [expr {abs($from - $bulk)}]
        set bias_to [expr {abs($to - $bulk)}]
        foreach part {area sidewall gate_edge} size [list [expr {$area * 1e-12}] \
                [expr {($perimeter - $width) * 1e-6}] [expr {$width * 1e-6}]] {
            set cj0 [expr {[dict get $card $part cj] * $size}]
            set charge [junction_charge $cj0 [dict get $card $part mj] [dict get $card $part pb] $bias_from $bias_to]
            set equivalent [expr {$charge / $swing}]
            set total [expr {$total + $equivalent}]
            puts [format "energy: %s:   %-9s junction %-9s %.4f fF (%.4f fF at zero bias)" $label $model $part \
                [expr {$equivalent * 1e15}] [expr {$cj0 * 1e15}]]
        }
        set overlap [expr {[dict get $card cgdo] * $width * 1e-6}]
        set total [expr {$total + $overlap}]
        puts [format "energy: %s:   %-9s overlap cgdo·W      %.4f fF" $label $model [expr {$overlap * 1e15}]]
    }
    set energy [expr {$total * $vdd * $swing * 1e15}]
    puts [format "energy: %s:   C = %.4f fF, C·V·dV = %.3f fJ" $label [expr {$total * 1e15}] $energy]
    return [list $energy [expr {$total * 1e15}]]
}

# Compare with the hand figure
# Returns match when the simulated energy lies within the tolerance of the hand one.
proc compare {label simulated hand} {
    global tolerance
    set ratio [expr {$simulated / $hand}]
    set verdict [expr {abs($ratio - 1.0) <= $tolerance ? "match" : "no match"}]
    puts [format "energy: %s: A's driver delivers %.3f fJ, %.3f times C·V·dV: %s" $label $simulated $ratio $verdict]
    return $verdict
}

check energy-kit-lines "the kit's model cards hold, at the cited lines, the figures the hand check takes" -body {
    set problems {}
    foreach {file number expected} $kit_lines {
        set path [file join $env(PDK_ROOT) sky130A libs.tech combined $file]
        set line [lindex [split [read_text [file dirname $path] [file tail $path]] \n] [expr {$number - 1}]]
        if {[string trim $line] ne $expected} {
            lappend problems "$file line $number reads '$line'"
        }
    }
    set problems
} -result {}

check energy-run "the characteriser runs mu_gdimux2_1 at tt_025C_1v80 and gives the datasheet point's events" -body {
    puts "energy: characterising mu_gdimux2_1 at tt_025C_1v80 (about 20 s)"
    set here [pwd]
    cd $project_root
    set failed [catch {mutrim::characterise::run mu_gdimux2_1 [list $tt] [file join $runs lib] $runs 1} result]
    cd $here
    if {$failed} {
        error $result
    }
    set figures [dict get $result figures tt_025C_1v80]
    set point [dict get $figures datasheet point]
    list [dict get $point load] [format %.1f [expr {1000 * [dict get $point ramp] * 0.6}]]
} -result {0.002 50.0}

check energy-rise "A's driver delivers C·V·dV within 25 % when S falls with A = 1, B = 0 and Y rises" -body {
    set levels [level_check $tt $point]
    set vdd [dict get $tt vdd]
    set indices [events_of $figures S fall {A 1 B 0 S 0}]
    if {[llength $indices] == 0} {
        error "the walk has no event where S falls with A = 1, B = 0"
    }
    lassign [hand_energy "S falls" $vdd [dict get $levels y_before] [dict get $levels y_risen] \
        [expr {[dict get $point load] * 1e-12}]] hand
    lmap index $indices {
        set entry [dict get $figures datasheet events $index]
        if {[dict get $entry event after Y] != 1} {
            error "event $index does not raise Y"
        }
        compare "S falls, event $index" [dict get $entry drivers_fj A] $hand
    }
} -match glob -result {match*}

check energy-fall-fails "the same comparison fails on the opposite edge, S rising with A = 1, B = 0, where Y falls through MNB" -body {
    set indices [events_of $figures S rise {A 1 B 0 S 1}]
    if {[llength $indices] == 0} {
        error "the walk has no event where S rises with A = 1, B = 0"
    }
    lassign [hand_energy "S rises" $vdd [dict get $levels y_risen] [dict get $levels y_fallen] \
        [expr {[dict get $point load] * 1e-12}]] hand
    lsort -unique [lmap index $indices {
        compare "S rises, event $index" [dict get $figures datasheet events $index drivers_fj A] $hand
    }]
} -result {{no match}}

check energy-double-fails "a factor of 2 in C·V·dV falls outside the tolerance" -body {
    set entry [dict get $figures datasheet events [lindex [events_of $figures S fall {A 1 B 0 S 0}] 0]]
    lassign [hand_energy "S falls, doubled" $vdd [dict get $levels y_before] [dict get $levels y_risen] \
        [expr {[dict get $point load] * 1e-12}]] hand
    list [compare "S falls, twice the hand figure" [dict get $entry drivers_fj A] [expr {2 * $hand}]] \
        [compare "S falls, half the hand figure" [dict get $entry drivers_fj A] [expr {$hand / 2}]]
} -result {{no match} {no match}}

tcltest::cleanupTests
