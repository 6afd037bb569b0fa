namespace eval ::warpipe::bias {
    # design choices that the sizing starts from
    variable plan {
        nfet_gm_id      13
        pfet_gm_id      12
        nfet_least_l    6
        pfet_least_l    3
        sigma_pct       1.0
        finger_um       10
        most_outputs    16
    }

    # Change of V_GS at 20 uA against tt, read off a probe of the kit's ss
    # models at -40 C and ff models at 125 C with the sized devices.
    variable corners {
        slow {vdd vdd_min nfet_01v8 0.05 pfet_01v8 0.11}
        fast {vdd vdd_max nfet_01v8 -0.06 pfet_01v8 -0.16}
    }
}

proc ::warpipe::bias::ports {outputs} {
    set ports {vdd vss ibias}
    for {set k 1} {$k <= $outputs} {incr k} {
        lappend ports ib$k
    }
    return $ports
}

proc ::warpipe::bias::check_outputs {outputs} {
    variable plan
    set most [dict get $plan most_outputs]
    if {![regexp {^[1-9][0-9]*$} $outputs] || $outputs > $most} {
        return -code error -errorcode {WARPIPE SIZE outputs} \
            "sizing: the bias cell takes 1 to $most outputs, not '$outputs'"
    }
    scan $outputs %d
}

# device list of the bias cell from its sizes
proc ::warpipe::bias::devices {sizes outputs} {
    set outputs [check_outputs $outputs]
    set n nfet_01v8
    set p pfet_01v8
    set rows [list \
        m1  $n {d ibias g ibias s vss b vss}  nfet_mirror nfet_mirror \
        m2  $n {d pgate g ibias s vss b vss}  nfet_mirror nfet_mirror \
        md1 $n {d vss g vss s vss b vss}      nfet_dummy  dummy \
        md2 $n {d vss g vss s vss b vss}      nfet_dummy  dummy \
        m3  $p {d pgate g pgate s vdd b vdd}  pfet_mirror pfet_mirror]
    for {set k 1} {$k <= $outputs} {incr k} {
        lappend rows m[expr {$k + 3}] $p [list d ib$k g pgate s vdd b vdd] pfet_mirror pfet_mirror
    }
    set devices {}
    foreach {name model pins key role} $rows {
        lappend devices [dict merge [dict create model $model] [dict get $sizes $key] \
            [dict create name $name pins $pins role $role]]
    }
    return $devices
}

# a MOS of total width w in an even number of fingers of at most finger_um
proc ::warpipe::bias::mos {w l} {
    variable plan
    set w [::warpipe::opamp::round_to $w 0.1]
    set nf [expr {int(ceil($w / [dict get $plan finger_um]))}]
    incr nf [expr {$nf % 2}]
    set finger [::warpipe::opamp::round_to [expr {$w / $nf}] 0.01]
    dict create w [::warpipe::opamp::round_to [expr {$nf * $finger}] 0.01] l $l nf $nf mult 1
}

proc ::warpipe::bias::finger {device} {
    dict create w [::warpipe::opamp::round_to [expr {[dict get $device w] / [dict get $device nf]}] 0.01] \
        l [dict get $device l] nf 1 mult 1
}

proc ::warpipe::bias::longest {model} {
    lindex [dict get [::warpipe::gmid::load $model] lengths] end
}

# At a length past the tables, a device carries the current of the
# longest tabled length at the same gm/ID scaled by the ratio of lengths,
# as a long channel does.
proc ::warpipe::bias::point {model device current column} {
    set table_l [longest $model]
    set id_per_w [expr {$current / [dict get $device w] * [dict get $device l] / $table_l}]
    ::warpipe::gmid::lookup $model $table_l $column by id_per_w $id_per_w
}

# One mirror side: W/L from the current of one square at the chosen gm/ID,
# W L from the share of the mismatch target, and L no shorter than the
# plan's floor against channel-length modulation.
proc ::warpipe::bias::mirror {model gm_id least_l current sigma} {
    set table_l [longest $model]
    set square [expr {[::warpipe::gmid::lookup $model $table_l id_per_w by gm_id $gm_id] * $table_l}]
    set aspect [expr {$current / $square}]
    set area [expr {($gm_id * [dict get $::warpipe::opamp::avt $model] / $sigma) ** 2}]
    set l [expr {max($least_l, [::warpipe::opamp::round_to [expr {sqrt($area / $aspect)}] 0.1])}]
    mos [expr {$aspect * $l}] $l
}

# sizes and predictions from the specification, the op-amp's bias diode
# that each output feeds, and the output count
proc ::warpipe::bias::design {spec load {outputs 2}} {
    variable plan
    variable corners
    dict with plan {}
    check_outputs $outputs
    set n nfet_01v8
    set p pfet_01v8
    set avt $::warpipe::opamp::avt

    set ibias [expr {[dict get $spec ibias_ua] * 1e-6}]
    set share [expr {$sigma_pct / 100 / sqrt(2)}]
    set nfet_mirror [mirror $n $nfet_gm_id $nfet_least_l $ibias $share]
    set pfet_mirror [mirror $p $pfet_gm_id $pfet_least_l $ibias $share]
    set sizes [dict create \
        nfet_mirror $nfet_mirror nfet_dummy [finger $nfet_mirror] pfet_mirror $pfet_mirror]

    # operating point at tt from the tables
    foreach {side model device} [list n $n $nfet_mirror p $p $pfet_mirror] {
        set vgs($side) [point $model $device $ibias vgs]
        set gm_id($side) [point $model $device $ibias gm_id]
        set early($side) [expr {[point $model $device $ibias gm_gds] / $gm_id($side)}]
        set spread($side) [expr {$gm_id($side) * [dict get $avt $model]
            / sqrt([dict get $device w] * [dict get $device l])}]
    }
    set load_vgs [::warpipe::gmid::lookup $n [dict get $load l] vgs by id_per_w \
        [expr {$ibias / [dict get $load w]}]]

    # The second mirror device and each output see another V_DS than their
    # diodes. The error follows from the tt Early voltages at the longest
    # tabled length, which fall less than in proportion past it, so the
    # estimate is on the high side.
    set errors {}
    foreach {corner shift} [list tt {vdd vdd nfet_01v8 0 pfet_01v8 0} {*}$corners] {
        set vdd [dict get $spec [dict get $shift vdd]]
        set vn [expr {$vgs(n) + [dict get $shift $n]}]
        set vp [expr {$vgs(p) + [dict get $shift $p]}]
        set vload [expr {$load_vgs + [dict get $shift $n]}]
        set nfet_step [expr {$vdd - $vp - $vn}]
        set pfet_step [expr {$vdd - $vload - $vp}]
        dict set errors $corner [expr {(1 + $nfet_step / $early(n)) * (1 + $pfet_step / $early(p)) - 1}]
    }
    set worst 0.0
    foreach corner [dict keys $corners] {
        set worst [expr {max($worst, abs([dict get $errors $corner]))}]
    }

    set predictions [dict create \
        current_ua [expr {$ibias * (1 + [dict get $errors tt]) * 1e6}] \
        sigma_pct [expr {100 * hypot($spread(n), $spread(p))}] \
        systematic_pct [expr {100 * $worst}]]
    list $sizes $predictions
}

proc ::warpipe::bias::print_predictions {predictions} {
    set units {current_ua uA sigma_pct % systematic_pct %}
    puts "bias predictions at tt, 27 C, each output:"
    dict for {key value} $predictions {
        puts [format "  %-14s %8.3g %s" $key $value [dict get $units $key]]
    }
}
