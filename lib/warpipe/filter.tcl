namespace eval ::warpipe::filter {
    variable ports {vdd vss inp inn sump sumn outp outn vcm ibias}

    # design choices that the sizing starts from
    variable plan {
        noise_gain          10
        loop_gain           2
        capacitor_ratio     0.5
        c2_units            4
        units_per_column    2
        gain_ratio_3sigma   0.01
        dac_ratio_sigma     0.0021
        ratio_tolerance     0.001
        lattice_tolerance   0.05
        area_slack          0.02
        gain_tolerance      0.003
        dac_tolerance       0.0005
        filter_tolerance    0.005
        unit_model          res_high_po_1p41
        shortest_unit_um    2
        strip_gap_um        1.2
        strip_ends_um       3
        longest_unit_um     40
        unit_step_um        0.25
        least_in_series     2
        most_in_series      64
        most_in_parallel    32
        most_in_remainder   12
        resistor_lines      1
        capacitor_dummies   8
        predistortion_steps 100
        predistortion_tolerance 1e-7
    }
}

# complex numbers as {re im}
proc ::warpipe::filter::cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc ::warpipe::filter::csub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc ::warpipe::filter::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc ::warpipe::filter::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

proc ::warpipe::filter::cabs {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

# The biquad's half circuit with one-pole op-amps A(s) = A0 / (1 + s A0 /
# wt) and the op-amp input capacitance on each virtual ground. Node x1
# sums the source through rsource, the fed-back output (inverted by the
# crossed wires) through R_fb, the DAC units and the lossy integrator;
# node x2 is the second integrator. Noise enters as currents into x1 and
# x2 and as voltages in series with each op-amp input. The result is the
# output voltage.
proc ::warpipe::filter::solve {circuit f {source 1.0} {i1 0.0} {i2 0.0} {e1 0.0} {e2 0.0}} {
    dict with circuit {}
    set s [list 0.0 [expr {2 * 3.141592653589793 * $f}]]
    set a [cdiv [list $a0 0.0] [list 1.0 [expr {[lindex $s 1] * $a0 / $wt}]]]
    set ap1 [cadd {1.0 0.0} $a]
    set g1 [list [expr {1.0 / $rq}] [expr {[lindex $s 1] * $c1}]]
    set gin [expr {1.0 / $rsource + 1.0 / $rfb + 1.0 / $rdac}]
    set scin [list 0.0 [expr {[lindex $s 1] * $cin}]]
    set sc2 [list 0.0 [expr {[lindex $s 1] * $c2}]]
    set m11 [csub [csub [list [expr {-$gin}] 0.0] [cmul $g1 $ap1]] $scin]
    set m12 [cdiv $a [list $rfb 0.0]]
    set m21 [cdiv $a [list [expr {-$r2}] 0.0]]
    set m22 [csub [csub [list [expr {-1.0 / $r2}] 0.0] [cmul $sc2 $ap1]] $scin]
    set ae1 [cmul $a [list $e1 0.0]]
    set ae2 [cmul $a [list $e2 0.0]]
    set b1 [csub [cadd [list [expr {-$source / $rsource - $i1}] 0.0] \
        [cdiv $ae2 [list $rfb 0.0]]] [cmul $ae1 $g1]]
    set b2 [csub [csub [list [expr {-$i2}] 0.0] [cdiv $ae1 [list $r2 0.0]]] [cmul $ae2 $sc2]]
    set det [csub [cmul $m11 $m22] [cmul $m12 $m21]]
    set vx2 [cdiv [csub [cmul $m11 $b2] [cmul $m21 $b1]] $det]
    csub $ae2 [cmul $a $vx2]
}

# DC gain, f0 where the phase has turned by 90 degrees, Q as the magnitude
# there over the DC gain, f3db and peaking of a modelled response
proc ::warpipe::filter::response {circuit f0} {
    set gain [cabs [solve $circuit 1e3]]
    set h0 [solve $circuit 1.0]
    if {!($gain > 0) || [lindex $h0 0] <= 0} {
        fail response "the modelled filter has no positive DC gain"
    }
    set low [expr {$f0 / 20.0}]
    set high [expr {$f0 * 5.0}]
    if {[lindex [cdiv [solve $circuit $low] $h0] 0] <= 0
            || [lindex [cdiv [solve $circuit $high] $h0] 0] >= 0} {
        fail response "the modelled filter's phase does not pass -90 degrees between\
            [format %.3g [expr {$low / 1e6}]] and [format %.3g [expr {$high / 1e6}]] MHz"
    }
    for {set i 0} {$i < 60} {incr i} {
        set f [expr {sqrt($low * $high)}]
        if {[lindex [cdiv [solve $circuit $f] $h0] 0] > 0} {
            set low $f
        } else {
            set high $f
        }
    }
    set centre [expr {sqrt($low * $high)}]
    set q [expr {[cabs [solve $circuit $centre]] / $gain}]

    # f3db and peaking on a grid of 1 % steps, the crossing by bisection
    set peak 1.0
    set f 1e3
    set f3db ""
    while {$f < 100 * $f0} {
        set next [expr {$f * 1.01}]
        set m [expr {[cabs [solve $circuit $next]] / $gain}]
        set peak [expr {max($peak, $m)}]
        if {$m < sqrt(0.5)} {
            set low $f
            set high $next
            for {set i 0} {$i < 40} {incr i} {
                set mid [expr {sqrt($low * $high)}]
                if {[cabs [solve $circuit $mid]] / $gain >= sqrt(0.5)} {
                    set low $mid
                } else {
                    set high $mid
                }
            }
            set f3db [expr {sqrt($low * $high)}]
            break
        }
        set f $next
    }
    if {$f3db eq ""} {
        fail response "the modelled filter does not fall 3 dB below 100 f0"
    }
    dict create gain $gain f0 $centre q $q f3db $f3db peaking_db [expr {20 * log10($peak)}]
}

proc ::warpipe::filter::fail {role text} {
    return -code error -errorcode [list WARPIPE SIZE $role] "sizing: residue filter: $text"
}

# R_2 and R_q of a design f0 and Q for given capacitors
proc ::warpipe::filter::resistors_for {circuit f0 q} {
    set w [expr {2 * 3.141592653589793 * $f0}]
    dict set circuit r2 [expr {1.0 / ($w * $w * [dict get $circuit rfb] * [dict get $circuit c1] * [dict get $circuit c2])}]
    dict set circuit rq [expr {$q / ($w * [dict get $circuit c1])}]
    return $circuit
}

# Design f0 and Q are moved together until the modelled response has the
# target f0 and Q, each by the ratio of target to modelled value.
proc ::warpipe::filter::predistort {circuit f0 q} {
    variable plan
    set steps [dict get $plan predistortion_steps]
    set tolerance [dict get $plan predistortion_tolerance]
    set design_f0 $f0
    set design_q $q
    for {set step 0} {$step < $steps} {incr step} {
        set circuit [resistors_for $circuit $design_f0 $design_q]
        if {[catch {response $circuit $f0} modelled]} {
            break
        }
        set f0_ratio [expr {$f0 / [dict get $modelled f0]}]
        set q_ratio [expr {$q / [dict get $modelled q]}]
        if {abs($f0_ratio - 1) < $tolerance && abs($q_ratio - 1) < $tolerance} {
            return [list $circuit $design_f0 $design_q]
        }
        set design_f0 [expr {$design_f0 * $f0_ratio}]
        set design_q [expr {$design_q * $q_ratio}]
        if {!($design_q > 0.05) || !($design_f0 < 10 * $f0)} {
            break
        }
    }
    fail predistortion [format "f0 %.4g MHz and Q %.4g cannot be predistorted for op-amps\
        of %.4g MHz unity-gain frequency (stopped after %d steps at design f0 %.4g MHz, Q %.4g)" \
        [expr {$f0 / 1e6}] $q [expr {[dict get $circuit wt] / 2 / 3.141592653589793 / 1e6}] \
        [expr {$step + 1}] [expr {$design_f0 / 1e6}] $design_q]
}

# Mismatch and temperature parameters of res_high_po from the kit's
# combined models, which the simulations load: the head and body mismatch
# coefficients, the sheet and head resistances, the body's temperature
# coefficients, and the offsets that give the effective width and length.
proc ::warpipe::filter::kit_mismatch {kit} {
    set number {([-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?)}
    set end {(?=[\s;]|$)}
    kit_values $kit mismatch "the res_high_po mismatch model" [list \
        body_mm models_global.spice "sw_mm_sky130_fd_pr__res_high_po\\s*=\\s*$number$end" \
        head_mm models_global.spice "sw_mm_sky130_fd_pr__res_generic_po_head\\s*=\\s*$number$end" \
        rsheet parameters_res_nom.spice "sw_sky130_fd_pr__res_high_po_rs\\s*=\\s*\\x7b$number\\+" \
        rhead models_resistors.spice "rhead_ps\\s*=\\s*$number$end" \
        width_offset models_resistors.spice "rbody_dw\\s*=\\s*\\x7b$number\\+" \
        length_offset models_resistors.spice "leff\\s*=\\s*\\x7bl\\+$number\\x7d" \
        head_width_offset models_resistors.spice "rhead r0 rb rhead_model w\\s*=\\s*\\x7bweff\\+$number\\x7d" \
        tc1 models_resistors.spice "tc1sky130_fd_pr__res_generic_pobody\\s*=\\s*$number$end" \
        tc2 models_resistors.spice "tc2sky130_fd_pr__res_generic_pobody\\s*=\\s*$number$end"]
}

# Numbers read from the kit's combined continuous models, each given as its
# key, its file and a pattern whose first group is the number. A missing
# file or a pattern that finds no number stops the sizing in the role given.
proc ::warpipe::filter::kit_values {kit role what entries} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        return -code error -errorcode [list WARPIPE SIZE $role] \
            "sizing: PDK_ROOT is not set, so $what cannot be read"
    }
    set folder [file join $::env(PDK_ROOT) $kit libs.tech combined continuous]
    set values {}
    foreach {key file pattern} $entries {
        set path [file join $folder $file]
        if {![file isfile $path]} {
            return -code error -errorcode [list WARPIPE SIZE $role] "sizing: no model file $path"
        }
        if {![regexp $pattern [::warpipe::files::read $path] -> value] || ![string is double -strict $value]} {
            return -code error -errorcode [list WARPIPE SIZE $role] "sizing: $path gives no number for $key"
        }
        dict set values $key $value
    }
    return $values
}

# Relative sigma of one strip of width w and length l at tt: the head
# varies by head_mm over the root of its width, the body by body_mm over
# the root of its area, each on its effective size.
proc ::warpipe::filter::strip_sigma {mismatch w l} {
    dict with mismatch {}
    set weff [expr {$w + $width_offset}]
    set leff [expr {$l + $length_offset}]
    set head_width [expr {$weff + $head_width_offset}]
    set head [expr {$rhead / $head_width}]
    set body [expr {$rsheet * $leff / $weff}]
    set head_sigma [expr {$head * $head_mm / sqrt($head_width)}]
    set body_sigma [expr {$body * $body_mm / sqrt($weff * $leff)}]
    expr {hypot($head_sigma, $body_sigma) / ($head + $body)}
}

# Segments in series, n_j groups of k_j strips in parallel each, for a
# value of x unit strips. The layout splits each resistor into halves
# between its groups, so at least least_in_series groups are wanted. Relative sigma of the whole is the strip's times
# sqrt(sum n/k^3) / sum n/k. The composition of fewest strips within the
# tolerance and the sigma target is returned, or "" when none is.
proc ::warpipe::filter::compose {x strip_sigma sigma_target tolerance} {
    variable plan
    set least_series [dict get $plan least_in_series]
    set most_series [dict get $plan most_in_series]
    set most_parallel [dict get $plan most_in_parallel]
    set most_remainder [dict get $plan most_in_remainder]
    set best ""
    for {set k1 1} {$k1 <= $most_parallel} {incr k1} {
        set n1 [expr {int(floor($x * $k1 + 1e-9))}]
        set candidates [list [list [list $n1 $k1]] [list [list [expr {$n1 + 1}] $k1]]]
        set rest [expr {$x - double($n1) / $k1}]
        for {set k2 1} {$k2 <= $most_remainder} {incr k2} {
            set n2 [expr {int(round($rest * $k2))}]
            if {$n2 > 0} {
                lappend candidates [list [list $n1 $k1] [list $n2 $k2]]
            }
        }
        foreach candidate $candidates {
            set value 0.0
            set cubes 0.0
            set strips 0
            set series 0
            set segments {}
            foreach segment $candidate {
                lassign $segment n k
                if {$n == 0} {
                    continue
                }
                lappend segments $segment
                set value [expr {$value + double($n) / $k}]
                set cubes [expr {$cubes + double($n) / $k ** 3}]
                incr strips [expr {$n * $k}]
                incr series $n
            }
            if {$value == 0 || $series < $least_series || $series > $most_series} {
                continue
            }
            set error [expr {$value / $x - 1}]
            set sigma [expr {$strip_sigma * sqrt($cubes) / $value}]
            if {abs($error) > $tolerance || $sigma > $sigma_target} {
                continue
            }
            if {$best eq "" || $strips < [dict get $best strips]
                    || ($strips == [dict get $best strips] && abs($error) < abs([dict get $best error]))} {
                set best [dict create segments $segments strips $strips error $error sigma $sigma]
            }
        }
    }
    return $best
}

# Sigma targets of the ratioed resistors. The DAC ratio budget is split
# evenly between the DAC units and the signal path, each side; the gain
# budget left over by the path goes to R_fb. Both sides average in the
# differential figures.
proc ::warpipe::filter::sigma_targets {units} {
    variable plan
    set dac [dict get $plan dac_ratio_sigma]
    set gain [expr {[dict get $plan gain_ratio_3sigma] / 3.0}]
    set fb [expr {2 * $gain * $gain - $dac * $dac}]
    if {$fb <= 0} {
        fail matching "the gain budget leaves nothing for R_fb after the DAC ratio budget"
    }
    dict create rin $dac rl $dac rfb [expr {sqrt($fb)}] ru [expr {$dac * sqrt($units)}] rq 1.0 r2 1.0
}

# The unit strip of least total footprint over every ratioed resistor,
# each composed within its tolerance and sigma target. A strip's footprint
# adds its spacing and its contact heads to its body, so short strips in
# large numbers cost more than their bodies. counts gives how many of each
# resistor the stage holds.
proc ::warpipe::filter::choose_unit {values counts targets tolerances mismatch {path {}}} {
    variable plan
    set model [dict get $plan unit_model]
    set r [dict get $::warpipe::opamp::resistors $model]
    set w [dict get $r w]
    set shortest [dict get $plan shortest_unit_um]
    set longest [dict get $plan longest_unit_um]
    set step [dict get $plan unit_step_um]
    set gap [dict get $plan strip_gap_um]
    set ends [dict get $plan strip_ends_um]
    # The lengths of the grid, and those that make the DAC unit, which the
    # stage holds many times over, a whole number of strips in series.
    set lengths {}
    for {set i 0} {$shortest + $i * $step <= $longest + 1e-9} {incr i} {
        lappend lengths [expr {$shortest + $i * $step}]
    }
    set offsets [expr {[dict exists $path offsets] ? [dict get $path offsets] : {}}]
    if {[dict exists $values ru]} {
        set ru [dict get $values ru]
        if {[dict exists $offsets ru]} {
            set ru [expr {$ru - [dict get $offsets ru]}]
        }
        for {set n [dict get $plan least_in_series]} {$n <= [dict get $plan most_in_series]} {incr n} {
            set l [expr {round(100.0 * ($ru / $n - [dict get $r heads])
                / [dict get $r per_um]) / 100.0}]
            if {$l >= $shortest && $l <= $longest} {
                lappend lengths $l
            }
        }
    }
    set candidates {}
    foreach l $lengths {
        set unit [expr {[dict get $r heads] + [dict get $r per_um] * $l}]
        set sigma [strip_sigma $mismatch $w $l]
        set area 0.0
        set compositions {}
        set factor 1.0
        set path_roles [expr {[dict exists $path roles] ? [dict get $path roles] : {}}]
        set follows [expr {[dict exists $path follows] ? [dict get $path follows] : {}}]
        set order [concat $path_roles [lmap role [dict keys $values] {expr {$role in $path_roles ? [continue] : $role}}]]
        foreach role $order {
            set value [dict get $values $role]
            if {$role in $follows} {
                set value [expr {$value * $factor}]
            }
            if {[dict exists $offsets $role]} {
                set value [expr {$value - [dict get $offsets $role]}]
            }
            set composition [compose [expr {$value / $unit}] $sigma \
                [dict get $targets $role] [dict get $tolerances $role]]
            if {$composition eq ""} {
                break
            }
            dict set compositions $role $composition
            if {[llength $path_roles] > 0 && $role eq [lindex $path_roles end]} {
                set nominal [dict get $path source]
                set realised [dict get $path source]
                foreach path_role $path_roles {
                    set nominal [expr {$nominal + [dict get $values $path_role]}]
                    set realised [expr {$realised + $unit * [composed [dict get $compositions $path_role segments]]}]
                }
                set factor [expr {$realised / $nominal}]
            }
            set area [expr {$area + [dict get $counts $role] * [dict get $composition strips]
                * ($w + $gap) * ($l + $ends)}]
        }
        if {[dict size $compositions] < [dict size $values]} {
            continue
        }
        set strips 0
        dict for {role composition} $compositions {
            incr strips [expr {[dict get $counts $role] * [dict get $composition strips]}]
        }
        lappend candidates [dict create l $l w $w model $model unit_ohm $unit strip_sigma $sigma \
            area $area strips $strips compositions $compositions]
    }

    set best [pick_unit $candidates [dict get $plan area_slack]]
    if {$best eq ""} {
        fail unit [format "no unit strip of %s from %.2f to %.2f um composes every ratioed\
            resistor within its tolerance and sigma target" $model $shortest $longest]
    }
    return $best
}

# Of the strips within slack of the least area, the one of fewest strips,
# because every strip adds its own contacts and wiring; "" when none.
proc ::warpipe::filter::pick_unit {candidates slack} {
    if {[llength $candidates] == 0} {
        return ""
    }
    set least [tcl::mathfunc::min {*}[lmap candidate $candidates {dict get $candidate area}]]
    set best ""
    foreach candidate $candidates {
        if {[dict get $candidate area] > $least * (1 + $slack)} {
            continue
        }
        if {$best eq "" || [dict get $candidate strips] < [dict get $best strips]
                || ([dict get $candidate strips] == [dict get $best strips]
                    && [dict get $candidate area] < [dict get $best area])} {
            set best $candidate
        }
    }
    return $best
}

# value of a composition in unit strips
proc ::warpipe::filter::composed {segments} {
    set value 0.0
    foreach segment $segments {
        lassign $segment n k
        set value [expr {$value + double($n) / $k}]
    }
    return $value
}

# op-amp requirements from the biquad's loads
proc ::warpipe::filter::opamp_requirements {spec circuit f0} {
    variable plan
    dict with circuit {}
    set first_load [expr {1.0 / (1.0 / $rq + 1.0 / $r2)}]
    dict create \
        ugf_mhz [expr {[dict get $plan loop_gain] * [dict get $plan noise_gain] * $f0 / 1e6}] \
        load_kohm [expr {min($first_load, $rfb) / 1e3}] \
        load_pf [expr {max($c1, $c2 + [dict get $spec load_pf] * 1e-12) * 1e12}]
}

# first integrator's capacitor for its noise gain at f0, with R_q set for
# the target Q: |1 + Z_f / R_par| = noise gain, Z_f = R_q / (1 + j Q)
proc ::warpipe::filter::first_capacitor {noise_gain q w0 rpar} {
    set a [expr {sqrt($noise_gain ** 2 * (1 + $q ** 2) - $q ** 2) - 1}]
    if {$a <= 0} {
        fail noise_gain "a noise gain of $noise_gain is below what R_q alone gives"
    }
    expr {$q / ($w0 * $a * $rpar)}
}

# Sizes and predictions of the residue filter and of its op-amp. The op-amp
# is sized for the loads that the biquad gives it, and the biquad is
# predistorted for the op-amp's predicted DC gain, unity-gain frequency
# and input capacitance; two passes settle both.
proc ::warpipe::filter::design {spec} {
    variable plan
    set pi 3.141592653589793
    set f0 [expr {[dict get $spec bandwidth_mhz] * 1e6}]
    set q [expr {sqrt(0.5)}]
    set w0 [expr {2 * $pi * $f0}]

    # resistors of the signal path and of the DAC
    set rs [dict get $spec source_ohm]
    set rl [dict get $spec lattice_r_ohm]
    set rin [dict get $spec input_r_ohm]
    set rsource [expr {$rs + $rl + $rin}]
    set rfb [expr {[dict get $spec interstage_gain] * $rsource}]
    set units [expr {2 ** [dict get $spec flash_bits] - 1}]
    set lsb [expr {[dict get $spec full_scale_vppd] / 2.0 ** [dict get $spec flash_bits]}]
    set ru [expr {2 * ([dict get $spec vrefp] - [dict get $spec vrefn]) * $rsource / $lsb}]
    set rdac [expr {$ru / $units}]
    set rpar [expr {1.0 / (1.0 / $rsource + 1.0 / $rfb + 1.0 / $rdac)}]

    # Capacitors: C_2 in c2_units unit squares, C_1 in whole columns of
    # units_per_column, as the layout's arrays stack them.
    set c1_target [first_capacitor [dict get $plan noise_gain] $q $w0 $rpar]
    set c2_units [dict get $plan c2_units]
    set column [dict get $plan units_per_column]
    set unit [::warpipe::opamp::capacitor \
        [expr {[dict get $plan capacitor_ratio] * $c1_target / $c2_units}]]
    set cu [::warpipe::opamp::capacitance $unit]
    set c1_units [expr {$column * max(1, int(round($c1_target / $cu / $column)))}]
    set circuit [dict create a0 1e12 wt 1e18 cin 0.0 rsource $rsource rnoisy [expr {$rl + $rin}] \
        rfb $rfb rdac $rdac \
        c1 [expr {$c1_units * $cu}] c2 [expr {$c2_units * $cu}] rq 0.0 r2 0.0]
    set circuit [resistors_for $circuit $f0 $q]

    for {set pass 0} {$pass < 2} {incr pass} {
        set requirements [opamp_requirements $spec $circuit $f0]
        lassign [::warpipe::opamp::design $spec $requirements] opamp opamp_predictions
        dict set circuit a0 [expr {10 ** ([dict get $opamp_predictions dc_gain_db] / 20.0)}]
        dict set circuit wt [expr {2 * $pi * [dict get $opamp_predictions ugf_mhz] * 1e6}]
        dict set circuit cin [expr {[dict get $opamp_predictions input_pf] * 1e-12}]
        lassign [predistort $circuit $f0 $q] circuit design_f0 design_q
    }

    # unit strip and compositions, the DAC unit's strips short by the
    # nominal resistance of its switch
    set switch [::warpipe::stage::switch_design $spec $ru]
    set values [dict create rin $rin rl $rl rfb $rfb ru $ru \
        rq [dict get $circuit rq] r2 [dict get $circuit r2]]
    set counts [dict create rin 2 rl 2 rfb 2 ru [expr {2 * $units}] rq 2 r2 2]
    set tolerances [dict create \
        rin [dict get $plan ratio_tolerance] rl [dict get $plan lattice_tolerance] \
        rfb [dict get $plan gain_tolerance] ru [dict get $plan dac_tolerance] \
        rq [dict get $plan filter_tolerance] r2 [dict get $plan filter_tolerance]]
    set model [kit_mismatch [dict get $spec kit]]
    set path [dict create source $rs roles {rl rin} follows {rfb ru} offsets [list ru [dict get $switch nominal]]]
    set strip [choose_unit $values $counts [sigma_targets $units] $tolerances $model $path]
    set realised {}
    dict for {role composition} [dict get $strip compositions] {
        dict set realised $role [expr {[dict get $strip unit_ohm] * [composed [dict get $composition segments]]}]
    }

    # the modelled filter as built
    set built $circuit
    dict set built rsource [expr {$rs + [dict get $realised rl] + [dict get $realised rin]}]
    dict set built rnoisy [expr {[dict get $realised rl] + [dict get $realised rin]}]
    dict set built rfb [dict get $realised rfb]
    dict set built rdac [expr {([dict get $realised ru] + [dict get $switch nominal]) / $units}]
    dict set built rq [dict get $realised rq]
    dict set built r2 [dict get $realised r2]
    set modelled [response $built $f0]

    set sigma [dict map {role composition} [dict get $strip compositions] {dict get $composition sigma}]
    set path_sigma [expr {hypot([dict get $realised rl] * [dict get $sigma rl],
        [dict get $realised rin] * [dict get $sigma rin]) / [dict get $built rsource]}]
    set gain_3sigma [expr {3 * sqrt(([dict get $sigma rfb] ** 2 + $path_sigma ** 2) / 2)}]
    set dac_sigma [expr {sqrt(([dict get $sigma ru] ** 2 / $units + $path_sigma ** 2) / 2)}]

    set predictions [dict create \
        dc_gain [dict get $modelled gain] f0_mhz [expr {[dict get $modelled f0] / 1e6}] \
        q [dict get $modelled q] f3db_mhz [expr {[dict get $modelled f3db] / 1e6}] \
        peaking_db [dict get $modelled peaking_db] \
        design_f0_mhz [expr {$design_f0 / 1e6}] design_q $design_q \
        opamp_ugf_mhz [dict get $requirements ugf_mhz] \
        opamp_load_kohm [dict get $requirements load_kohm] \
        opamp_load_pf [dict get $requirements load_pf] \
        noise_uvrms [noise $built [dict get $opamp noise_model]] \
        gain_3sigma_pct [expr {100 * $gain_3sigma}] dac_sigma_pct [expr {100 * $dac_sigma}] \
        unit_um [dict get $strip l] resistor_area_um2 [dict get $strip area]]
    # the bench's lattice arm and DAC resistors drift as the strips do,
    # whose heads have no temperature coefficient
    set body [expr {1 - [dict get $::warpipe::opamp::resistors [dict get $strip model] heads]
        / [dict get $strip unit_ohm]}]
    set sizes [dict create unit $unit c1_units $c1_units c2_units $c2_units strip $strip \
        requirements $requirements circuit $built ru_target $ru switch $switch \
        strip_tc1 [expr {$body * [dict get $model tc1]}] strip_tc2 [expr {$body * [dict get $model tc2]}]]
    list $sizes $predictions $opamp $opamp_predictions
}

# Input-referred noise density at f, differential. Each side's resistors
# add 4kT/R into their node, R_L and R_in stand in series with the
# source, and each op-amp's input noise density is split between its two
# inputs.
proc ::warpipe::filter::input_density {circuit f opamp_density} {
    set four_kt [expr {4 * 1.380649e-23 * 300.15}]
    dict with circuit {}
    set signal [cabs [solve $circuit $f]]
    set output [expr {$four_kt * $rnoisy * $signal ** 2
        + $four_kt * (1.0 / $rfb + 1.0 / $rdac + 1.0 / $rq) * [cabs [solve $circuit $f 0.0 1.0]] ** 2
        + $four_kt / $r2 * [cabs [solve $circuit $f 0.0 0.0 1.0]] ** 2
        + $opamp_density / 2 * [cabs [solve $circuit $f 0.0 0.0 0.0 1.0]] ** 2
        + $opamp_density / 2 * [cabs [solve $circuit $f 0.0 0.0 0.0 0.0 1.0]] ** 2}]
    expr {2 * $output / $signal ** 2}
}

# Input-referred noise from 1 kHz to 10 MHz, with the op-amp's thermal and
# flicker noise from its noise model.
proc ::warpipe::filter::noise {circuit opamp_model} {
    set points 400
    set total 0.0
    set previous ""
    for {set i 0} {$i <= $points} {incr i} {
        set f [expr {1e3 * 1e4 ** (double($i) / $points)}]
        set density [input_density $circuit $f [::warpipe::opamp::noise_density $opamp_model $f]]
        if {$previous ne ""} {
            lassign $previous f_before density_before
            set total [expr {$total + ($f - $f_before) * ($density + $density_before) / 2}]
        }
        set previous [list $f $density]
    }
    expr {sqrt($total) * 1e6}
}

# Unit strips of composed resistors, each given as its name and its two
# end nodes, in series segments of n groups of k strips in parallel.
proc ::warpipe::filter::composed_strips {geometry segments role ends} {
    set series 0
    foreach segment $segments {
        incr series [lindex $segment 0]
    }
    set list {}
    foreach {name from to} $ends {
        set node $from
        set joined 0
        set index 0
        foreach segment $segments {
            lassign $segment n k
            for {set i 0} {$i < $n} {incr i} {
                incr joined
                set next [expr {$joined == $series ? $to : "${name}_n$joined"}]
                for {set j 0} {$j < $k} {incr j} {
                    incr index
                    lappend list [dict merge $geometry [dict create name ${name}_$index \
                        pins [list p $node m $next b vss] role $role resistor $name]]
                }
                set node $next
            }
        }
    }
    return $list
}

# device list of the residue filter: the two op-amps and the bias cell as
# instances, each composed resistor as unit strips, each capacitor as unit
# squares, and the dummies of both arrays
proc ::warpipe::filter::devices {sizes} {
    variable plan
    set list [list \
        [dict create model opamp name xa1 role first \
            pins {vdd vdd vss vss inp sump inn sumn outp o1p outn o1n vcm vcm ibias ib1}] \
        [dict create model opamp name xa2 role second \
            pins {vdd vdd vss vss inp s2p inn s2n outp outp outn outn vcm vcm ibias ib2}] \
        [dict create model bias name xbias role bias \
            pins {vdd vdd vss vss ibias ibias ib1 ib1 ib2 ib2}]]

    set strip [dict get $sizes strip]
    set geometry [dict create model [dict get $strip model] w [dict get $strip w] \
        l [dict get $strip l] mult 1]
    foreach {role ends} {
        rin {rin_p inp sumn   rin_n inn sump}
        rfb {rfb_p outp sump  rfb_n outn sumn}
        rq  {rq_p o1p sumn    rq_n o1n sump}
        r2  {r2_p o1p s2n     r2_n o1n s2p}
    } {
        lappend list {*}[composed_strips $geometry [dict get $strip compositions $role segments] $role $ends]
    }
    for {set i 1} {$i <= 2 * [dict get $plan resistor_lines]} {incr i} {
        lappend list [dict merge $geometry [dict create name rdummy_$i \
            pins {p vss m vss b vss} role dummy]]
    }

    set unit [dict merge [dict create model cap_mim_m3_1] [dict get $sizes unit]]
    foreach {role name top bottom count} [list \
        c1 c1_p sumn o1p [dict get $sizes c1_units] \
        c1 c1_n sump o1n [dict get $sizes c1_units] \
        c2 c2_p s2n outp [dict get $sizes c2_units] \
        c2 c2_n s2p outn [dict get $sizes c2_units]] {
        for {set i 1} {$i <= $count} {incr i} {
            lappend list [dict merge $unit [dict create name ${name}_$i \
                pins [list c0 $top c1 $bottom] role $role capacitor $name]]
        }
    }
    for {set i 1} {$i <= [dict get $plan capacitor_dummies]} {incr i} {
        lappend list [dict merge $unit [dict create name cdummy_$i pins {c0 vss c1 vss} role dummy]]
    }
    return $list
}

proc ::warpipe::filter::print_predictions {predictions} {
    set units {dc_gain V/V f0_mhz MHz q "" f3db_mhz MHz peaking_db dB design_f0_mhz MHz
        design_q "" opamp_ugf_mhz MHz opamp_load_kohm kohm opamp_load_pf pF noise_uvrms uVrms
        gain_3sigma_pct % dac_sigma_pct % unit_um um resistor_area_um2 um2}
    puts "residue_filter predictions at tt, 27 C:"
    dict for {key value} $predictions {
        puts [format "  %-18s %8.4g %s" $key $value [dict get $units $key]]
    }
}

# sizes of the DAC unit and lattice arm in unit strips, for the later cells
proc ::warpipe::filter::print_strips {sizes} {
    set strip [dict get $sizes strip]
    puts [format "unit strip: %s, %.2f x %.2f um, %.1f ohm, sigma %.2f %%" [dict get $strip model] \
        [dict get $strip w] [dict get $strip l] [dict get $strip unit_ohm] \
        [expr {100 * [dict get $strip strip_sigma]}]]
    dict for {role composition} [dict get $strip compositions] {
        set parts {}
        foreach segment [dict get $composition segments] {
            lassign $segment n k
            lappend parts [expr {$k == 1 ? "$n in series" : "$n x ($k in parallel)"}]
        }
        puts [format "  %-4s %-36s %4d strips, error %+.3f %%, sigma %.3f %%" $role [join $parts " + "] \
            [dict get $composition strips] [expr {100 * [dict get $composition error]}] \
            [expr {100 * [dict get $composition sigma]}]]
    }
}

# the bench's test equipment, from the specification and the sizing
proc ::warpipe::filter::bench_parameters {spec sizes} {
    set strip [dict get $sizes strip]
    set ru [expr {[dict get $strip unit_ohm] * [composed [dict get $strip compositions ru segments]]
        + [dict get $sizes switch nominal]}]
    set rin [expr {[dict get $strip unit_ohm] * [composed [dict get $strip compositions rin segments]]}]
    set rl [expr {[dict get $strip unit_ohm] * [composed [dict get $strip compositions rl segments]]}]
    set requirements [dict get $sizes requirements]
    set text "* generated by bin/warpipe size, do not edit\n"
    foreach {name value} [list \
        source_ohm [dict get $spec source_ohm] \
        lattice_ohm $rl \
        input_ohm $rin \
        dac_unit_ohm $ru \
        dac_units [expr {2 ** [dict get $spec flash_bits] - 1}] \
        load_pf [dict get $spec load_pf] \
        strip_tc1 [dict get $sizes strip_tc1] \
        strip_tc2 [dict get $sizes strip_tc2] \
        vrefp [dict get $spec vrefp] \
        vrefn [dict get $spec vrefn] \
        vcm [dict get $spec vcm] \
        lsb_v [expr {[dict get $spec full_scale_vppd] / 2.0 ** [dict get $spec flash_bits]}] \
        opamp_load_ohm [expr {[dict get $requirements load_kohm] * 1e3}] \
        opamp_load_f [expr {[dict get $requirements load_pf] * 1e-12}]] {
        append text [format ".param %s=%.6g\n" $name $value]
    }
    return $text
}
