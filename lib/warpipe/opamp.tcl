namespace eval ::warpipe::opamp {
    variable ports {vdd vss inp inn outp outn vcm ibias}
}

# device list of the op-amp from its sizes
proc ::warpipe::opamp::devices {z} {
    set n nfet_01v8
    set p pfet_01v8
    set r res_high_po_0p35
    set c cap_mim_m3_1
    set list {}
    foreach {name model pins key role} [list \
        mb  $n {d ibias g ibias s vss b vss}   bias   bias \
        mt  $n {d tail g ibias s vss b vss}    tail   bias \
        m1  $n {d c1p g inp s tail b vss}      pair   pair \
        m2  $n {d c1n g inn s tail b vss}      pair   pair \
        md1 $n {d vss g vss s vss b vss}       dummy  dummy \
        md2 $n {d vss g vss s vss b vss}       dummy  dummy \
        mc1 $n {d x1p g casc s c1p b vss}      cascode first \
        mc2 $n {d x1n g casc s c1n b vss}      cascode first \
        m3  $p {d x1p g cmfb1 s vdd b vdd}     load   first \
        m4  $p {d x1n g cmfb1 s vdd b vdd}     load   first \
        md3 $p {d vdd g vdd s vdd b vdd}       load_dummy dummy \
        md4 $p {d vdd g vdd s vdd b vdd}       load_dummy dummy \
        m5  $p {d outp g x1p s vdd b vdd}      driver second \
        m6  $p {d outn g x1n s vdd b vdd}      driver second \
        md5 $p {d vdd g vdd s vdd b vdd}       driver_dummy dummy \
        md6 $p {d vdd g vdd s vdd b vdd}       driver_dummy dummy \
        m7  $n {d outp g cmfb2 s vss b vss}    sink   second \
        m8  $n {d outn g cmfb2 s vss b vss}    sink   second \
        m9  $n {d e1 g cms s etail b vss}      cmpair cmfb \
        m10 $n {d vdd g vcm s etail b vss}     cmpair cmfb \
        m11 $n {d etail g ibias s vss b vss}   cmtail cmfb \
        m12 $p {d e1 g e1 s vdd b vdd}         cmload cmfb \
        m13 $p {d cmfb2 g e1 s vdd b vdd}      cmload cmfb \
        m14 $n {d cmfb2 g cmfb2 s vss b vss}   cmdiode cmfb \
        mr3 $p {d rd g rd s vdd b vdd}         replica_load replica \
        mrp $p {d casc g rd s vdd b vdd}       replica_load replica \
        mrc $n {d casc g casc s ra b vss}      replica_cascode replica \
        mrs $n {d ra g ibias s vss b vss}      replica_sink replica \
    ] {
        lappend list [dict merge [dict create model $model] [dict get $z $key] \
            [dict create name $name pins $pins role $role]]
    }
    foreach {name model pins key role} [list \
        rr  $r {p rd m ra b vss}         rreplica  replica \
        r1  $r {p x1p m cmfb1 b vss}     rsense1   first \
        r2  $r {p x1n m cmfb1 b vss}     rsense1   first \
        r3  $r {p zp m x1p b vss}        rzero     second \
        r4  $r {p zn m x1n b vss}        rzero     second \
        r5  $r {p outp m cms b vss}      rsense2   cmfb \
        r6  $r {p outn m cms b vss}      rsense2   cmfb \
        c1  $c {c0 zp c1 outp}           cmiller   second \
        c2  $c {c0 zn c1 outn}           cmiller   second \
        c3  $c {c0 cmfb1 c1 x1p}         csense1   first \
        c4  $c {c0 cmfb1 c1 x1n}         csense1   first \
        c5  $c {c0 cms c1 outp}          csense2   cmfb \
        c6  $c {c0 cms c1 outn}          csense2   cmfb \
    ] {
        lappend list [dict merge [dict create model $model] [dict get $z $key] \
            [dict create name $name pins $pins role $role]]
    }
    return $list
}

# design choices that the sizing starts from
namespace eval ::warpipe::opamp {
    variable plan {
        tail_ratio      6.5
        pair_l          0.25
        pair_gm_id      19
        cascode_l       0.25
        cascode_gm_id   18.7
        load_l          0.38
        load_gm_id      9
        driver_l        0.38
        drain_pf_per_um 0.0008
        sink_l          1
        sink_gm_id      10
        mirror_l        1
        mirror_gm_id    15.9
        cmfb_ratio      1.25
        cmfb_l          0.5
        cmfb_gm_id      15.7
        cmfb_load_gm_id 9.6
        ugf_margin      1.38
        pole_ratio      1.25
        zero_ratio      0.7
        output_pf       0.06
        x1_extra_pf     0.08
        cascode_vds     0.15
        replica_ua      6
        drive_share     0.9
        rsense1_kohm    300
        rsense2_kohm    150
        csense1_pf      0.03
        csense2_pf      0.02
        finger_um       5
    }

    # res_high_po at tt and 27 C, read off ngspice: ohm per um of length and
    # the two contact heads together
    variable resistors {
        res_high_po_0p35 {w 0.35 per_um 995.6 heads 962}
        res_high_po_1p41 {w 1.41 per_um 230.0 heads 278}
    }

    # threshold mismatch of a device pair, V um, fitted to the offset bench
    # over 30 mismatch samples of the op-amp schematic at tt, with the pair's
    # and the loads' gate areas varied one at a time
    variable avt {nfet_01v8 6.8e-3 pfet_01v8 7.8e-3}

    # shortest res_high_po strip that is clean in Magic's DRC
    variable shortest_resistor 0.51

    # cap_mim_m3_1 at tt, read off ngspice: F per um2 and per um of edge
    variable mim {area 2.0e-15 edge 0.151e-15}

    # Flicker noise referred to the gate: density at 1 kHz times the gate
    # area, V^2 um^2 / Hz, and the slope of its fall with frequency, read off
    # ngspice .noise at tt of the pair device (28.38/0.25, 60 uA) and the
    # load (16.88/0.38, 67 uA) as sized at commit 17ee8a3, with
    # scripts/flicker_noise.tcl.
    variable flicker {
        nfet_01v8 {area 5.43e-13 slope 0.84}
        pfet_01v8 {area 1.13e-13 slope 0.99}
    }
}

proc ::warpipe::opamp::lookup {device l column by value} {
    ::warpipe::gmid::lookup $device $l $column by $by $value
}

proc ::warpipe::opamp::round_to {value step} {
    expr {[format %.3f [expr {max($step, $step * round(double($value) / $step))}]] + 0}
}

# a MOS of total width w in fingers of at most finger_um
proc ::warpipe::opamp::mos {w l {even 0}} {
    variable plan
    set w [round_to $w 0.1]
    set nf [expr {int(ceil($w / [dict get $plan finger_um]))}]
    if {$even && $nf % 2} {
        incr nf
    }
    set w [round_to [expr {$nf * [round_to [expr {$w / $nf}] 0.01]}] 0.01]
    dict create w $w l $l nf $nf mult 1
}

# A resistor shorter than the shortest DRC-clean strip is refused rather
# than lengthened, because a longer one would move the pole or zero it sets.
proc ::warpipe::opamp::resistor {role model ohms} {
    variable resistors
    variable shortest_resistor
    set r [dict get $resistors $model]
    set l [round_to [expr {($ohms - [dict get $r heads]) / [dict get $r per_um]}] 0.01]
    if {$l < $shortest_resistor} {
        return -code error -errorcode [list WARPIPE SIZE $role] [format \
            "sizing: %s needs %.0f ohm, which is %.2f um of %s, below the shortest strip of %.2f um" \
            $role $ohms $l $model $shortest_resistor]
    }
    dict create model $model w [dict get $r w] l $l mult 1
}

proc ::warpipe::opamp::resistance {device} {
    variable resistors
    set r [dict get $resistors [dict get $device model]]
    expr {[dict get $r heads] + [dict get $r per_um] * [dict get $device l]}
}

proc ::warpipe::opamp::capacitor {farads {grid 0.1}} {
    variable mim
    set a [dict get $mim area]
    set e [dict get $mim edge]
    # square side from a s^2 + 4 e s = C
    set side [expr {(-4 * $e + sqrt(16 * $e * $e + 4 * $a * $farads)) / (2 * $a)}]
    set side [round_to $side $grid]
    dict create w $side l $side mult 1
}

# one finger of a device, for its dummies
proc ::warpipe::opamp::finger {device} {
    dict create w [round_to [expr {[dict get $device w] / [dict get $device nf]}] 0.01] \
        l [dict get $device l] nf 1 mult 1
}

proc ::warpipe::opamp::capacitance {device} {
    variable mim
    set w [dict get $device w]
    set l [dict get $device l]
    expr {[dict get $mim area] * $w * $l + [dict get $mim edge] * 2 * ($w + $l)}
}

# Sizes and predictions from the specification, the gm/ID tables and the
# requirements that the residue filter sets: unity-gain frequency, and the
# least load resistance and largest load capacitance of either position.
proc ::warpipe::opamp::design {spec requirements} {
    variable plan
    variable flicker
    variable avt
    dict with plan {}
    set nfet_avt [dict get $avt nfet_01v8]
    set pfet_avt [dict get $avt pfet_01v8]
    set pi 3.141592653589793
    set n nfet_01v8
    set p pfet_01v8

    set ibias [expr {[dict get $spec ibias_ua] * 1e-6}]
    set load_c [expr {([dict get $requirements load_pf] + $output_pf) * 1e-12}]
    set feedback_r [expr {[dict get $requirements load_kohm] * 1e3}]
    set ugf_target [expr {$ugf_margin * [dict get $requirements ugf_mhz] * 1e6}]

    # first stage
    set tail_i [expr {$tail_ratio * $ibias}]
    set half_i [expr {$tail_i / 2}]
    set pair [mos [expr {$half_i / [lookup $n $pair_l id_per_w gm_id $pair_gm_id]}] $pair_l 1]
    set gm1 [expr {$pair_gm_id * $half_i}]
    set input_c [expr {[dict get $pair w] * [lookup $n $pair_l cgg_per_w gm_id $pair_gm_id]}]
    set cascode [mos [expr {$half_i / [lookup $n $cascode_l id_per_w gm_id $cascode_gm_id]}] $cascode_l]
    set load [mos [expr {$half_i / [lookup $p $load_l id_per_w gm_id $load_gm_id]}] $load_l 1]
    set gm3 [expr {$load_gm_id * $half_i}]
    set gds3 [expr {$gm3 / [lookup $p $load_l gm_gds gm_id $load_gm_id]}]
    set vsg_load [lookup $p $load_l vgs gm_id $load_gm_id]

    # Miller capacitor for the unity-gain target at tt
    set cmiller [capacitor [expr {$gm1 / (2 * $pi * $ugf_target)}]]
    set cc [capacitance $cmiller]

    # Second stage. The driver's gate sits at the load's V_SG, so its
    # current density is read off its own length at that voltage; its gm
    # sets the output pole.
    set driver_gm_id [lookup $p $driver_l gm_id vgs $vsg_load]
    set cgg_per_w [lookup $p $driver_l cgg_per_w vgs $vsg_load]
    set id_per_w [lookup $p $driver_l id_per_w vgs $vsg_load]
    set load_drain_c [expr {[dict get $load w] * $drain_pf_per_um * 1e-12}]
    set gm5 0.0
    set c1 [expr {$x1_extra_pf * 1e-12 + $load_drain_c}]
    for {set pass 0} {$pass < 4} {incr pass} {
        set gm5 [expr {2 * $pi * $pole_ratio * $ugf_target * ($load_c + $c1 + $c1 * $load_c / $cc)}]
        set drive_i [expr {$gm5 / $driver_gm_id}]
        set c1 [expr {$drive_i / $id_per_w * $cgg_per_w + $x1_extra_pf * 1e-12 + $load_drain_c}]
    }
    set driver [mos [expr {$drive_i / $id_per_w}] $driver_l 1]
    set drive_i [expr {[dict get $driver w] * $id_per_w}]
    set gm5 [expr {$driver_gm_id * $drive_i}]
    set gds5 [expr {$gm5 / [lookup $p $driver_l gm_gds vgs $vsg_load]}]
    set sink [mos [expr {$drive_i / [lookup $n $sink_l id_per_w gm_id $sink_gm_id]}] $sink_l]
    set gds7 [expr {$sink_gm_id * $drive_i / [lookup $n $sink_l gm_gds gm_id $sink_gm_id]}]

    # The nulling zero sits below the output pole, at zero_ratio of it. It
    # lifts the loop gain near unity, so the Miller capacitor can be larger
    # for the same unity-gain frequency, which holds the phase margin at the
    # cold corners, where the second stage carries the least current.
    set p2 [expr {$gm5 / (2 * $pi * ($load_c + $c1 + $c1 * $load_c / $cc))}]
    set rzero [resistor rzero res_high_po_1p41 [nulling $gm5 $p2 $zero_ratio $cc]]

    # bias diode and tail, mirrored from the ibias port
    set bias [mos [expr {$ibias / [lookup $n $mirror_l id_per_w gm_id $mirror_gm_id]}] $mirror_l]
    set tail [mos [expr {[dict get $bias w] * $tail_ratio}] $mirror_l]

    # Cascode bias from a replica of the load. mr3 runs at the load's
    # current density, so rd sits one load V_SG below vdd like x1p and x1n.
    # mrc, at the cascode's density, stands on ra, which rr holds
    # cascode_vds below rd, so the cascode keeps that V_DS at every corner.
    set replica_i [expr {$replica_ua * 1e-6}]
    set replica_sizes [replica $load $cascode $bias $half_i $ibias $replica_i $cascode_vds]
    dict with replica_sizes {}

    # output common-mode loop: error pair on the bias current, nfet diode
    # mirrored into the sinks
    set cmfb_i [expr {$cmfb_ratio * $ibias}]
    set cmpair [mos [expr {$cmfb_i / 2 / [lookup $n $cmfb_l id_per_w gm_id $cmfb_gm_id]}] $cmfb_l]
    set cmtail [mos [expr {[dict get $bias w] * $cmfb_ratio}] $mirror_l]
    set cmload [mos [expr {$cmfb_i / 2 / [lookup $p $cmfb_l id_per_w gm_id $cmfb_load_gm_id]}] $cmfb_l]
    # The second-stage pfet runs at a lower V_SD than the load, so it
    # carries less than the tables give; the diode is widened to match.
    set cmdiode [mos [expr {[dict get $sink w] * $cmfb_i / 2 / ($drive_share * $drive_i)}] $sink_l]

    set rsense1 [resistor rsense1 res_high_po_0p35 [expr {$rsense1_kohm * 1e3}]]
    set rsense2 [resistor rsense2 res_high_po_0p35 [expr {$rsense2_kohm * 1e3}]]
    set csense1 [capacitor [expr {$csense1_pf * 1e-12}]]
    set csense2 [capacitor [expr {$csense2_pf * 1e-12}]]

    set sizes [dict create \
        bias $bias tail $tail pair $pair \
        dummy [finger $pair] load_dummy [finger $load] driver_dummy [finger $driver] \
        cascode $cascode load $load driver $driver sink $sink \
        cmpair $cmpair cmtail $cmtail cmload $cmload cmdiode $cmdiode \
        replica_load $replica_load replica_cascode $replica_cascode replica_sink $replica_sink \
        rreplica $rreplica rsense1 $rsense1 rzero $rzero rsense2 $rsense2 \
        cmiller $cmiller csense1 $csense1 csense2 $csense2]

    # predictions at tt from the same tables
    set r1 [resistance $rsense1]
    set r5 [resistance $rsense2]
    set rz [resistance $rzero]
    set gain1 [expr {$gm1 / ($gds3 + 1.0 / $r1)}]
    set gain2 [expr {$gm5 / ($gds5 + $gds7 + 1.0 / $feedback_r + 1.0 / $r5)}]
    set gain_db [expr {20 * log10($gain1 * $gain2)}]
    set gbw [expr {$gm1 / (2 * $pi * $cc)}]
    set p2 [expr {$gm5 / (2 * $pi * ($load_c + $c1 + $c1 * $load_c / $cc))}]
    set zero [expr {1.0 / (2 * $pi * $cc * ($rz - 1.0 / $gm5))}]
    set p3 [expr {1.0 / (2 * $pi * $rz * $c1)}]
    set ugf [unity $gbw $p2 $zero $p3]
    set pm [expr {90 - atan($ugf / $p2) * 180 / $pi + atan($ugf / $zero) * 180 / $pi
        - atan($ugf / $p3) * 180 / $pi}]
    # thermal and flicker noise of the pair and loads, both halves,
    # input-referred, the loads' through gm3/gm1
    set k 1.380649e-23
    set psd [expr {2 * 4 * $k * 300.15 * (2.0 / 3) / $gm1 * (1 + $gm3 / $gm1)}]
    set noise_model [dict create thermal $psd \
        pair [flicker_at_1khz $n $pair 2.0] pair_slope [dict get $flicker $n slope] \
        load [flicker_at_1khz $p $load [expr {2 * ($gm3 / $gm1) ** 2}]] \
        load_slope [dict get $flicker $p slope]]
    set noise [expr {sqrt([noise_power $noise_model 1e3 10e6]) * 1e6}]
    set supply [expr {($ibias + $tail_i + 2 * $drive_i + $cmfb_i + $cmfb_i / 2 + 2 * $replica_i) * 1e3}]
    # input offset from the threshold mismatch of the pair and of the loads
    set pair_area [expr {[dict get $pair w] * [dict get $pair l]}]
    set load_area [expr {[dict get $load w] * [dict get $load l]}]
    set offset [expr {1e3 * sqrt($nfet_avt ** 2 / $pair_area
        + ($gm3 / $gm1) ** 2 * $pfet_avt ** 2 / $load_area)}]
    set predictions [dict create \
        dc_gain_db $gain_db gbw_mhz [expr {$gbw / 1e6}] ugf_mhz [expr {$ugf / 1e6}] \
        pm_deg $pm p2_mhz [expr {$p2 / 1e6}] zero_mhz [expr {$zero / 1e6}] \
        noise_uvrms $noise supply_ma $supply offset_mv $offset \
        input_pf [expr {$input_c * 1e12}]]
    dict set sizes noise_model $noise_model
    list $sizes $predictions
}

# input-referred flicker density at 1 kHz of count devices of a size
proc ::warpipe::opamp::flicker_at_1khz {model device count} {
    variable flicker
    expr {$count * [dict get $flicker $model area] / ([dict get $device w] * [dict get $device l])}
}

# input-referred noise density at f of a noise model
proc ::warpipe::opamp::noise_density {model f} {
    dict with model {}
    expr {$thermal + $pair * (1e3 / $f) ** $pair_slope + $load * (1e3 / $f) ** $load_slope}
}

# noise power of a noise model from f1 to f2
proc ::warpipe::opamp::noise_power {model f1 f2} {
    dict with model {}
    set power [expr {$thermal * ($f2 - $f1)}]
    foreach {density slope} [list $pair $pair_slope $load $load_slope] {
        if {abs($slope - 1) < 1e-9} {
            set power [expr {$power + $density * 1e3 * log($f2 / $f1)}]
        } else {
            set power [expr {$power + $density * 1e3 ** $slope
                * ($f2 ** (1 - $slope) - $f1 ** (1 - $slope)) / (1 - $slope)}]
        }
    }
    return $power
}

# replica branch of the cascode bias: mr3 and mrp at the load's density,
# mrc at the cascode's, mrs sinking both branches, rr dropping vds
proc ::warpipe::opamp::replica {load cascode bias half_i ibias replica_i vds} {
    dict create \
        replica_load [mos [expr {[dict get $load w] * $replica_i / $half_i}] [dict get $load l]] \
        replica_cascode [mos [expr {[dict get $cascode w] * $replica_i / $half_i}] [dict get $cascode l]] \
        replica_sink [mos [expr {[dict get $bias w] * 2 * $replica_i / $ibias}] [dict get $bias l]] \
        rreplica [resistor rreplica res_high_po_0p35 [expr {$vds / $replica_i}]]
}

# nulling resistor for a zero at zero_ratio of p2
proc ::warpipe::opamp::nulling {gm5 p2 zero_ratio cc} {
    expr {1.0 / $gm5 + 1.0 / (2 * 3.141592653589793 * $zero_ratio * $p2 * $cc)}
}

# unity-gain frequency of a dominant-pole response with p2, a zero and p3
proc ::warpipe::opamp::unity {gbw p2 zero p3} {
    set low 1e6
    set high 1e11
    for {set i 0} {$i < 200} {incr i} {
        set f [expr {sqrt($low * $high)}]
        set magnitude [expr {$gbw / $f * sqrt(1 + ($f / $zero) ** 2)
            / sqrt(1 + ($f / $p2) ** 2) / sqrt(1 + ($f / $p3) ** 2)}]
        if {$magnitude > 1} {
            set low $f
        } else {
            set high $f
        }
    }
    return $f
}

proc ::warpipe::opamp::size_command {args} {
    if {[llength $args] > 1} {
        return -code error -errorcode {WARPIPE USAGE} "usage: warpipe size ?SPEC?"
    }
    set path [expr {[llength $args] ? [lindex $args 0] : [::warpipe::spec::default_path]}]
    set spec [::warpipe::spec::read $path]
    lassign [::warpipe::filter::design $spec] filter filter_predictions chosen predictions
    set outputs 2
    lassign [::warpipe::bias::design $spec [dict get $chosen bias] $outputs] bias_sizes bias_predictions
    set sizes [dict create \
        opamp [dict create ports $::warpipe::opamp::ports devices [devices $chosen]] \
        bias [dict create ports [::warpipe::bias::ports $outputs] \
            devices [::warpipe::bias::devices $bias_sizes $outputs]] \
        residue_filter [dict create ports $::warpipe::filter::ports \
            devices [::warpipe::filter::devices $filter]]]
    set units [::warpipe::stage::units $spec]
    lassign [::warpipe::stage::design $spec $filter $filter_predictions [dict get $filter switch]] \
        lattice stage_predictions
    dict set sizes delay_lattice [dict create ports $::warpipe::stage::lattice_ports \
        devices [::warpipe::stage::lattice_devices $filter $lattice]]
    dict set sizes dac_switch [dict create ports $::warpipe::stage::switch_ports \
        devices [::warpipe::stage::switch_devices [dict get $filter switch]]]
    dict set sizes dac [dict create ports [::warpipe::stage::dac_ports $units] \
        devices [::warpipe::stage::dac_devices $filter $units]]
    dict set sizes stage1 [dict create ports [::warpipe::stage::stage_ports $units] \
        devices [::warpipe::stage::stage_devices $units]]
    set build [::warpipe::spec::build_dir]
    set text "# generated by bin/warpipe size from [file tail $path], do not edit\n"
    append text [format_sizes $sizes]
    ::warpipe::files::write_all [list \
        [file join $build size stage1.tcl] $text \
        [file join $build size predictions.json] \
        [predictions_json [dict create opamp $predictions bias $bias_predictions \
            residue_filter $filter_predictions delay_lattice [dict get $stage_predictions lattice] \
            dac [dict get $stage_predictions dac] stage1 [dict get $stage_predictions stage]]] \
        [file join $build size benches.spice] \
        "[::warpipe::filter::bench_parameters $spec $filter][::warpipe::stage::bench_parameters $lattice]"]
    print_predictions $predictions
    ::warpipe::bias::print_predictions $bias_predictions
    ::warpipe::filter::print_predictions $filter_predictions
    ::warpipe::filter::print_strips $filter
    ::warpipe::stage::print_predictions $stage_predictions
}

# predictions of every cell, one object each
proc ::warpipe::opamp::predictions_json {cells} {
    set objects {}
    dict for {cell predictions} $cells {
        set items {}
        dict for {key value} $predictions {
            lappend items [format {    "%s": %.4g} $key $value]
        }
        lappend objects "  \"$cell\": \{\n[join $items ,\n]\n  \}"
    }
    return "\{\n[join $objects ,\n]\n\}\n"
}

proc ::warpipe::opamp::print_predictions {predictions} {
    set units {dc_gain_db dB gbw_mhz MHz ugf_mhz MHz pm_deg degrees p2_mhz MHz
        zero_mhz MHz noise_uvrms uVrms supply_ma mA offset_mv mV input_pf pF}
    puts "opamp predictions at tt, 27 C:"
    dict for {key value} $predictions {
        puts [format "  %-12s %8.3g %s" $key $value [dict get $units $key]]
    }
}

proc ::warpipe::opamp::format_sizes {sizes} {
    set text ""
    dict for {cell body} $sizes {
        append text "$cell \{\n    ports [list [dict get $body ports]]\n    devices \{\n"
        foreach device [dict get $body devices] {
            append text "        [list $device]\n"
        }
        append text "    \}\n\}\n"
    }
    return $text
}

# sizes written by warpipe size
proc ::warpipe::opamp::load_sizes {{path ""}} {
    if {$path eq ""} {
        set path [file join [::warpipe::spec::build_dir] size stage1.tcl]
    }
    if {![file exists $path]} {
        return -code error -errorcode [list WARPIPE SIZES $path] \
            "$path: no sizes, run warpipe size first"
    }
    set text [::warpipe::files::read $path]
    set body [join [lsearch -all -inline -not -regexp [split $text \n] {^\s*#}] \n]
    if {[catch {dict size $body}]} {
        return -code error -errorcode [list WARPIPE SIZES $path] "$path: not a size list"
    }
    return $body
}
