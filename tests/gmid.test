package require tcltest
namespace import ::tcltest::*

set repository [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $repository lib]
package require warpipe

set cases [file join $repository tests cases gmid]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] warpipe_gmid_test_[pid]]
file delete -force $scratch
file mkdir $scratch
set saved_build [expr {[info exists env(WARPIPE_BUILD)] ? $env(WARPIPE_BUILD) : ""}]

proc near {expected actual} {
    expr {abs($actual - $expected) <= 1e-9 * max(abs($expected), 1e-300)}
}
customMatch near near

# errorcode and message of a script that must fail
proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error, result $message"
    }
    list [dict get $options -errorcode] $message
}

proc use_cases {} {
    set ::env(WARPIPE_BUILD) $::cases
}

proc restore_build {} {
    if {$::saved_build eq ""} {
        unset -nocomplain ::env(WARPIPE_BUILD)
    } else {
        set ::env(WARPIPE_BUILD) $::saved_build
    }
}

# lookups in the case table

test gmid-1.1 {lookup exactly at a row} -setup use_cases -body {
    list [::warpipe::gmid::lookup case 0.5 vgs by gm_id 20] \
        [::warpipe::gmid::lookup case 0.5 ft_hz by gm_id 12] \
        [::warpipe::gmid::lookup case 1 id_per_w by vgs 0.7]
} -cleanup restore_build -result [list 0.5 [expr {2.4e9}] [expr {4e-6}]]

test gmid-1.2 {lookup between rows by a falling gm_id} -setup use_cases -body {
    ::warpipe::gmid::lookup case 0.5 vgs by gm_id 16
} -cleanup restore_build -match near -result [expr {0.5 + (16.0 - 20) / (12 - 20) * (0.6 - 0.5)}]

test gmid-1.3 {lookup between rows by a rising vgs} -setup use_cases -body {
    ::warpipe::gmid::lookup case 0.5 ft_hz by vgs 0.45
} -cleanup restore_build -match near -result [expr {4e8 + 0.5 * (1.2e9 - 4e8)}]

test gmid-1.4 {lookup between rows by id_per_w} -setup use_cases -body {
    ::warpipe::gmid::lookup case 1 gm_id by id_per_w 1e-6
} -cleanup restore_build -match near -result [expr {15 + (1e-6 - 4e-7) / (1.6e-6 - 4e-7) * (18 - 15)}]

test gmid-1.5 {lookup between the two lengths} -setup use_cases -body {
    ::warpipe::gmid::lookup case 0.6 vgs by gm_id 13
} -cleanup restore_build -match near -result [expr {
    (0.5 + (13.0 - 20) / (12 - 20) * 0.1) + (0.6 - 0.5) / (1 - 0.5) *
    ((0.6 + (13.0 - 18) / (8 - 18) * 0.1) - (0.5 + (13.0 - 20) / (12 - 20) * 0.1))}]

test gmid-1.6 {ends of the value range are inside} -setup use_cases -body {
    list [::warpipe::gmid::lookup case 0.5 vgs by gm_id 25] \
        [::warpipe::gmid::lookup case 0.5 vgs by gm_id 6] \
        [::warpipe::gmid::lookup case 1 vgs by gm_id 18] \
        [::warpipe::gmid::lookup case 1 vgs by gm_id 8]
} -cleanup restore_build -result {0.4 0.7 0.6 0.7}

test gmid-1.7 {ends of the length range are inside} -setup use_cases -body {
    list [::warpipe::gmid::lookup case 0.5 vgs by gm_id 20] \
        [::warpipe::gmid::lookup case 1 vgs by gm_id 18]
} -cleanup restore_build -result {0.5 0.6}

# values just outside the range

test gmid-2.1 {gm_id just above the range fails} -setup use_cases -body {
    failure {::warpipe::gmid::lookup case 0.5 vgs by gm_id 25.001}
} -cleanup restore_build -match glob -result {{WARPIPE GMID RANGE case 0.5 gm_id 25.001} {*case*gm_id = 25.001 at L = 0.5 um*}}

test gmid-2.2 {gm_id just below the range fails} -setup use_cases -body {
    failure {::warpipe::gmid::lookup case 0.5 vgs by gm_id 5.999}
} -cleanup restore_build -match glob -result {{WARPIPE GMID RANGE case 0.5 gm_id 5.999} *}

test gmid-2.3 {vgs just outside the sweep fails at both ends} -setup use_cases -body {
    list [failure {::warpipe::gmid::lookup case 1 gm_id by vgs 0.399}] \
        [failure {::warpipe::gmid::lookup case 1 gm_id by vgs 0.701}]
} -cleanup restore_build -match glob -result {{{WARPIPE GMID RANGE case 1.0 vgs 0.399} *} {{WARPIPE GMID RANGE case 1.0 vgs 0.701} *}}

test gmid-2.4 {gm_id above the last maximum fails although an earlier row is higher} -setup use_cases -body {
    failure {::warpipe::gmid::lookup case 1 vgs by gm_id 18.001}
} -cleanup restore_build -match glob -result {{WARPIPE GMID RANGE case 1.0 gm_id 18.001} *}

test gmid-2.5 {a value covered at one length only fails between lengths} -setup use_cases -body {
    failure {::warpipe::gmid::lookup case 0.75 vgs by gm_id 20}
} -cleanup restore_build -match glob -result {{WARPIPE GMID RANGE case 0.75 gm_id 20.0} {*gm_id = 20.0 at L = 0.75 um*covered at L = 1.0 um}}

# lengths just outside the table

test gmid-3.1 {L just below the table fails} -setup use_cases -body {
    failure {::warpipe::gmid::lookup case 0.4999 vgs by gm_id 20}
} -cleanup restore_build -match glob -result {{WARPIPE GMID LENGTH case 0.4999} {*case*L = 0.4999 um*gm_id = 20*}}

test gmid-3.2 {L just above the table fails} -setup use_cases -body {
    failure {::warpipe::gmid::lookup case 1.0001 vgs by gm_id 10}
} -cleanup restore_build -match glob -result {{WARPIPE GMID LENGTH case 1.0001} {*case*L = 1.0001 um*gm_id = 10*}}

# requests that cannot be answered

test gmid-4.1 {a column that is not monotonic cannot be the key} -setup use_cases -body {
    failure {::warpipe::gmid::lookup case 0.5 vgs by gm_gds 105}
} -cleanup restore_build -match glob -result {{WARPIPE GMID MONOTONIC case 0.5 gm_gds} *}

test gmid-4.2 {an unknown column fails} -setup use_cases -body {
    failure {::warpipe::gmid::lookup case 0.5 vth by gm_id 20}
} -cleanup restore_build -match glob -result {{WARPIPE GMID COLUMN case vth} *}

test gmid-4.3 {a garbled argument fails} -setup use_cases -body {
    list [failure {::warpipe::gmid::lookup case NaN vgs by gm_id 20}] \
        [failure {::warpipe::gmid::lookup case 0.5 vgs by gm_id 0x10}] \
        [failure {::warpipe::gmid::lookup case 0.5 vgs at gm_id 20}]
} -cleanup restore_build -match glob -result {{{WARPIPE GMID ARGUMENT case L} *} {{WARPIPE GMID ARGUMENT case gm_id} *} {{WARPIPE GMID USAGE} *}}

# missing and garbled tables

test gmid-5.1 {a missing table fails and names the file} -setup use_cases -body {
    failure {::warpipe::gmid::load absent}
} -cleanup restore_build -match glob -result [list [list WARPIPE GMID TABLE [file join $cases tables absent.csv]] "[file join $cases tables absent.csv]: *"]

foreach {number name} {
    2 garbled_text
    3 garbled_nan
    4 garbled_octal
    5 garbled_fields
    6 garbled_header
    7 garbled_order
    8 garbled_single
    9 empty
} {
    test gmid-5.$number "table $name fails and names the file" -setup use_cases -body {
        failure {::warpipe::gmid::lookup $name 0.5 vgs by gm_id 20}
    } -cleanup restore_build -match glob -result [list [list WARPIPE GMID TABLE [file join $cases tables $name.csv]] "[file join $cases tables $name.csv]: *"]
}

test gmid-5.10 {a device name with a path fails} -body {
    failure {::warpipe::gmid::load ../case}
} -match glob -result {{WARPIPE GMID DEVICE ../case} *}

# the gm/ID region picks the last maximum in either order

test gmid-6.1 {region with the maximum first} -body {
    ::warpipe::gmid::region {25 20 12 6} gm_id
} -result {0 3}

test gmid-6.2 {region after a dip and a second, lower maximum} -body {
    ::warpipe::gmid::region {22 15 18 8} gm_id
} -result {2 3}

test gmid-6.3 {region after a rise to a higher maximum} -body {
    ::warpipe::gmid::region {15 22 18 8} gm_id
} -result {1 3}

test gmid-6.4 {region stops at a flat step} -body {
    ::warpipe::gmid::region {25 20 20 6} gm_id
} -result {2 3}

test gmid-6.5 {other columns must be monotonic over the sweep} -body {
    list [::warpipe::gmid::region {1 2 3} vgs] [::warpipe::gmid::region {3 2 1} vgs] \
        [::warpipe::gmid::region {1 3 2} ft_hz] [::warpipe::gmid::region {1 1 2} id_per_w]
} -result {{0 2} {0 2} {} {}}

# ngspice output and table rows

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test gmid-7.1 {sweep data is read by vector name} -body {
    set path [write_text [file join $scratch good.data] \
        " v-sweep a b v-sweep\n 2.0e-01 1.0e+00 -2.5e-03 2.0e-01\n 2.1e-01 1.5e+00 -3.0e-03 2.1e-01\n"]
    ::warpipe::gmid::read_sweep $path {a b v-sweep} 2
} -result {a {1.0 1.5} b {-0.0025 -0.003} v-sweep {0.2 0.21}}

test gmid-7.2 {a NaN in the sweep data fails} -body {
    set path [write_text [file join $scratch nan.data] \
        " v-sweep a\n 2.0e-01 1.0e+00\n 2.1e-01 -nan\n"]
    failure {::warpipe::gmid::read_sweep $path a 2}
} -match glob -result {{WARPIPE GMID OUTPUT *nan.data} {*line 3, a: '-nan' is not a number}}

test gmid-7.3 {a missing vector fails} -body {
    set path [write_text [file join $scratch vector.data] " v-sweep a\n 2.0e-01 1.0e+00\n"]
    failure {::warpipe::gmid::read_sweep $path {a b} 1}
} -match glob -result {{WARPIPE GMID OUTPUT *} {*vector b is missing}}

test gmid-7.4 {a short sweep fails} -body {
    set path [write_text [file join $scratch short.data] " v-sweep a\n 2.0e-01 1.0e+00\n"]
    failure {::warpipe::gmid::read_sweep $path a 2}
} -match glob -result {{WARPIPE GMID OUTPUT *} {*1 sweep points instead of 2}}

test gmid-7.5 {a short line fails} -body {
    set path [write_text [file join $scratch line.data] " v-sweep a\n 2.0e-01 1.0e+00\n 2.1e-01\n"]
    failure {::warpipe::gmid::read_sweep $path a 2}
} -match glob -result {{WARPIPE GMID OUTPUT *} {*line 3 has 1 fields instead of 2}}

test gmid-7.6 {missing sweep data fails} -body {
    failure {::warpipe::gmid::read_sweep [file join $scratch absent.data] a 2}
} -match glob -result {{WARPIPE GMID OUTPUT *absent.data} *}

proc sweep_data {device signs gds} {
    set data [dict create]
    foreach quantity {id gm gds cgg cgso cgdo cgbo vth vdsat} value [list 1e-5 1e-4 $gds 1e-14 1e-15 1e-15 0 0.5 0.1] {
        set sign [expr {$quantity in $signs ? -1 : 1}]
        dict set data [::warpipe::gmid::vector $device 0 $quantity] [list [expr {$sign * $value}]]
    }
    return $data
}

test gmid-7.7 {table row of an nfet} -body {
    split [lindex [::warpipe::gmid::device_rows nfet_01v8 [sweep_data nfet_01v8 {} 1e-6] 0.5 0.2] 0] ,
} -result [list 0.5 0.2 2e-06 10 100 [format %.8g [expr {1e-4 / (2 * acos(-1) * 1.2e-14)}]] 2.4e-15 0.5 0.1]

test gmid-7.8 {a pfet row holds magnitudes} -body {
    split [lindex [::warpipe::gmid::device_rows pfet_01v8 [sweep_data pfet_01v8 {id vth vdsat} 1e-6] 0.5 0.2] 0] ,
} -result [list 0.5 0.2 2e-06 10 100 [format %.8g [expr {1e-4 / (2 * acos(-1) * 1.2e-14)}]] 2.4e-15 0.5 0.1]

test gmid-7.9 {a non-positive gds fails} -body {
    failure {::warpipe::gmid::device_rows nfet_01v8 [sweep_data nfet_01v8 {} 0] 0.5 0.2}
} -match glob -result {{WARPIPE GMID OUTPUT nfet_01v8 0.5 0.2} {*gds is 0*}}

test gmid-7.10 {an nfet current of the wrong sign fails} -body {
    failure {::warpipe::gmid::device_rows nfet_01v8 [sweep_data nfet_01v8 id 1e-6] 0.5 0.2}
} -match glob -result {{WARPIPE GMID OUTPUT nfet_01v8 0.5 0.2} {*id is -1e-*5, not positive}}

# warpipe tables on a wrong kit

proc run_warpipe {build pdk {tools ""}} {
    set ::env(WARPIPE_BUILD) $build
    set saved_pdk $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $pdk
    set saved_path $::env(PATH)
    if {$tools ne ""} {
        set ::env(PATH) $tools:$::env(PATH)
    }
    set status 0
    try {
        set message [exec [info nameofexecutable] [file join $::repository bin warpipe] tables]
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
    } finally {
        set ::env(PDK_ROOT) $saved_pdk
        set ::env(PATH) $saved_path
        restore_build
    }
    list $status $message
}

proc old_tables {build} {
    foreach device {nfet_01v8 pfet_01v8} {
        file mkdir [file join $build tables]
        write_text [file join $build tables $device.csv] "old $device\n"
    }
}

proc table_texts {build} {
    lmap device {nfet_01v8 pfet_01v8} {
        ::warpipe::files::read [file join $build tables $device.csv]
    }
}

test gmid-8.1 {a missing kit fails and replaces nothing} -body {
    set build [file join $scratch nokit_build]
    old_tables $build
    list {*}[run_warpipe $build [file join $scratch nokit]] [table_texts $build]
} -match glob -result {1 {warpipe: kit model library *nokit/sky130A/libs.tech/combined/sky130.lib.spice is missing} {{old nfet_01v8
} {old pfet_01v8
}}}

test gmid-8.2 {a kit without the devices fails in ngspice and replaces nothing} -body {
    set build [file join $scratch empty_build]
    old_tables $build
    set library [file join $scratch nokit sky130A libs.tech combined sky130.lib.spice]
    file mkdir [file dirname $library]
    write_text $library ".lib tt\n.endl tt\n"
    set result [run_warpipe $build [file join $scratch nokit]]
    file delete -force [file join $scratch nokit]
    list {*}$result [table_texts $build]
} -match glob -result {1 {warpipe: *ngspice*} {{old nfet_01v8
} {old pfet_01v8
}}}

proc planted_ngspice {name script} {
    set tools [file join $::scratch $name]
    file mkdir $tools
    write_text [file join $tools ngspice] "#!/bin/sh\n$script\n"
    file attributes [file join $tools ngspice] -permissions 0755
    return $tools
}

test gmid-8.3 {an error line from ngspice fails although it exits with 0} -body {
    set build [file join $scratch planted_error_build]
    old_tables $build
    set tools [planted_ngspice planted_error {echo "Error: planted failure"; exit 0}]
    list {*}[run_warpipe $build $env(PDK_ROOT) $tools] [table_texts $build]
} -match glob -result {1 {warpipe: ngspice reported 'Error: planted failure', see *} {{old nfet_01v8
} {old pfet_01v8
}}}

test gmid-8.5 {warpipe tables takes no arguments} -body {
    failure {::warpipe::gmid::tables extra}
} -match glob -result {{WARPIPE GMID USAGE} *}

# tables from the kit

test gmid-9.1 {warpipe tables builds both tables from the kit} -body {
    set build [file join $scratch build]
    set start [clock milliseconds]
    set result [run_warpipe $build $env(PDK_ROOT)]
    puts "warpipe tables took [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s"
    set texts [table_texts $build]
    list $result [lmap text $texts {
        set lines [split [string trimright $text \n] \n]
        list [lindex $lines 0] [lindex $lines 1] [expr {[llength $lines] - 2}]
    }]
} -result [list {0 {}} [lrepeat 2 [list \
    "# generated by bin/warpipe tables from the kit's tt models, do not edit" \
    l_um,vgs,id_per_w,gm_id,gm_gds,ft_hz,cgg_per_w,vth,vdsat [expr {9 * 161}]]]]

test gmid-9.2 {nfet gm/ID near 0.65 V at L = 0.5 um} -setup {
    set env(WARPIPE_BUILD) [file join $scratch build]
} -body {
    set gm_id [::warpipe::gmid::lookup nfet_01v8 0.5 gm_id by vgs 0.65]
    expr {$gm_id > 8 && $gm_id < 20 ? "ok" : $gm_id}
} -cleanup restore_build -result ok

test gmid-9.3 {pfet V_SG for 1.4 uA/um at L = 0.5 um} -setup {
    set env(WARPIPE_BUILD) [file join $scratch build]
} -body {
    set vgs [::warpipe::gmid::lookup pfet_01v8 0.5 vgs by id_per_w 1.4e-6]
    expr {$vgs > 0.9 && $vgs < 1.2 ? "ok" : $vgs}
} -cleanup restore_build -result ok

test gmid-9.4 {fT at gm/ID = 10 falls with L} -setup {
    set env(WARPIPE_BUILD) [file join $scratch build]
} -body {
    lmap device {nfet_01v8 pfet_01v8} {
        set previous Inf
        set falling 1
        foreach l {0.15 0.18 0.25 0.35 0.5 0.75 1 1.5 2} {
            set ft [::warpipe::gmid::lookup $device $l ft_hz by gm_id 10]
            if {$ft >= $previous} {
                set falling "$l: $ft"
            }
            set previous $ft
        }
        set falling
    }
} -cleanup restore_build -result {1 1}

test gmid-9.5 {a NaN in the ngspice output fails and replaces nothing} -body {
    set build [file join $scratch planted_nan_build]
    old_tables $build
    set sweep [file join $scratch build tables work sweep.data]
    set tools [planted_ngspice planted_nan "awk 'NR == 50 { \$3 = \"-nan\" } { print }' $sweep > sweep.data"]
    list {*}[run_warpipe $build $env(PDK_ROOT) $tools] [table_texts $build]
} -match glob -result {1 {warpipe: *sweep.data: line 50, *: '-nan' is not a number} {{old nfet_01v8
} {old pfet_01v8
}}}

file delete -force $scratch
cleanupTests
