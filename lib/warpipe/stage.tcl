namespace eval ::warpipe::stage {
    variable lattice_ports {vss inp inn outp outn}
    variable switch_ports {vdd vss vrefp vrefn in out}

    # design choices that the sizing starts from
    variable plan {
        latch_dac_ns        0.5
        preamplifier_lag_ns 0.6
        residue_mhz         2.3
        lattice_units       8
        lattice_rows        2
        switch_share        0.0025
        switch_limit        0.005
        switch_l            0.15
        switch_finger_um    5
        switch_probe_w      5
        switch_probe_mv     1
        switch_steps        6
        dac_lines           5
        delay_steps         80
        strip_wiring_ff     1.2
    }
}

proc ::warpipe::stage::fail {role text} {
    return -code error -errorcode [list WARPIPE SIZE $role] "sizing: $text"
}

proc ::warpipe::stage::units {spec} {
    expr {2 ** [dict get $spec flash_bits] - 1}
}

proc ::warpipe::stage::drive_ports {units} {
    set ports {}
    for {set k 1} {$k <= $units} {incr k} {
        lappend ports q$k
    }
    for {set k 1} {$k <= $units} {incr k} {
        lappend ports qb$k
    }
    return $ports
}

proc ::warpipe::stage::dac_ports {units} {
    concat {vdd vss vrefp vrefn sump sumn} [drive_ports $units]
}

proc ::warpipe::stage::stage_ports {units} {
    concat {vdd vss inp inn vrefp vrefn vcm ibias outp outn} [drive_ports $units]
}

# The symmetric lattice's half circuit, the source through rs into the
# input pin a, R_L from a to the output x, C_L from the other input (-a)
# to x, and x loaded by R_in into an ideal virtual ground, all lumped.
# Returns v_x over the source voltage.
proc ::warpipe::stage::lattice_response {lattice f} {
    dict with lattice {}
    set w [expr {2 * 3.141592653589793 * $f}]
    set gl [expr {1.0 / $rl}]
    set b [expr {$w * $cl}]
    # [a11 a12; a21 a22] [va; vx] = [1/rs; 0]
    set a11 [list [expr {1.0 / $rs + $gl}] $b]
    set a12 [list [expr {-$gl}] $b]
    set a21 [list $gl [expr {-$b}]]
    set a22 [list [expr {-$gl - 1.0 / $rin}] [expr {-$b}]]
    set det [csub [cmul $a11 $a22] [cmul $a12 $a21]]
    cdiv [cmul [list [expr {-1.0 / $rs}] 0.0] $a21] $det
}

foreach name {cadd csub cmul cdiv cabs} {
    interp alias {} ::warpipe::stage::$name {} ::warpipe::filter::$name
}
unset name

# ABCD matrix of a composed resistor of unit strips at f, each strip as the
# kit models it, its resistance between halves of its substrate capacitance
proc ::warpipe::stage::chain {strip segments f} {
    set w [expr {2 * 3.141592653589793 * $f}]
    set r [dict get $strip unit_ohm]
    set c [dict get $strip unit_f]
    set matrix {{1.0 0.0} {0.0 0.0} {0.0 0.0} {1.0 0.0}}
    foreach segment $segments {
        lassign $segment n k
        set half [list 0.0 [expr {$w * $k * $c / 2}]]
        set series [list [expr {$r / $k}] 0.0]
        for {set i 0} {$i < $n} {incr i} {
            foreach step [list [list shunt $half] [list series $series] [list shunt $half]] {
                lassign $step kind value
                lassign $matrix a b cc d
                if {$kind eq "series"} {
                    set matrix [list $a [cadd [cmul $a $value] $b] $cc [cadd [cmul $cc $value] $d]]
                } else {
                    set matrix [list [cadd $a [cmul $b $value]] $b [cadd $cc [cmul $d $value]] $d]
                }
            }
        }
    }
    return $matrix
}

# Current into an ideal virtual ground per volt of the source, through the
# lattice and the R_in strips. Half circuit as lattice_response, with R_L
# and R_in as strip chains in Y parameters and C_L lumped, or R_in a plain
# resistor where the path holds rin_lumped, as in the lattice's own bench.
proc ::warpipe::stage::input_current {path f} {
    dict with path {}
    set w [expr {2 * 3.141592653589793 * $f}]
    lassign [chain $strip $rl_segments $f] a b cc d
    set y11 [cdiv $d $b]
    set y12 [cdiv {-1.0 0.0} $b]
    set y22 [cdiv $a $b]
    if {[dict exists $path rin_lumped]} {
        set ib [list $rin 0.0]
        set load [list [expr {1.0 / $rin}] 0.0]
    } else {
        lassign [chain $strip $rin_segments $f] ia ib ic id
        set load [cdiv $id $ib]
    }
    set sc [list 0.0 [expr {$w * $cl}]]
    # node a: (vs - va) / rs = y11 va + y12 vx + sC (va + vx)
    # node x: -(y12 va + y22 vx) - sC (va + vx) - load vx = 0
    set a11 [cadd [cadd [list [expr {1.0 / $rs}] 0.0] $y11] $sc]
    set a12 [cadd $y12 $sc]
    set a21 [cadd $y12 $sc]
    set a22 [cadd [cadd $y22 $sc] $load]
    set det [csub [cmul $a11 $a22] [cmul $a12 $a21]]
    set vx [cdiv [cmul [list [expr {-1.0 / $rs}] 0.0] $a21] $det]
    cdiv $vx $ib
}

# current of one DAC unit into an ideal virtual ground per volt of its
# reference, through the switch's resistance and the R_u strips
proc ::warpipe::stage::unit_current {path f} {
    dict with path {}
    lassign [chain $strip $ru_segments $f] a b cc d
    cdiv {1.0 0.0} [cadd $b [cmul [list $switch_ohm 0.0] $d]]
}

# group delay in seconds at f (1 +/- 1e-4) of a response given as a command
# prefix that takes the frequency
proc ::warpipe::stage::delay_of {response f} {
    set step [expr {1e-4 * $f}]
    set low [{*}$response [expr {$f - $step}]]
    set high [{*}$response [expr {$f + $step}]]
    set turn [expr {atan2([lindex $high 1], [lindex $high 0]) - atan2([lindex $low 1], [lindex $low 0])}]
    set pi 3.141592653589793
    while {$turn > $pi} {
        set turn [expr {$turn - 2 * $pi}]
    }
    while {$turn < -$pi} {
        set turn [expr {$turn + 2 * $pi}]
    }
    expr {-$turn / (2 * $pi * 2 * $step)}
}

proc ::warpipe::stage::group_delay {lattice f} {
    delay_of [list ::warpipe::stage::lattice_response $lattice] $f
}

# The lead of the input path over one DAC unit at f: the delay from the
# source to the current into the virtual ground less that from a reference
# through the switch and R_u.
proc ::warpipe::stage::path_lead {path f} {
    expr {[delay_of [list ::warpipe::stage::input_current $path] $f]
        - [delay_of [list ::warpipe::stage::unit_current $path] $f]}
}

# C_L for a lead of tau at f, by bisection between no capacitance and ten
# times tau over R_L
proc ::warpipe::stage::lattice_capacitor {path tau f} {
    variable plan
    set low 0.0
    set high [expr {10.0 * $tau / [dict get $path rl]}]
    dict set path cl $high
    if {[path_lead $path $f] < $tau} {
        fail lattice [format "no lattice capacitor gives %.3g ns at %.3g MHz" [expr {$tau * 1e9}] [expr {$f / 1e6}]]
    }
    for {set i 0} {$i < [dict get $plan delay_steps]} {incr i} {
        set middle [expr {($low + $high) / 2}]
        dict set path cl $middle
        if {[path_lead $path $f] < $tau} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {($low + $high) / 2}
}

# Resistance of one switch device per micron of width at a corner, from a
# probe of the kit's models: the nfet with its gate at vdd and its source
# at vrefn, the pfet with its gate at 0 V, its source at vrefp and its
# well at vdd, each with probe_mv across it.
proc ::warpipe::stage::switch_probe {spec corner w nf} {
    variable plan
    lassign $corner name process vdd temp
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail switch "PDK_ROOT is not set, so the DAC switch cannot be probed"
    }
    # The kit's library section for a corner also reads its legacy discrete
    # models, which take seconds to parse, so the probe includes only the
    # continuous models of the MOS devices and the parameters they use.
    set folder [file join $::env(PDK_ROOT) [dict get $spec kit] libs.tech combined continuous]
    set models {}
    foreach file [list parameters_fet_$process.spice parameters_res_nom.spice parameters_cap_nom.spice \
            models_global.spice models_fet.spice] {
        set path [file join $folder $file]
        if {![file readable $path]} {
            fail switch "kit model file $path is missing"
        }
        lappend models ".include $path"
    }
    set ngspice [auto_execok ngspice]
    if {$ngspice eq ""} {
        fail switch "ngspice is not on the path"
    }
    set l [dict get $plan switch_l]
    # diffusion areas and contact squares as the kit's schematic symbols
    # give them, whose source and drain squares add to the resistance
    set diffusion [join {
        "ad='int((nf+1)/2) * W/nf * 0.29'" "as='int((nf+2)/2) * W/nf * 0.29'"
        "pd='2*int((nf+1)/2) * (W/nf + 0.29)'" "ps='2*int((nf+2)/2) * (W/nf + 0.29)'"
        "nrd='0.29 / W'" "nrs='0.29 / W'"}]
    set across [expr {[dict get $plan switch_probe_mv] * 1e-3}]
    set vrefp [dict get $spec vrefp]
    set vrefn [dict get $spec vrefn]
    set deck [join [list \
        "generated by bin/warpipe size, DAC switch resistance at $name" \
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1" \
        {*}$models ".temp $temp" \
        "vsupply vdd 0 $vdd" \
        "vsourcen sn 0 $vrefn" "vdrainn dn 0 [expr {$vrefn + $across}]" \
        "xn dn vdd sn 0 sky130_fd_pr__nfet_01v8 w=$w l=$l nf=$nf $diffusion" \
        "vsourcep sp 0 $vrefp" "vdrainp dp 0 [expr {$vrefp - $across}]" \
        "xp dp 0 sp vdd sky130_fd_pr__pfet_01v8 w=$w l=$l nf=$nf $diffusion" \
        .control "set num_threads=1" op \
        "let nfet = $w * $across / abs(i(vdrainn))" \
        "let pfet = $w * $across / abs(i(vdrainp))" \
        "print nfet pfet" quit .endc .end] \n]
    set work [file join [::warpipe::spec::build_dir] size switch]
    file mkdir $work
    set path [file join $work $name.spice]
    ::warpipe::files::write_all [list $path $deck\n]
    if {[catch {exec {*}$ngspice -b $path 2>@1} output]} {
        fail switch "ngspice failed on $path: [lindex [split $output \n] end]"
    }
    set result {}
    foreach device {nfet pfet} {
        if {![regexp -line "^$device = (\[-+0-9.eE\]+)\$" $output -> value]
                || ![string is double -strict $value] || !($value > 0)} {
            fail switch "ngspice printed no $device resistance for $path"
        }
        dict set result $device $value
    }
    return $result
}

# The DAC unit switch, an inverter from vrefp to vrefn. Both devices are
# sized for switch_share of R_u at the worse slow corner, against the limit
# of switch_limit there, and the mean of their tt resistances is taken off
# the unit's strips. The kit's models are binned by finger width, so each
# width is probed again as drawn, and widened until it meets the share.
proc ::warpipe::stage::switch_design {spec ru} {
    variable plan
    set corners [list \
        [list tt tt [dict get $spec vdd] 27] \
        [list ss_hot ss [dict get $spec vdd_min] [dict get $spec temp_max]] \
        [list ss_cold ss [dict get $spec vdd_min] [dict get $spec temp_min]]]
    set target [expr {[dict get $plan switch_share] * $ru}]
    set finger [dict get $plan switch_finger_um]
    set sizes {}
    set resistance {}
    foreach device {nfet pfet} model {nfet_01v8 pfet_01v8} {
        set w [dict get $plan switch_probe_w]
        set nf 1
        set drawn {}
        for {set step 0} {$step < [dict get $plan switch_steps]} {incr step} {
            set probes {}
            foreach corner $corners {
                dict set probes [lindex $corner 0] [dict get [switch_probe $spec $corner $w $nf] $device]
            }
            set worst [expr {max([dict get $probes ss_hot], [dict get $probes ss_cold])}]
            if {$drawn ne "" && $worst / $w <= $target} {
                break
            }
            set wanted [expr {max($worst / $target, $drawn eq "" ? 0 : $w + 0.01)}]
            set nf [expr {int(ceil($wanted / $finger))}]
            set w [expr {$nf * ceil(100.0 * $wanted / $nf) / 100.0}]
            set drawn [list $w $nf]
        }
        if {$step == [dict get $plan switch_steps]} {
            fail switch "the DAC $device switch does not settle in [dict get $plan switch_steps] probes"
        }
        dict set sizes $device [dict create model $model w [format %.2f $w] l [dict get $plan switch_l] nf $nf mult 1]
        foreach corner {tt ss_hot ss_cold} {
            dict set resistance $device $corner [expr {[dict get $probes $corner] / $w}]
        }
    }
    set nominal [expr {([dict get $resistance nfet tt] + [dict get $resistance pfet tt]) / 2}]
    foreach device {nfet pfet} {
        foreach corner {ss_hot ss_cold} {
            set r [dict get $resistance $device $corner]
            if {$r > [dict get $plan switch_limit] * $ru} {
                fail switch [format "the DAC %s switch has %.0f ohm at %s, above %.2f %% of R_u" \
                    $device $r $corner [expr {100 * [dict get $plan switch_limit]}]]
            }
        }
    }
    dict create sizes $sizes resistance $resistance nominal $nominal
}


# Lattice sizes for the delay that the DAC path adds to one unit's own:
# the current of the input path into the virtual ground must lag the
# source by T/2 + t_d + the preamplifier lag more than a unit's current
# lags its reference at the residue frequency. The R_u strips' substrate
# capacitance delays a unit by some 2.4 ns, so the lattice makes up that
# too.
proc ::warpipe::stage::lattice_design {spec path} {
    variable plan
    set period [expr {1e-6 / [dict get $spec f_clk_mhz]}]
    set tau [expr {$period / 2 + ([dict get $plan latch_dac_ns] + [dict get $plan preamplifier_lag_ns]) * 1e-9}]
    set f [expr {[dict get $plan residue_mhz] * 1e6}]
    set cl [lattice_capacitor $path $tau $f]
    set units [dict get $plan lattice_units]
    # a finer grid than the filter's units, because the delay follows C_L
    set unit [::warpipe::opamp::capacitor [expr {$cl / $units}] 0.02]
    dict set path cl [expr {$units * [::warpipe::opamp::capacitance $unit]}]
    set lattice [dict create rs [dict get $path rs] rl [dict get $path rl] rin [dict get $path rin] \
        cl [dict get $path cl]]
    dict create tau $tau frequency $f unit $unit units $units lattice $lattice path $path \
        predictions [dict create \
            target_ns [expr {$tau * 1e9}] \
            c_l_pf [expr {[dict get $lattice cl] * 1e12}] \
            dc_gain [lindex [lattice_response $lattice 0.0] 0] \
            delay_dc_ns [expr {[group_delay $lattice 1e3] * 1e9}] \
            delay_ns [expr {[delay_of [list ::warpipe::stage::input_current \
                [dict replace $path rin_lumped 1]] $f] * 1e9}] \
            input_delay_ns [expr {[delay_of [list ::warpipe::stage::input_current $path] $f] * 1e9}] \
            unit_delay_ns [expr {[delay_of [list ::warpipe::stage::unit_current $path] $f] * 1e9}] \
            lead_ns [expr {[path_lead $path $f] * 1e9}]]
}

# the stage's response as the filter's times the lattice's against its DC
# value, and its -3 dB frequency by bisection on a 1 % grid
proc ::warpipe::stage::stage_f3db {circuit lattice} {
    set dc [expr {[::warpipe::filter::cabs [::warpipe::filter::solve $circuit 1e3]]
        * [::warpipe::filter::cabs [lattice_response $lattice 1e3]]}]
    set f 1e3
    while {$f < 1e10} {
        set next [expr {$f * 1.01}]
        set m [expr {[::warpipe::filter::cabs [::warpipe::filter::solve $circuit $next]]
            * [::warpipe::filter::cabs [lattice_response $lattice $next]] / $dc}]
        if {$m < sqrt(0.5)} {
            set low $f
            set high $next
            for {set i 0} {$i < 40} {incr i} {
                set mid [expr {sqrt($low * $high)}]
                set m [expr {[::warpipe::filter::cabs [::warpipe::filter::solve $circuit $mid]]
                    * [::warpipe::filter::cabs [lattice_response $lattice $mid]] / $dc}]
                if {$m >= sqrt(0.5)} {
                    set low $mid
                } else {
                    set high $mid
                }
            }
            return [expr {sqrt($low * $high)}]
        }
        set f $next
    }
    fail stage "the modelled stage does not fall 3 dB below 10 GHz"
}

# device lists

proc ::warpipe::stage::lattice_devices {filter lattice} {
    variable plan
    set strip [dict get $filter strip]
    set geometry [dict create model [dict get $strip model] w [dict get $strip w] \
        l [dict get $strip l] mult 1]
    set list [::warpipe::filter::composed_strips $geometry [dict get $strip compositions rl segments] \
        rl {rl_p inp outp rl_n inn outn}]
    lappend list [dict merge $geometry [dict create name rdummy_1 pins {p vss m vss b vss} role dummy]] \
        [dict merge $geometry [dict create name rdummy_2 pins {p vss m vss b vss} role dummy]]
    set unit [dict merge [dict create model cap_mim_m3_1] [dict get $lattice unit]]
    foreach {name top bottom} {cl_p outn inp cl_n outp inn} {
        for {set i 1} {$i <= [dict get $lattice units]} {incr i} {
            lappend list [dict merge $unit [dict create name ${name}_$i \
                pins [list c0 $top c1 $bottom] role cl capacitor $name]]
        }
    }
    for {set i 1} {$i <= 2 * [dict get $plan lattice_rows]} {incr i} {
        lappend list [dict merge $unit [dict create name cdummy_$i pins {c0 vss c1 vss} role dummy]]
    }
    return $list
}

proc ::warpipe::stage::switch_devices {switch} {
    list \
        [dict merge [dict get $switch sizes pfet] [dict create name mp pins {d out g in s vrefp b vdd} role switch]] \
        [dict merge [dict get $switch sizes nfet] [dict create name mn pins {d out g in s vrefn b vss} role switch]]
}

# Unit k on the sump side delivers vrefp while comparator k is on, so its
# switch takes qb_k; the unit on the sumn side takes q_k.
proc ::warpipe::stage::dac_devices {filter units} {
    variable plan
    set list {}
    for {set k 1} {$k <= $units} {incr k} {
        foreach side {p n} drive [list qb$k q$k] {
            lappend list [dict create model dac_switch name xu$side$k role switch \
                pins [list vdd vdd vss vss vrefp vrefp vrefn vrefn in $drive out u$side$k]]
        }
    }
    set strip [dict get $filter strip]
    set geometry [dict create model [dict get $strip model] w [dict get $strip w] \
        l [dict get $strip l] mult 1]
    for {set k 1} {$k <= $units} {incr k} {
        lappend list {*}[::warpipe::filter::composed_strips $geometry \
            [dict get $strip compositions ru segments] ru [list ru${k}_p up$k sump ru${k}_n un$k sumn]]
    }
    for {set i 1} {$i <= 2 * [dict get $plan dac_lines]} {incr i} {
        lappend list [dict merge $geometry [dict create name rdummy_$i pins {p vss m vss b vss} role dummy]]
    }
    return $list
}

proc ::warpipe::stage::stage_devices {units} {
    set drives {}
    foreach port [drive_ports $units] {
        lappend drives $port $port
    }
    list \
        [dict create model delay_lattice name xlattice role lattice \
            pins {vss vss inp inp inn inn outp latp outn latn}] \
        [dict create model residue_filter name xfilter role filter \
            pins {vdd vdd vss vss inp latp inn latn sump sump sumn sumn outp outp outn outn vcm vcm ibias ibias}] \
        [dict create model dac name xdac role dac \
            pins [concat {vdd vdd vss vss vrefp vrefp vrefn vrefn sump sump sumn sumn} $drives]]
}

# Substrate capacitance of one unit strip as the kit models it, poly over
# field oxide under the body and its heads, read from the kit's models.
proc ::warpipe::stage::strip_capacitance {spec strip} {
    set number {([-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?)}
    set values [::warpipe::filter::kit_values [dict get $spec kit] strip "the strip capacitance" [list \
        area_capacitance models_capacitors.spice "crpf_precision\\s*=\\s*$number" \
        head_length models_resistors.spice "cap_p2ps w = \\x7bweff\\x7d l = \\x7bl\\+$number\\x7d m = 0.5"]]
    # F per um^2 from the kit's 1e-12 scale of w l in um
    expr {[dict get $values area_capacitance] * 1e-12 * [dict get $strip w]
        * ([dict get $strip l] + [dict get $values head_length])}
}

# sizes and predictions of the lattice, the DAC and the stage
proc ::warpipe::stage::design {spec filter filter_predictions switch} {
    variable plan
    set strip [dict get $filter strip]
    set unit_ohm [dict get $strip unit_ohm]
    set rl [expr {$unit_ohm * [::warpipe::filter::composed [dict get $strip compositions rl segments]]}]
    set rin [expr {$unit_ohm * [::warpipe::filter::composed [dict get $strip compositions rin segments]]}]
    set ru [expr {$unit_ohm * [::warpipe::filter::composed [dict get $strip compositions ru segments]]}]
    # Each strip carries the kit's substrate capacitance and strip_wiring_ff
    # of the layout's head bars and neighbours, fitted to the lead of the
    # extracted stage of commit c984795 at tt, which came 0.79 ns short of
    # the model with the kit's capacitance alone. The DAC's extraction holds
    # 1.65 fF on each node between strips, 0.56 fF of it to the neighbours.
    set circuit [dict get $filter circuit]
    set path [dict create rs [dict get $spec source_ohm] rl $rl rin $rin cl 0.0 \
        strip [dict create unit_ohm $unit_ohm \
            unit_f [expr {[strip_capacitance $spec $strip] + [dict get $plan strip_wiring_ff] * 1e-15}]] \
        rl_segments [dict get $strip compositions rl segments] \
        rin_segments [dict get $strip compositions rin segments] \
        ru_segments [dict get $strip compositions ru segments] \
        switch_ohm [dict get $switch nominal]]
    set lattice [lattice_design $spec $path]
    set r_u [dict get $filter ru_target]
    set predictions [dict create lattice [dict get $lattice predictions] \
        dac [dict create \
            r_u_kohm [expr {$r_u / 1e3}] \
            strips_kohm [expr {$ru / 1e3}] \
            switch_tt_ohm [dict get $switch nominal] \
            nfet_tt_pct [expr {100 * [dict get $switch resistance nfet tt] / $r_u}] \
            pfet_tt_pct [expr {100 * [dict get $switch resistance pfet tt] / $r_u}] \
            nfet_ss_hot_pct [expr {100 * [dict get $switch resistance nfet ss_hot] / $r_u}] \
            nfet_ss_cold_pct [expr {100 * [dict get $switch resistance nfet ss_cold] / $r_u}] \
            pfet_ss_hot_pct [expr {100 * [dict get $switch resistance pfet ss_hot] / $r_u}] \
            pfet_ss_cold_pct [expr {100 * [dict get $switch resistance pfet ss_cold] / $r_u}]] \
        stage [dict create \
            dc_gain [expr {[dict get $filter_predictions dc_gain]}] \
            f3db_mhz [expr {[stage_f3db $circuit [dict get $lattice lattice]] / 1e6}] \
            noise_uvrms [dict get $filter_predictions noise_uvrms]]]
    list $lattice $predictions
}

proc ::warpipe::stage::print_predictions {predictions} {
    variable plan
    set units {target_ns ns c_l_pf pF dc_gain V/V delay_dc_ns ns delay_ns ns input_delay_ns ns
        unit_delay_ns ns lead_ns ns r_u_kohm kohm
        strips_kohm kohm switch_tt_ohm ohm nfet_tt_pct % pfet_tt_pct % nfet_ss_hot_pct % nfet_ss_cold_pct % pfet_ss_hot_pct %
        pfet_ss_cold_pct % f3db_mhz MHz noise_uvrms uVrms}
    puts [format "delay_lattice predictions at tt, 27 C (t_d and preamplifier lag provisional, %.2f ns):" \
        [expr {[dict get $plan latch_dac_ns] + [dict get $plan preamplifier_lag_ns]}]]
    foreach cell {lattice dac stage} title {"" "dac predictions:" "stage1 predictions at tt, 27 C:"} {
        if {$title ne ""} {
            puts $title
        }
        dict for {key value} [dict get $predictions $cell] {
            puts [format "  %-18s %8.4g %s" $key $value [dict get $units $key]]
        }
    }
}

proc ::warpipe::stage::bench_parameters {lattice} {
    set text ""
    foreach {name value} [list \
        delay_target_ns [expr {[dict get $lattice tau] * 1e9}] \
        lattice_alone_ns [dict get $lattice predictions delay_ns] \
        residue_mhz [expr {[dict get $lattice frequency] / 1e6}]] {
        append text [format ".param %s=%.6g\n" $name $value]
    }
    return $text
}
