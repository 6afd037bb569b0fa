package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set repository [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $repository lib]
package require warpipe

set cases [file join $repository tests cases bias]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] warpipe-bias-[pid]]
file delete -force $scratch
file mkdir $scratch
set saved_build [expr {[info exists ::env(WARPIPE_BUILD)] ? $::env(WARPIPE_BUILD) : ""}]
set saved_plan $::warpipe::bias::plan
set saved_avt $::warpipe::opamp::avt

set spec {ibias_ua 20 vdd 1.8 vdd_min 1.62 vdd_max 1.98}
set load {w 16 l 2 nf 4 mult 1}

# The hand calculations below take a pair mismatch of 6.9 mV um for
# nfet_01v8 and 6.7 mV um for pfet_01v8, whatever the product's fit is.
proc use_cases {} {
    set ::env(WARPIPE_BUILD) $::cases
    set ::warpipe::opamp::avt {nfet_01v8 6.9e-3 pfet_01v8 6.7e-3}
}

proc restore {} {
    set ::warpipe::bias::plan $::saved_plan
    set ::warpipe::opamp::avt $::saved_avt
    if {$::saved_build eq ""} {
        unset -nocomplain ::env(WARPIPE_BUILD)
    } else {
        set ::env(WARPIPE_BUILD) $::saved_build
    }
}

proc within {expected actual tolerance} {
    expr {abs($actual - $expected) <= $tolerance ? "ok" : "$actual, not $expected"}
}

# errorcode and message of a script that must fail
proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error, result $message"
    }
    list [dict get $options -errorcode] $message
}

proc cell {outputs} {
    lassign [::warpipe::bias::design $::spec $::load $outputs] sizes
    ::warpipe::bias::devices $sizes $outputs
}

proc named {devices name} {
    foreach device $devices {
        if {[dict get $device name] eq $name} {
            return $device
        }
    }
    return -code error "no device $name"
}

proc size_of {device} {
    dict filter $device key w l nf mult
}

# structure

test bias-1.1 {two outputs by default: 1:1 mirrors, one pfet output per port} -setup use_cases -body {
    lassign [::warpipe::bias::design $spec $load] sizes
    set devices [::warpipe::bias::devices $sizes 2]
    set diode [size_of [named $devices m3]]
    list [::warpipe::bias::ports 2] [llength $devices] \
        [expr {[size_of [named $devices m1]] eq [size_of [named $devices m2]]}] \
        [expr {[size_of [named $devices m4]] eq $diode && [size_of [named $devices m5]] eq $diode}] \
        [dict get [named $devices m4] pins] [dict get [named $devices m5] pins] \
        [dict get [named $devices m2] pins] [dict get [named $devices m3] pins]
} -cleanup restore -result {{vdd vss ibias ib1 ib2} 7 1 1 {d ib1 g pgate s vdd b vdd}\
    {d ib2 g pgate s vdd b vdd} {d pgate g ibias s vss b vss} {d pgate g pgate s vdd b vdd}}

test bias-1.2 {five outputs give five ports and five pfet outputs of the diode's size} -setup use_cases -body {
    set devices [cell 5]
    set diode [size_of [named $devices m3]]
    set outputs {}
    foreach device $devices {
        if {[dict get $device role] eq "pfet_mirror" && [dict get $device name] ne "m3"} {
            lappend outputs [dict get $device pins d] [expr {[size_of $device] eq $diode}]
        }
    }
    list [::warpipe::bias::ports 5] $outputs
} -cleanup restore -result {{vdd vss ibias ib1 ib2 ib3 ib4 ib5} {ib1 1 ib2 1 ib3 1 ib4 1 ib5 1}}

test bias-1.3 {the nfet array's dummies are single fingers tied to vss} -setup use_cases -body {
    set devices [cell 2]
    lmap name {md1 md2} {
        set device [named $devices $name]
        list [dict get $device w] [dict get $device l] [dict get $device nf] [dict get $device pins] \
            [dict get $device role]
    }
} -cleanup restore -result {{10.0 6 1 {d vss g vss s vss b vss} dummy} {10.0 6 1 {d vss g vss s vss b vss} dummy}}

# sizes against a hand calculation on the case tables
#
# nfet: gm/ID 13 reads 1.5 uA/um at L = 2 um, so one square carries 3 uA and
# 20 uA needs W/L = 6.667. A sigma of 1 % over two mirrors leaves 0.7071 % to
# each, so W L = (13 x 6.9 mV um / 0.7071 %)^2 = 160.9 um2 and L would be
# sqrt(160.9 / 6.667) = 4.91 um, raised to the floor of 6 um: W = 40 um in 4
# fingers of 10 um.
# pfet: gm/ID 12 reads 0.4 uA/um, one square 0.8 uA, W/L = 25, W L =
# (12 x 6.7 / 0.7071)^2 = 129.3 um2, L = 2.27 um raised to 3 um: W = 75 um in
# 8 fingers of 9.38 um (75.04 um).

test bias-2.1 {sizes at the length floors, against a hand calculation} -setup use_cases -body {
    lassign [::warpipe::bias::design $spec $load] sizes
    list [dict get $sizes nfet_mirror] [dict get $sizes pfet_mirror]
} -cleanup restore -result {{w 40.0 l 6 nf 4 mult 1} {w 75.04 l 3 nf 8 mult 1}}

test bias-2.2 {below the floors the mismatch area sets L, against a hand calculation} -setup {
    use_cases
    dict set ::warpipe::bias::plan nfet_least_l 1
    dict set ::warpipe::bias::plan pfet_least_l 1
} -body {
    # nfet L = 4.9 um, W = 6.667 x 4.9 = 32.7 um in 4 fingers of 8.18 um
    # pfet L = 2.3 um, W = 25 x 2.3 = 57.5 um in 6 fingers of 9.58 um
    lassign [::warpipe::bias::design $spec $load] sizes
    list [dict get $sizes nfet_mirror] [dict get $sizes pfet_mirror]
} -cleanup restore -result {{w 32.72 l 4.9 nf 4 mult 1} {w 57.48 l 2.3 nf 6 mult 1}}

test bias-2.3 {a tighter mismatch target quadruples the area for half the sigma} -setup {
    use_cases
    dict set ::warpipe::bias::plan nfet_least_l 1
    dict set ::warpipe::bias::plan sigma_pct 0.5
} -body {
    # L = sqrt(4 x 160.9 / 6.667) = 9.83 um, W = 6.667 x 9.8 = 65.3 um in 8
    # fingers of 8.16 um
    lassign [::warpipe::bias::design $spec $load] sizes
    dict get $sizes nfet_mirror
} -cleanup restore -result {w 65.28 l 9.8 nf 8 mult 1}

# predictions against a hand calculation on the case tables
#
# tt: nfet V_GS 0.7 V and Early voltage 195 / 13 = 15 V; pfet V_SG 1.1 V and
# 600 / 12 = 50 V; the load diode (16 um at 2 um, 1.25 uA/um) sits at 0.675 V.
# The second nfet sees 1.8 - 1.1 - 0.7 = 0 V more than its diode and each
# output 1.8 - 0.675 - 1.1 = 0.025 V more, so 20 x (1 + 0.025 / 50) = 20.01 uA.
# slow: -0.34 V and -0.315 V give (1 - 0.34/15)(1 - 0.315/50) - 1 = -2.88 %.
# fast: +0.40 V and +0.425 V give (1 + 0.40/15)(1 + 0.425/50) - 1 = +3.54 %.
# sigma: 13 x 6.9 / sqrt(240) = 0.579 % and 12 x 6.7 / sqrt(225.1) = 0.536 %
# give 0.789 %.

test bias-3.1 {predicted current, worst systematic error and sigma, against a hand calculation} -setup use_cases -body {
    lassign [::warpipe::bias::design $spec $load] sizes predictions
    list [within 20.01 [dict get $predictions current_ua] 0.002] \
        [within 3.539 [dict get $predictions systematic_pct] 0.01] \
        [within 0.789 [dict get $predictions sigma_pct] 0.002]
} -cleanup restore -result {ok ok ok}

test bias-3.2 {the worst of the slow and fast errors is taken, whichever is larger} -setup {
    use_cases
    set saved_corners $::warpipe::bias::corners
} -body {
    # With the slow shifts doubled the slow corner is the worse one. The
    # steps are 1.62 - 1.32 - 0.80 = -0.50 V and 1.62 - 0.775 - 1.32 = -0.475 V,
    # so (1 - 0.50/15)(1 - 0.475/50) - 1 = -4.25 %.
    dict set ::warpipe::bias::corners slow nfet_01v8 0.10
    dict set ::warpipe::bias::corners slow pfet_01v8 0.22
    lassign [::warpipe::bias::design $spec $load] sizes predictions
    within 4.252 [dict get $predictions systematic_pct] 0.01
} -cleanup {
    set ::warpipe::bias::corners $saved_corners
    restore
} -result ok

# refused inputs

test bias-4.1 {an output count of 0, 17 or not a plain integer is refused with a message} -setup use_cases -body {
    lmap count {0 17 2.5 two {} 010 -1} {
        set result [failure {::warpipe::bias::design $spec $load $count}]
        expr {[lindex $result 0] eq {WARPIPE SIZE outputs}
            && [string match "*1 to 16 outputs, not '$count'" [lindex $result 1]] ? "ok" : $result}
    }
} -cleanup restore -result {ok ok ok ok ok ok ok}

test bias-4.2 {counts of 1 and 16 are taken} -setup use_cases -body {
    list [llength [::warpipe::bias::ports 1]] [llength [cell 1]] [llength [::warpipe::bias::ports 16]] \
        [llength [cell 16]]
} -cleanup restore -result {4 6 19 21}

test bias-4.3 {the device list refuses a bad count too} -setup use_cases -body {
    lassign [::warpipe::bias::design $spec $load] sizes
    lindex [failure {::warpipe::bias::devices $sizes 0}] 0
} -cleanup restore -result {WARPIPE SIZE outputs}

test bias-4.4 {a missing gm/ID table fails} -setup {
    set ::env(WARPIPE_BUILD) [file join $scratch no_tables]
} -body {
    lrange [lindex [failure {::warpipe::bias::design $spec $load}] 0] 0 2
} -cleanup restore -result {WARPIPE GMID TABLE}

# the size command

test bias-5.1 {warpipe size writes a bias entry beside opamp and its predictions} -setup {
    set build [file join $scratch size_build]
    set ::env(WARPIPE_BUILD) $build
} -body {
    exec tclsh [file join $repository bin warpipe] tables 2>@1
    set printed [exec tclsh [file join $repository bin warpipe] size 2>@1]
    set sizes [::warpipe::opamp::load_sizes [file join $build size stage1.tcl]]
    set json [::warpipe::files::read [file join $build size predictions.json]]
    list [dict keys $sizes] [dict get $sizes bias ports] [llength [dict get $sizes bias devices]] \
        [regexp {"bias": \{\n    "current_ua": [0-9.]+,\n    "sigma_pct": [0-9.]+,\n    "systematic_pct": [0-9.]+\n  \},\n} $json] \
        [regexp {bias predictions at tt, 27 C, each output:\n  current_ua +[0-9.]+ uA} $printed]
} -cleanup restore -result {{opamp bias residue_filter delay_lattice dac_switch dac stage1} {vdd vss ibias ib1 ib2} 7 1 1}

test bias-5.2 {predictions of two cells are two JSON objects} -body {
    ::warpipe::opamp::predictions_json {opamp {gain_db 60.25} bias {current_ua 19.98 sigma_pct 0.7}}
} -result "\{\n  \"opamp\": \{\n    \"gain_db\": 60.25\n  \},\n  \"bias\": \{\n    \"current_ua\": 19.98,\n    \"sigma_pct\": 0.7\n  \}\n\}\n"

# layout placement

proc bias_sizes {outputs} {
    lassign [::warpipe::bias::design $::spec $::load $outputs] sizes
    dict create bias [dict create ports [::warpipe::bias::ports $outputs] \
        devices [::warpipe::bias::devices $sizes $outputs]]
}

test bias-6.1 {the placement draws every device and labels every port in order} -setup use_cases -body {
    set plan [::warpipe::magic::plan [bias_sizes 2] bias]
    set ports [lmap label [dict get $plan labels] {
        expr {[lindex $label 1] > 0 ? [lrange $label 0 2] : [continue]}
    }]
    set names [lsort [lmap instance [dict get $plan instances] {lindex $instance 1}]]
    list $ports $names
} -cleanup restore -result {{{vdd 1 metal3} {vss 2 metal3} {ibias 3 metal2} {ib1 4 metal2} {ib2 5 metal2}}\
    {m1_a m1_b m2_a m2_b m3 m4 m5 md1 md2}}

test bias-6.2 {a third output has no place in the placement and fails, naming it} -setup use_cases -body {
    catch {::warpipe::magic::plan [bias_sizes 3] bias} message options
    list [dict get $options -errorcode] $message
} -cleanup restore -result {{WARPIPE LAYOUT} {layout: device 'm6' has no place in the block rows}}

file delete -force $scratch
cleanupTests
