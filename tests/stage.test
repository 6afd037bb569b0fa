package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] .. lib]]
package require warpipe

proc near {a b tolerance} {
    expr {abs($a / $b - 1) < $tolerance}
}

proc restore_probe {} {
    if {[info commands ::warpipe::stage::switch_probe_kit] ne ""} {
        rename ::warpipe::stage::switch_probe {}
        rename ::warpipe::stage::switch_probe_kit ::warpipe::stage::switch_probe
    }
}

# stands in for the kit probe with given resistances per micron
proc fake_probe {values} {
    rename ::warpipe::stage::switch_probe ::warpipe::stage::switch_probe_kit
    proc ::warpipe::stage::switch_probe {spec corner w nf} "dict get [list $values] \[lindex \$corner 0\]"
}

set spec [dict create kit sky130A vdd 1.8 vdd_min 1.62 temp_min -40 temp_max 125 \
    vrefp 1.4 vrefn 0.4 f_clk_mhz 80 source_ohm 50]

# lattice transfer
test stage-1.1 {the lattice's DC gain is R_in over the source, R_L and R_in, by hand} -body {
    set lattice [dict create rs 50.0 rl 500.0 rin 4000.0 cl 6.5e-12]
    set h [::warpipe::stage::lattice_response $lattice 1.0]
    list [near [lindex $h 0] [expr {4000.0 / 4550}] 1e-9] [expr {abs([lindex $h 1]) < 1e-6}]
} -result {1 1}

test stage-1.2 {without a source the DC group delay is R_L C_L (1 + 1 / (1 + R_L / R_in)), by hand} -body {
    set lattice [dict create rs 1e-9 rl 500.0 rin 4000.0 cl 7.8e-12]
    set rc [expr {500.0 * 7.8e-12}]
    near [::warpipe::stage::group_delay $lattice 1e3] [expr {$rc * (1 + 1 / (1 + 500.0 / 4000))}] 1e-6
} -result 1

test stage-1.3 {without a source the group delay at 2.3 MHz is that of two poles and a zero, by hand} -body {
    # H = (1 - s RC) / (a + s RC), a = 1 + R_L / R_in, so the delay is
    # RC / (1 + (w RC)^2) + (RC / a) / (1 + (w RC / a)^2)
    set lattice [dict create rs 1e-9 rl 500.0 rin 4000.0 cl 7.8e-12]
    set rc [expr {500.0 * 7.8e-12}]
    set a [expr {1 + 500.0 / 4000}]
    set w [expr {2 * 3.141592653589793 * 2.3e6}]
    set hand [expr {$rc / (1 + ($w * $rc) ** 2) + ($rc / $a) / (1 + ($w * $rc / $a) ** 2)}]
    near [::warpipe::stage::group_delay $lattice 2.3e6] $hand 1e-6
} -result 1

test stage-1.4 {the 50 ohm source adds delay, so a lattice of the same C_L is slower with it} -body {
    set bare [dict create rs 1e-9 rl 500.0 rin 4000.0 cl 6.5e-12]
    set driven [dict replace $bare rs 50.0]
    expr {[::warpipe::stage::group_delay $driven 2.3e6] > [::warpipe::stage::group_delay $bare 2.3e6]}
} -result 1

proc path_of {cl} {
    dict create rs 50.0 rl 500.0 rin 4000.0 cl $cl \
        strip {unit_ohm 5000.0 unit_f 3.4e-15} \
        rl_segments {{2 20}} rin_segments {{4 5}} ru_segments {{29 1}} switch_ohm 230.0
}

test stage-1.5 {the lead found gives the target at the frequency asked} -body {
    set path [path_of 0.0]
    set cl [::warpipe::stage::lattice_capacitor $path 7.35e-9 2.3e6]
    dict set path cl $cl
    near [::warpipe::stage::path_lead $path 2.3e6] 7.35e-9 1e-6
} -result 1

test stage-1.6 {a lead that no capacitor reaches is refused} -body {
    # beyond 1 / (2 pi f) of phase the lattice cannot turn, so a delay far
    # above that at 100 MHz is out of reach
    catch {::warpipe::stage::lattice_capacitor [path_of 0.0] 1e-6 100e6} message options
    list [dict get $options -errorcode] [string match "*no lattice capacitor gives*" $message]
} -result {{WARPIPE SIZE lattice} 1}

# strip chains
test stage-1.7 {a chain of 29 strips delays its current by C R (N^2 - 1) / 6 at low frequency, by hand} -body {
    # each inner node holds C, with i strips on one side and N - i on the
    # other, so the Elmore sum over i of C i (N - i) R / N is C R (N^2 - 1) / 6
    set strip {unit_ohm 5000.0 unit_f 3.4e-15}
    set response [list apply {{strip f} {
        lindex [::warpipe::stage::chain $strip {{29 1}} $f] 1
    }} $strip]
    set delay [expr {-[::warpipe::stage::delay_of $response 1e3]}]
    near $delay [expr {3.4e-15 * 5000 * (29 * 29 - 1) / 6}] 1e-6
} -result 1

test stage-1.8 {strips in parallel keep the delay of one strip's R C, by hand} -body {
    set strip {unit_ohm 5000.0 unit_f 3.4e-15}
    set response [list apply {{strip f} {
        lindex [::warpipe::stage::chain $strip {{3 20}} $f] 1
    }} $strip]
    list [near [lindex [::warpipe::stage::chain $strip {{3 20}} 0.0] 1 0] 750.0 1e-12] \
        [near [expr {-[::warpipe::stage::delay_of $response 1e3]}] [expr {3.4e-15 * 5000 * 8 / 6}] 1e-6]
} -result {1 1}

test stage-1.9 {the switch in front of two strips adds its own share of the delay, by hand} -body {
    # Elmore over the nodes: C/2 at the input with R_s against 2R, C in the
    # middle with R_s + R against R, over R_s + 2R
    set path [path_of 0.0]
    dict set path ru_segments {{2 1}}
    set rs 230.0
    set r 5000.0
    set c 3.4e-15
    set hand [expr {($c / 2 * $rs * 2 * $r + $c * ($rs + $r) * $r) / ($rs + 2 * $r)}]
    near [::warpipe::stage::delay_of [list ::warpipe::stage::unit_current $path] 1e3] $hand 1e-5
} -result 1

test stage-1.10 {without strip capacitance the input current is the lattice output over R_in} -body {
    set path [dict create rs 50.0 rl 500.0 rin 4000.0 cl 6.5e-12 \
        strip {unit_ohm 500.0 unit_f 0.0} rl_segments {{1 1}} rin_segments {{8 1}}]
    set lattice [dict create rs 50.0 rl 500.0 rin 4000.0 cl 6.5e-12]
    set current [::warpipe::stage::input_current $path 2.3e6]
    set voltage [::warpipe::stage::lattice_response $lattice 2.3e6]
    list [near [lindex $current 0] [expr {[lindex $voltage 0] / 4000}] 1e-9] \
        [near [lindex $current 1] [expr {[lindex $voltage 1] / 4000}] 1e-9]
} -result {1 1}

test stage-1.11 {a strip of the kit holds 0.106 fF per square micron over its body and heads, by hand} -body {
    # 1.06e-4 F/m^2 over 1.41 um by 20.59 um plus 2.08 um of heads
    near [::warpipe::stage::strip_capacitance {kit sky130A} {w 1.41 l 20.59}] \
        [expr {1.06e-4 * 1.41e-6 * 22.67e-6}] 1e-9
} -result 1

test stage-1.12 {a kit without its capacitor models is refused with the file named} -setup {
    set kept $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [makeDirectory nokit]
} -body {
    catch {::warpipe::stage::strip_capacitance {kit sky130A} {w 1.41 l 20.59}} message options
    list [dict get $options -errorcode] [string match "*no model file*models_capacitors.spice" $message]
} -cleanup {
    set ::env(PDK_ROOT) $kept
    removeDirectory nokit
} -result {{WARPIPE SIZE strip} 1}

test stage-1.13 {a garbled capacitor model is refused} -setup {
    set kept $::env(PDK_ROOT)
    set root [makeDirectory garbled]
    set folder [file join $root sky130A libs.tech combined continuous]
    file mkdir $folder
    foreach name {models_capacitors.spice models_resistors.spice} {
        file copy [file join $kept sky130A libs.tech combined continuous $name] $folder
    }
    set path [file join $folder models_capacitors.spice]
    set text [::warpipe::files::read $path]
    ::warpipe::files::write_all [list $path [string map {"crpf_precision = 1.06e-04" "crpf_precision = x"} $text]]
    set ::env(PDK_ROOT) $root
} -body {
    catch {::warpipe::stage::strip_capacitance {kit sky130A} {w 1.41 l 20.59}} message options
    list [dict get $options -errorcode] [string match "*gives no number for area_capacitance" $message]
} -cleanup {
    set ::env(PDK_ROOT) $kept
    removeDirectory garbled
} -result {{WARPIPE SIZE strip} 1}

# DAC switch
test stage-2.1 {the switch is sized from the worse slow corner, ss_hot the worse} -setup {
    fake_probe {tt {nfet 1000.0 pfet 2000.0} ss_hot {nfet 1800.0 pfet 2600.0} ss_cold {nfet 1500.0 pfet 3000.0}}
} -body {
    set switch [::warpipe::stage::switch_design $spec 145600.0]
    set target [expr {0.0025 * 145600}]
    list [dict get $switch sizes nfet w] [near [dict get $switch resistance nfet ss_hot] $target 0.01]
} -cleanup restore_probe -result {4.95 1}

test stage-2.2 {the switch is sized from the worse slow corner, ss_cold the worse} -setup {
    fake_probe {tt {nfet 1000.0 pfet 2000.0} ss_hot {nfet 1500.0 pfet 3000.0} ss_cold {nfet 1800.0 pfet 2600.0}}
} -body {
    set switch [::warpipe::stage::switch_design $spec 145600.0]
    list [dict get $switch sizes nfet w] [near [dict get $switch resistance nfet ss_cold] [expr {0.0025 * 145600}] 0.01] \
        [dict get $switch sizes pfet w]
} -cleanup restore_probe -result {4.95 1 8.26}

test stage-2.3 {the nominal switch resistance is the mean of both devices at tt, by hand} -setup {
    fake_probe {tt {nfet 1000.0 pfet 2000.0} ss_hot {nfet 1800.0 pfet 2600.0} ss_cold {nfet 1500.0 pfet 3000.0}}
} -body {
    # nfet 1800 / 364 = 4.95 um, one finger of 4.95 um, 202.0 ohm at tt;
    # pfet 3000 / 364 = 8.24 um in two fingers of 4.13 um, 8.26 um, 242.1 ohm
    set switch [::warpipe::stage::switch_design $spec 145600.0]
    list [dict get $switch sizes nfet w] [dict get $switch sizes pfet w] [dict get $switch sizes pfet nf] \
        [format %.1f [dict get $switch nominal]]
} -cleanup restore_probe -result {4.95 8.26 2 222.1}

test stage-2.4 {a switch just above the limit at a slow corner is refused, just below it passes} -setup {
    fake_probe {tt {nfet 1000.0 pfet 2000.0} ss_hot {nfet 1800.0 pfet 2600.0} ss_cold {nfet 1500.0 pfet 3000.0}}
    set kept $::warpipe::stage::plan
} -body {
    # each device comes out at switch_share of R_u at its worse corner, so a
    # limit just below or just above the share decides
    dict set ::warpipe::stage::plan switch_limit 0.00245
    set refused [catch {::warpipe::stage::switch_design $spec 145600.0} message]
    dict set ::warpipe::stage::plan switch_limit 0.00255
    set passed [catch {::warpipe::stage::switch_design $spec 145600.0}]
    list $refused [string match "*switch has * ohm at ss_*, above 0.2* % of R_u" $message] $passed
} -cleanup {
    set ::warpipe::stage::plan $kept
    restore_probe
} -result {1 1 0}

test stage-2.5 {the unit strips are short of R_u by the switch, and the rest follows the realised path} -body {
    # a strip of 5000 ohm: R_L and R_in of 500 and 4000 ohm compose exactly,
    # so R_fb stays 36400 ohm and R_u of 145600 ohm less 600 ohm is 29 strips
    set mismatch [dict create body_mm 0.0 head_mm 0.0 rsheet 300.0 rhead 100.0 width_offset 0.0 \
        length_offset 0.0 head_width_offset 0.0 tc1 0.0 tc2 0.0]
    set kept $::warpipe::opamp::resistors
    dict set ::warpipe::opamp::resistors res_high_po_1p41 {w 1.41 per_um 500.0 heads 0.0}
    set keep_plan $::warpipe::filter::plan
    dict set ::warpipe::filter::plan shortest_unit_um 10
    dict set ::warpipe::filter::plan longest_unit_um 10
    set values {rl 500.0 rin 4000.0 rfb 36400.0 ru 145600.0}
    set counts {rl 2 rin 2 rfb 2 ru 30}
    set targets {rl 1 rin 1 rfb 1 ru 1}
    set tolerances {rl 0.05 rin 0.001 rfb 0.003 ru 0.0005}
    set path {source 50.0 roles {rl rin} follows {rfb ru} offsets {ru 600.0}}
    set strip [::warpipe::filter::choose_unit $values $counts $targets $tolerances $mismatch $path]
    set ::warpipe::opamp::resistors $kept
    set ::warpipe::filter::plan $keep_plan
    list [::warpipe::filter::composed [dict get $strip compositions ru segments]] \
        [::warpipe::filter::composed [dict get $strip compositions rl segments]]
} -result {29.0 0.1}

test stage-2.6 {a lattice arm off its value moves R_fb and R_u with the path} -body {
    # R_L of 480 ohm is realised as 2 x (20 in parallel) strips of 5000 ohm,
    # 500 ohm, which moves the path from 4530 to 4550 ohm and R_fb with it
    # to 36480 ohm, 7 + 2/7 strips (-0.14 %), against 7 + 1/4 for 36320 ohm
    set mismatch [dict create body_mm 0.0 head_mm 0.0 rsheet 300.0 rhead 100.0 width_offset 0.0 \
        length_offset 0.0 head_width_offset 0.0 tc1 0.0 tc2 0.0]
    set kept $::warpipe::opamp::resistors
    dict set ::warpipe::opamp::resistors res_high_po_1p41 {w 1.41 per_um 500.0 heads 0.0}
    set keep_plan $::warpipe::filter::plan
    dict set ::warpipe::filter::plan shortest_unit_um 10
    dict set ::warpipe::filter::plan longest_unit_um 10
    set values {rl 480.0 rin 4000.0 rfb 36320.0}
    set counts {rl 2 rin 2 rfb 2}
    set targets {rl 1 rin 1 rfb 1}
    set tolerances {rl 0.05 rin 0.001 rfb 0.003}
    set path {source 50.0 roles {rl rin} follows {rfb}}
    set strip [::warpipe::filter::choose_unit $values $counts $targets $tolerances $mismatch $path]
    set ::warpipe::opamp::resistors $kept
    set ::warpipe::filter::plan $keep_plan
    set rl [expr {5000 * [::warpipe::filter::composed [dict get $strip compositions rl segments]]}]
    set rfb [expr {5000 * [::warpipe::filter::composed [dict get $strip compositions rfb segments]]}]
    list [format %.0f $rl] [near $rfb [expr {36320.0 * 4550 / 4530}] 0.002] [near $rfb 36320.0 0.002]
} -result {500 1 0}

test stage-2.7 {a kit without the MOS models is refused with the file named} -setup {
    set kept $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [makeDirectory nokit]
    set ::env(WARPIPE_BUILD) [makeDirectory probe]
} -body {
    catch {::warpipe::stage::switch_probe $spec {ss_hot ss 1.62 125} 5 1} message options
    list [dict get $options -errorcode] [string match "*kit model file *parameters_fet_ss.spice is missing" $message]
} -cleanup {
    set ::env(PDK_ROOT) $kept
    unset ::env(WARPIPE_BUILD)
    removeDirectory nokit
    removeDirectory probe
} -result {{WARPIPE SIZE switch} 1}

test stage-2.8 {a probe whose output holds no resistance is refused} -setup {
    set kept $::env(PATH)
    set bin [makeDirectory fakebin]
    set fake [file join $bin ngspice]
    ::warpipe::files::write_all [list $fake "#!/bin/sh\necho 'nfet = x'\necho 'pfet = 1e3'\n"]
    file attributes $fake -permissions 0755
    set ::env(PATH) $bin:$kept
    auto_reset
    set ::env(WARPIPE_BUILD) [makeDirectory probe]
} -body {
    catch {::warpipe::stage::switch_probe $spec {ss_hot ss 1.62 125} 5 1} message options
    list [dict get $options -errorcode] [string match "*ngspice printed no nfet resistance*" $message]
} -cleanup {
    set ::env(PATH) $kept
    auto_reset
    unset ::env(WARPIPE_BUILD)
    removeDirectory fakebin
    removeDirectory probe
} -result {{WARPIPE SIZE switch} 1}

test stage-2.9 {the kit probe gives the nfet's resistance times width at ss_hot, as a second run of the full library} -setup {
    set ::env(WARPIPE_BUILD) [makeDirectory probe]
} -body {
    # 2105.2 and 5925.8 ohm um from the probe deck run on the kit's whole
    # library section ss, legacy models included, for 5 / 0.15 um with 1 mV
    # across at 1.62 V and 125 C
    set probe [::warpipe::stage::switch_probe $spec {ss_hot ss 1.62 125} 5 1]
    list [near [dict get $probe nfet] 2105.178 1e-5] [near [dict get $probe pfet] 5925.762 1e-5]
} -cleanup {
    unset ::env(WARPIPE_BUILD)
    removeDirectory probe
} -result {1 1}

# unit strip choice
test stage-3.1 {within the slack the strip of fewer strips wins, in either order} -body {
    set small {area 100.0 strips 300 l 10}
    set few {area 101.5 strips 200 l 20}
    list [dict get [::warpipe::filter::pick_unit [list $small $few] 0.02] l] \
        [dict get [::warpipe::filter::pick_unit [list $few $small] 0.02] l]
} -result {20 20}

test stage-3.2 {beyond the slack the least area wins, in either order} -body {
    set small {area 100.0 strips 300 l 10}
    set few {area 102.5 strips 200 l 20}
    list [dict get [::warpipe::filter::pick_unit [list $small $few] 0.02] l] \
        [dict get [::warpipe::filter::pick_unit [list $few $small] 0.02] l]
} -result {10 10}

test stage-3.3 {no candidate gives no strip} -body {
    ::warpipe::filter::pick_unit {} 0.02
} -result {}

# device lists
test stage-4.1 {unit k on the sump side takes qb_k and the sumn side q_k} -body {
    set filter [dict create strip [dict create model res_high_po_1p41 w 1.41 l 20.0 \
        compositions [dict create ru [dict create segments {{3 1}}]]]]
    set devices [::warpipe::stage::dac_devices $filter 2]
    set switches [lmap device $devices {
        expr {[dict get $device model] eq "dac_switch" ? [list [dict get $device name] \
            [dict get $device pins in] [dict get $device pins out]] : [continue]}
    }]
    set ends [lmap device $devices {
        expr {[dict exists $device resistor] && [dict get $device pins m] in {sump sumn}
            ? [list [dict get $device resistor] [dict get $device pins m]] : [continue]}
    }]
    list $switches $ends
} -result {{{xup1 qb1 up1} {xun1 q1 un1} {xup2 qb2 up2} {xun2 q2 un2}} {{ru1_p sump} {ru1_n sumn} {ru2_p sump} {ru2_n sumn}}}

test stage-4.2 {the lattice's cross arms join each input to the other side's output} -body {
    set filter [dict create strip [dict create model res_high_po_1p41 w 1.41 l 20.0 \
        compositions [dict create rl [dict create segments {{2 3}}]]]]
    set lattice [dict create unit {w 20.0 l 20.0 mult 1} units 2]
    set devices [::warpipe::stage::lattice_devices $filter $lattice]
    lsort -unique [lmap device $devices {
        expr {[dict exists $device capacitor] ? [list [dict get $device capacitor] \
            [dict get $device pins c1] [dict get $device pins c0]] : [continue]}
    }]
} -result {{cl_n inn outp} {cl_p inp outn}}

cleanupTests
