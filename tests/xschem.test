package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set repository [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $repository lib]
package require warpipe

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] warpipe-xschem-[pid]]
file delete -force $scratch
file mkdir $scratch
set saved_build [expr {[info exists ::env(WARPIPE_BUILD)] ? $::env(WARPIPE_BUILD) : ""}]
set saved_root $::warpipe::root
set ports {vdd vss inp inn outp outn vcm ibias}

proc restore {} {
    set ::warpipe::root $::saved_root
    if {$::saved_build eq ""} {
        unset -nocomplain ::env(WARPIPE_BUILD)
    } else {
        set ::env(WARPIPE_BUILD) $::saved_build
    }
}

# errorcode and message of a script that must fail
proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error, result $message"
    }
    list [dict get $options -errorcode] $message
}

# ok when script fails with the errorcode and every fragment in its message
proc refused {script code args} {
    set result [uplevel 1 [list failure $script]]
    if {[llength $result] != 2 || [lindex $result 0] ne $code} {
        return $result
    }
    foreach fragment $args {
        if {[string first $fragment [lindex $result 1]] < 0} {
            return "no '$fragment' in: [lindex $result 1]"
        }
    }
    return ok
}

proc read_text {path} {
    ::warpipe::files::read $path
}

proc write_text {path text} {
    ::warpipe::files::write_all [list $path $text]
}

# The provisional design point that the size command gave before the gm/ID
# sizing, written out so that the tests need neither the command nor its
# tables.
set design_point {
opamp {
    ports {vdd vss inp inn outp outn vcm ibias}
    devices {
        {w 8 l 1 nf 2 mult 1 name mb model nfet_01v8 pins {d nb g nb s vss b vss} role bias}
        {w 40 l 1 nf 8 mult 1 name mt model nfet_01v8 pins {d tail g nb s vss b vss} role bias}
        {w 40 l 0.25 nf 8 mult 1 name m1 model nfet_01v8 pins {d c1p g inp s tail b vss} role pair}
        {w 40 l 0.25 nf 8 mult 1 name m2 model nfet_01v8 pins {d c1n g inn s tail b vss} role pair}
        {w 5 l 0.25 nf 1 mult 1 name md1 model nfet_01v8 pins {d vss g vss s vss b vss} role dummy}
        {w 5 l 0.25 nf 1 mult 1 name md2 model nfet_01v8 pins {d vss g vss s vss b vss} role dummy}
        {w 20 l 0.25 nf 4 mult 1 name mc1 model nfet_01v8 pins {d x1p g ibias s c1p b vss} role first}
        {w 20 l 0.25 nf 4 mult 1 name mc2 model nfet_01v8 pins {d x1n g ibias s c1n b vss} role first}
        {w 30 l 0.35 nf 6 mult 1 name m3 model pfet_01v8 pins {d x1p g cmfb1 s vdd b vdd} role first}
        {w 30 l 0.35 nf 6 mult 1 name m4 model pfet_01v8 pins {d x1n g cmfb1 s vdd b vdd} role first}
        {w 150 l 0.35 nf 30 mult 1 name m5 model pfet_01v8 pins {d outp g x1p s vdd b vdd} role second}
        {w 150 l 0.35 nf 30 mult 1 name m6 model pfet_01v8 pins {d outn g x1n s vdd b vdd} role second}
        {w 30 l 0.5 nf 6 mult 1 name m7 model nfet_01v8 pins {d outp g cmfb2 s vss b vss} role second}
        {w 30 l 0.5 nf 6 mult 1 name m8 model nfet_01v8 pins {d outn g cmfb2 s vss b vss} role second}
        {w 4 l 0.5 nf 1 mult 1 name m9 model nfet_01v8 pins {d e1 g cms s etail b vss} role cmfb}
        {w 4 l 0.5 nf 1 mult 1 name m10 model nfet_01v8 pins {d vdd g vcm s etail b vss} role cmfb}
        {w 8 l 1 nf 2 mult 1 name m11 model nfet_01v8 pins {d etail g nb s vss b vss} role cmfb}
        {w 4 l 0.5 nf 1 mult 1 name m12 model pfet_01v8 pins {d e1 g e1 s vdd b vdd} role cmfb}
        {w 4 l 0.5 nf 1 mult 1 name m13 model pfet_01v8 pins {d cmfb2 g e1 s vdd b vdd} role cmfb}
        {w 1.2 l 0.5 nf 1 mult 1 name m14 model nfet_01v8 pins {d cmfb2 g cmfb2 s vss b vss} role cmfb}
        {w 0.35 l 4 mult 1 name rb model res_high_po_0p35 pins {p ibias m nb b vss} role bias}
        {w 0.35 l 175 mult 1 name r1 model res_high_po_0p35 pins {p x1p m cmfb1 b vss} role first}
        {w 0.35 l 175 mult 1 name r2 model res_high_po_0p35 pins {p x1n m cmfb1 b vss} role first}
        {w 0.35 l 0.5 mult 1 name r3 model res_high_po_0p35 pins {p zp m x1p b vss} role second}
        {w 0.35 l 0.5 mult 1 name r4 model res_high_po_0p35 pins {p zn m x1n b vss} role second}
        {w 0.35 l 50 mult 1 name r5 model res_high_po_0p35 pins {p outp m cms b vss} role cmfb}
        {w 0.35 l 50 mult 1 name r6 model res_high_po_0p35 pins {p outn m cms b vss} role cmfb}
        {w 16 l 16 mult 1 name c1 model cap_mim_m3_1 pins {c0 zp c1 outp} role second}
        {w 16 l 16 mult 1 name c2 model cap_mim_m3_1 pins {c0 zn c1 outn} role second}
        {w 6 l 6 mult 1 name c3 model cap_mim_m3_1 pins {c0 cmfb1 c1 x1p} role first}
        {w 6 l 6 mult 1 name c4 model cap_mim_m3_1 pins {c0 cmfb1 c1 x1n} role first}
        {w 3 l 3 mult 1 name c5 model cap_mim_m3_1 pins {c0 cms c1 outp} role cmfb}
        {w 3 l 3 mult 1 name c6 model cap_mim_m3_1 pins {c0 cms c1 outn} role cmfb}
    }
}
}

proc fresh_sizes {} {
    set path [file join $::scratch build size stage1.tcl]
    if {![file exists $path]} {
        write_text $path "# design point for a test\n[::warpipe::opamp::format_sizes $::design_point]"
    }
    return $path
}

# a size file with some device entries changed, written to name
proc edited_sizes {name edits} {
    set sizes [::warpipe::opamp::load_sizes [fresh_sizes]]
    set devices {}
    foreach device [dict get $sizes opamp devices] {
        set device_name [dict get $device name]
        if {[dict exists $edits $device_name]} {
            set device [dict merge $device [dict get $edits $device_name]]
        }
        lappend devices $device
    }
    dict set sizes opamp devices $devices
    set path [file join $::scratch sizes $name.tcl]
    write_text $path "# edited copy for a test\n[::warpipe::opamp::format_sizes $sizes]"
    return $path
}

proc unset_key {name device_name key} {
    set sizes [::warpipe::opamp::load_sizes [fresh_sizes]]
    set devices {}
    foreach device [dict get $sizes opamp devices] {
        if {[dict get $device name] eq $device_name} {
            dict unset device $key
        }
        lappend devices $device
    }
    dict set sizes opamp devices $devices
    set path [file join $::scratch sizes $name.tcl]
    write_text $path [::warpipe::opamp::format_sizes $sizes]
    return $path
}

# schematic, symbol and netlist of a size file in a directory of their own
proc build {name sizes_path} {
    set directory [file join $::scratch $name]
    ::warpipe::xschem::write $sizes_path $directory
    ::warpipe::xschem::netlist [file join $directory opamp.sch] $directory
}

proc fresh_netlist {} {
    set path [file join $::scratch fresh opamp.spice]
    if {![file exists $path]} {
        build fresh [fresh_sizes]
    }
    return $path
}

# the fresh netlist with its lines changed by string map
proc edited_netlist {name mapping} {
    set path [file join $::scratch netlists $name.spice]
    write_text $path [string map $mapping [read_text [fresh_netlist]]]
    return $path
}

proc xschem_rc {} {
    file join $::env(PDK_ROOT) sky130A libs.tech xschem xschemrc
}

# marker

set marker "generated by bin/warpipe schematic from build/size/stage1.tcl, do not edit"

test xschem-1.1 {the schematic and the symbol carry the marker on their first line} -body {
    fresh_netlist
    set lines {}
    foreach file {opamp.sch opamp.sym} {
        lappend lines [lindex [split [read_text [file join $scratch fresh $file]] \n] 0]
    }
    set lines
} -result [list \
    "v {xschem version=3.4.7 file_version=1.2 $marker" \
    "v {xschem version=3.4.7 file_version=1.2 $marker"]

test xschem-1.2 {xschem keeps the marker as the header of both files} -body {
    fresh_netlist
    set headers {}
    foreach file {opamp.sch opamp.sym} {
        set log [exec xschem -x -q -r --rcfile [xschem_rc] \
            --tcl {set bespice_listen_port {}; set undo_type memory} \
            --command {puts stderr "header: [xschem get header_text]"} \
            [file join $scratch fresh $file] </dev/null 2>@1]
        if {![regexp -line {^header: (.*)$} $log -> header]} {
            return "no header line in: $log"
        }
        lappend headers $header
    }
    set headers
} -result [list $marker $marker]

# commands

test xschem-1.3 {the schematic and netlist commands write under the build folder only} -setup {
    set root [file join $scratch tool]
    file mkdir $root
    foreach folder {bin lib scripts} {
        file copy [file join $repository $folder] [file join $root $folder]
    }
    set build [file join $scratch command_build]
    file mkdir [file join $build size]
    file copy [fresh_sizes] [file join $build size stage1.tcl]
    set ::env(WARPIPE_BUILD) $build
} -body {
    exec tclsh [file join $root bin warpipe] schematic 2>@1
    set output [exec tclsh [file join $root scripts netlist.tcl] 2>@1]
    list [lsort [glob -tails -directory [file join $build xschem] *]] \
        [lsort [glob -tails -directory [file join $build netlist] *]] \
        [file exists [file join $root xschem]] \
        [expr {$output eq "[file join $build netlist opamp.spice]: [llength [dict get \
            [::warpipe::opamp::load_sizes [fresh_sizes]] opamp devices]] devices, as in the size file"}]
} -cleanup restore -result {{opamp.sch opamp.sym} opamp.spice 0 1}

# netlist of the design point

test xschem-2.1 {the .subckt line has the cell's port order} -body {
    lassign [::warpipe::xschem::read_netlist [fresh_netlist]] name subckt_ports
    list $name $subckt_ports
} -result [list opamp $ports]

test xschem-2.2 {every device of the size file is in the netlist with its sizes} -body {
    set count [::warpipe::xschem::check_netlist [fresh_netlist] [fresh_sizes]]
    list $count [llength [dict get [::warpipe::opamp::load_sizes [fresh_sizes]] opamp devices]]
} -result {33 33}

test xschem-2.3 {device lines carry the sizes of the size file} -body {
    set devices [lindex [::warpipe::xschem::read_netlist [fresh_netlist]] 2]
    set problems {}
    foreach device [dict get [::warpipe::opamp::load_sizes [fresh_sizes]] opamp devices] {
        set values [lindex [dict get $devices [dict get $device name]] 2]
        switch -glob -- [dict get $device model] {
            res_high_po_* { set expected {l l mult mult m mult} }
            cap_mim_m3_1  { set expected {w w l l mf mult m mult} }
            default       { set expected {w w l l nf nf mult mult m mult} }
        }
        foreach {parameter key} $expected {
            if {[dict get $values $parameter] != [dict get $device $key]} {
                lappend problems "[dict get $device name] $parameter"
            }
        }
    }
    set problems
} -result {}

test xschem-2.4 {changed sizes reach the schematic and the netlist} -body {
    set path [edited_sizes changed {
        m1 {w 37.5 l 0.3 nf 5 mult 2}
        r1 {l 123}
        c1 {w 11 l 9 mult 4}
    }]
    set netlist [build changed $path]
    ::warpipe::xschem::check_netlist $netlist $path
    set devices [lindex [::warpipe::xschem::read_netlist $netlist] 2]
    set result {}
    foreach {name keys} {m1 {w l nf mult m} r1 {l mult m} c1 {w l mf m}} {
        set values [lindex [dict get $devices $name] 2]
        foreach key $keys {
            lappend result [dict get $values $key]
        }
    }
    set result
} -result {37.5 0.3 5 2 2 123 1 1 11 9 4 4}

test xschem-2.5 {a user of the symbol connects its pins in the .subckt order} -body {
    fresh_netlist
    set directory [file join $scratch fresh]
    set text "v {xschem version=3.4.7 file_version=1.2\n}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
    append text "C {opamp.sym} 0 0 0 0 {name=x1}\n"
    set number 0
    dict for {port place} $::warpipe::xschem::ports {
        lassign [lindex $place 2] x y
        append text "C {devices/iopin.sym} $x $y 0 0 {name=p[incr number] lab=net_$port}\n"
    }
    write_text [file join $directory user.sch] $text
    set netlist [::warpipe::xschem::netlist [file join $directory user.sch] $directory]
    set line [lsearch -inline -regexp [split [read_text $netlist] \n] {^x1 }]
    set expected x1
    foreach port $ports {
        lappend expected net_$port
    }
    lappend expected opamp
    expr {$line eq $expected ? "ok" : "line '$line'"}
} -result ok

# Solves the operating point of a netlist in ngspice. Returns ok when
# every device of the size file was expanded under the instance.
proc operating_point {folder netlist sizes_path} {
    set directory [file join $::scratch ngspice $folder]
    file mkdir $directory
    set deck [file join $directory op.sp]
    set listing [file join $directory expanded.txt]
    write_text $deck [join [list \
        "opamp operating point" \
        ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" \
        ".include $netlist" \
        "xdut vdd 0 inp inn outp outn vcm ibias opamp" \
        "vsupply vdd 0 1.8" \
        "vinp inp 0 0.9" \
        "vinn inn 0 0.9" \
        "vvcm vcm 0 0.9" \
        "ibias vdd ibias 20u" \
        ".control" \
        "set num_threads=1" \
        "set rndseed=1" \
        "op" \
        "print v(outp) v(outn) i(vsupply)" \
        "listing expand > $listing" \
        ".endc" \
        ".end" ""] \n]
    set ::env(OMP_NUM_THREADS) 1
    set log [exec ngspice -b $deck </dev/null 2>@1]
    foreach quantity {v(outp) v(outn) i(vsupply)} {
        if {![regexp -line "^[string map {( \\( ) \\)} $quantity] = (\\S+)$" $log -> value]
                || ![string is double -strict $value]} {
            return "no $quantity in the log:\n$log"
        }
    }

    # instances that ngspice expanded, by their name under xdut
    set names {}
    foreach line [split [read_text $listing] \n] {
        if {[regexp {^\s*[0-9]+ : [a-z]\.xdut\.x([a-z0-9_]+)[. ]} $line -> name]} {
            dict set names $name 1
        }
    }
    set expected {}
    foreach device [dict get [::warpipe::opamp::load_sizes $sizes_path] opamp devices] {
        lappend expected [string tolower [dict get $device name]]
    }
    expr {[lsort [dict keys $names]] eq [lsort $expected]
        ? "ok" : "ngspice has [lsort [dict keys $names]]"}
}

test xschem-2.6 {ngspice solves the operating point with every device of the size file} -body {
    operating_point fresh [fresh_netlist] [fresh_sizes]
} -result ok

test xschem-2.7 {ngspice solves the operating point with res_high_po_1p41 nulling resistors} -body {
    set path [edited_sizes wide_nulling {
        r3 {model res_high_po_1p41 w 1.41 l 3}
        r4 {model res_high_po_1p41 w 1.41 l 3}
    }]
    operating_point wide_nulling [build wide_nulling $path] $path
} -result ok

# size files that must fail

test xschem-3.1 {a missing size file fails, names it and replaces no file} -setup {
    set root [file join $scratch root]
    write_text [file join $root xschem opamp.sch] "committed schematic\n"
    set build [file join $scratch empty_build]
    write_text [file join $build xschem opamp.sch] "old schematic\n"
    write_text [file join $build xschem opamp.sym] "old symbol\n"
    set ::warpipe::root $root
    set ::env(WARPIPE_BUILD) $build
} -body {
    set missing [file join $build size stage1.tcl]
    list [refused {::warpipe::xschem::schematic_command} [list WARPIPE SIZES $missing] $missing] \
        [read_text [file join $build xschem opamp.sch]] \
        [read_text [file join $build xschem opamp.sym]] \
        [lsort [glob -tails -directory [file join $build xschem] *]] \
        [lsort [glob -tails -directory [file join $root xschem] *]] \
        [read_text [file join $root xschem opamp.sch]]
} -cleanup restore -result [list ok "old schematic\n" "old symbol\n" {opamp.sch opamp.sym} \
    opamp.sch "committed schematic\n"]

test xschem-3.2 {a garbled size file fails and replaces no file} -setup {
    set directory [file join $scratch garbled]
    file mkdir $directory
    write_text [file join $directory opamp.sch] "old schematic\n"
    set path [file join $scratch sizes garbled.tcl]
    write_text $path "opamp \{ports \{vdd vss\n"
} -body {
    list [refused {::warpipe::xschem::write $path $directory} [list WARPIPE SIZES $path] $path] \
        [lsort [glob -tails -directory $directory *]] \
        [read_text [file join $directory opamp.sch]]
} -result [list ok opamp.sch "old schematic\n"]

test xschem-3.3 {a device without nf fails, naming the device and the key} -body {
    set path [unset_key no_nf m5 nf]
    refused {::warpipe::xschem::write $path [file join $scratch no_nf]} \
        [list WARPIPE SIZES $path] "device 'm5'" "key 'nf'"
} -result ok

test xschem-3.4 {nf of 0 fails and nf of 1 passes} -body {
    set zero [edited_sizes nf_zero {m1 {nf 0}}]
    set one [edited_sizes nf_one {m1 {nf 1}}]
    list [refused {::warpipe::xschem::write $zero [file join $scratch nf_zero]} \
            [list WARPIPE SIZES $zero] "device 'm1'" "key 'nf'"] \
        [::warpipe::xschem::write $one [file join $scratch nf_one]]
} -result {ok {}}

test xschem-3.5 {nf that is not a decimal integer fails} -body {
    set result {}
    foreach {name value} {nf_half 2.5 nf_octal 010 nf_text two nf_empty {}} {
        set path [edited_sizes $name [list m2 [list nf $value]]]
        lappend result [refused {::warpipe::xschem::write $path [file join $scratch $name]} \
            [list WARPIPE SIZES $path] "device 'm2'" "key 'nf'"]
    }
    set result
} -result {ok ok ok ok}

test xschem-3.6 {mult of 0 fails} -body {
    set path [edited_sizes mult_zero {m3 {mult 0}}]
    refused {::warpipe::xschem::write $path [file join $scratch mult_zero]} \
        [list WARPIPE SIZES $path] "device 'm3'" "key 'mult'"
} -result ok

test xschem-3.7 {w and l of 0 fail, NaN and Inf fail, a small positive w passes} -body {
    set result {}
    foreach {name edit} {
        w_zero {mt {w 0}} l_zero {c2 {l 0}} l_negative {r1 {l -175}}
        w_nan {m4 {w NaN}} l_inf {m4 {l Inf}} w_huge {m4 {w 1e999}}
    } {
        set path [edited_sizes $name $edit]
        lappend result [refused {::warpipe::xschem::write $path [file join $scratch $name]} \
            [list WARPIPE SIZES $path] "device '[lindex $edit 0]'" "key '[lindex $edit 1 0]'"]
    }
    set path [edited_sizes w_small {m4 {w 1e-3}}]
    lappend result [::warpipe::xschem::write $path [file join $scratch w_small]]
} -result {ok ok ok ok ok ok {}}

test xschem-3.8 {a resistor width other than its model's fails} -body {
    set wide [edited_sizes r_wide {rb {w 0.3500001}}]
    set narrow [edited_sizes r_narrow {rb {w 0.3499999}}]
    set exact [edited_sizes r_exact {rb {w 0.35}}]
    list [refused {::warpipe::xschem::write $wide [file join $scratch r_wide]} \
            [list WARPIPE SIZES $wide] "device 'rb'" "res_high_po_0p35"] \
        [refused {::warpipe::xschem::write $narrow [file join $scratch r_narrow]} \
            [list WARPIPE SIZES $narrow] "device 'rb'" "res_high_po_0p35"] \
        [::warpipe::xschem::write $exact [file join $scratch r_exact]]
} -result {ok ok {}}

test xschem-3.9 {an unknown model, role or port fails and names it} -body {
    set model [edited_sizes model {m9 {model nfet_01v8_lvt}}]
    set role [edited_sizes role {m9 {role output}}]
    set sizes [::warpipe::opamp::load_sizes [fresh_sizes]]
    dict set sizes opamp ports {vdd vss inp inn outp outn vcm ibias clk}
    set port [file join $scratch sizes port.tcl]
    write_text $port [::warpipe::opamp::format_sizes $sizes]
    list [refused {::warpipe::xschem::write $model [file join $scratch model]} \
            [list WARPIPE SIZES $model] "device 'm9'" nfet_01v8_lvt] \
        [refused {::warpipe::xschem::write $role [file join $scratch role]} \
            [list WARPIPE SIZES $role] "device 'm9'" output] \
        [refused {::warpipe::xschem::write $port [file join $scratch port]} \
            [list WARPIPE SIZES $port] "port 'clk'"]
} -result {ok ok ok}

test xschem-3.10 {pins that miss or add a pin fail} -body {
    set missing [edited_sizes pins_missing {m1 {pins {d c1p g inp s tail}}}]
    set extra [edited_sizes pins_extra {c1 {pins {c0 zp c1 outp b vss}}}]
    list [refused {::warpipe::xschem::write $missing [file join $scratch pins_missing]} \
            [list WARPIPE SIZES $missing] "device 'm1'" pins] \
        [refused {::warpipe::xschem::write $extra [file join $scratch pins_extra]} \
            [list WARPIPE SIZES $extra] "device 'c1'" pins]
} -result {ok ok}

test xschem-3.11 {a device name used twice fails} -body {
    set path [edited_sizes twice {m2 {name M1}}]
    refused {::warpipe::xschem::write $path [file join $scratch twice]} \
        [list WARPIPE SIZES $path] "'M1'" twice
} -result ok

test xschem-3.12 {every res_high_po width reaches the netlist with its own subcircuit} -body {
    set path [edited_sizes widths {
        rb {model res_high_po_0p69 w 0.69}
        r1 {model res_high_po_2p85 w 2.85}
        r3 {model res_high_po_1p41 w 1.41 l 3}
        r5 {model res_high_po_5p73 w 5.73}
    }]
    set netlist [build widths $path]
    set count [::warpipe::xschem::check_netlist $netlist $path]
    set devices [lindex [::warpipe::xschem::read_netlist $netlist] 2]
    set result [list $count]
    foreach name {rb r1 r3 r5 r6} {
        lappend result [lindex [dict get $devices $name] 0]
    }
    set result
} -result {33 sky130_fd_pr__res_high_po_0p69 sky130_fd_pr__res_high_po_2p85\
    sky130_fd_pr__res_high_po_1p41 sky130_fd_pr__res_high_po_5p73 sky130_fd_pr__res_high_po_0p35}

test xschem-3.13 {a width just off a wider model's fails, naming the device} -body {
    set result {}
    foreach {name edit} {
        r1p41_wide   {r3 {model res_high_po_1p41 w 1.4100001}}
        r1p41_narrow {r3 {model res_high_po_1p41 w 1.4099999}}
        r5p73_narrow {r5 {model res_high_po_5p73 w 0.35}}
    } {
        set path [edited_sizes $name $edit]
        lappend result [refused {::warpipe::xschem::write $path [file join $scratch $name]} \
            [list WARPIPE SIZES $path] "device '[lindex $edit 0]'" [dict get [lindex $edit 1] model] \
            "key 'w'"]
    }
    set result
} -result {ok ok ok}

test xschem-3.14 {mult 2 on a resistor fails and says why, mult 2 on a MIM passes} -body {
    set resistor [edited_sizes r_mult {r3 {mult 2}}]
    set mim [edited_sizes c_mult {c3 {mult 2}}]
    list [refused {::warpipe::xschem::write $resistor [file join $scratch r_mult]} \
            [list WARPIPE SIZES $resistor] "device 'r3'" "ngspice ignores mult" "separate devices"] \
        [::warpipe::xschem::write $mim [file join $scratch c_mult]]
} -result {ok {}}

# netlists that must fail the check

test xschem-4.1 {a missing netlist fails and names it} -body {
    set path [file join $scratch netlists none.spice]
    refused {::warpipe::xschem::check_netlist $path [fresh_sizes]} [list WARPIPE NETLIST $path] $path
} -result ok

test xschem-4.2 {a line that is not understood fails with its number} -body {
    set path [edited_netlist unparsed {".ends" "R1 a b 1k\n.ends"}]
    refused {::warpipe::xschem::check_netlist $path [fresh_sizes]} [list WARPIPE NETLIST $path] \
        "R1 a b 1k" "line "
} -result ok

test xschem-4.3 {a netlist without .ends fails} -body {
    set path [edited_netlist no_ends {".ends" ""}]
    refused {::warpipe::xschem::check_netlist $path [fresh_sizes]} [list WARPIPE NETLIST $path] .ends
} -result ok

test xschem-4.4 {an empty netlist fails} -body {
    set path [file join $scratch netlists empty.spice]
    write_text $path ""
    refused {::warpipe::xschem::check_netlist $path [fresh_sizes]} [list WARPIPE NETLIST $path] .subckt
} -result ok

test xschem-4.5 {a missing device fails and is named} -body {
    set text [read_text [fresh_netlist]]
    set lines [lsearch -all -inline -not -regexp [split $text \n] {^Xm14 |^\+ pd=}]
    set path [file join $scratch netlists missing.spice]
    write_text $path [join $lines \n]
    refused {::warpipe::xschem::check_netlist $path [fresh_sizes]} [list WARPIPE NETLIST $path] \
        "m14: missing"
} -result ok

test xschem-4.6 {a device that is not in the size file fails and is named} -body {
    set path [edited_netlist extra {".ends" "Xm99 a b c d sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 mult=1 m=1\n.ends"}]
    refused {::warpipe::xschem::check_netlist $path [fresh_sizes]} [list WARPIPE NETLIST $path] \
        "Xm99: not in the size file"
} -result ok

test xschem-4.7 {a changed W, L, nf, mult or m fails and names the device} -body {
    set result {}
    foreach {name mapping fragment} {
        w  {"Xm1 c1p inp tail vss sky130_fd_pr__nfet_01v8 L=0.25 W=40 " "Xm1 c1p inp tail vss sky130_fd_pr__nfet_01v8 L=0.25 W=40.1 "} "m1: w="
        l  {"Xm1 c1p inp tail vss sky130_fd_pr__nfet_01v8 L=0.25 " "Xm1 c1p inp tail vss sky130_fd_pr__nfet_01v8 L=0.26 "} "m1: l="
        nf {"Xm2 c1n inn tail vss sky130_fd_pr__nfet_01v8 L=0.25 W=40 nf=8 " "Xm2 c1n inn tail vss sky130_fd_pr__nfet_01v8 L=0.25 W=40 nf=7 "} "m2: nf="
        m  {"Xc1 zp outp sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1 m=1" "Xc1 zp outp sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1 m=2"} "c1: m="
        mult {"Xr1 cmfb1 x1p vss sky130_fd_pr__res_high_po_0p35 L=175 mult=1" "Xr1 cmfb1 x1p vss sky130_fd_pr__res_high_po_0p35 L=175 mult=2"} "r1: mult="
    } {
        set path [edited_netlist changed_$name $mapping]
        if {[read_text $path] eq [read_text [fresh_netlist]]} {
            lappend result "$name: nothing changed"
            continue
        }
        lappend result [refused {::warpipe::xschem::check_netlist $path [fresh_sizes]} \
            [list WARPIPE NETLIST $path] $fragment]
    }
    set result
} -result {ok ok ok ok ok}

test xschem-4.8 {swapped ports, nodes or subcircuit fail} -body {
    set result {}
    foreach {name mapping fragment} {
        ports {".subckt opamp vdd vss inp inn" ".subckt opamp vdd vss inn inp"} ports
        nodes {"Xm1 c1p inp tail vss" "Xm1 tail inp c1p vss"} "m1: nodes"
        model {"Xm3 x1p cmfb1 vdd vdd sky130_fd_pr__pfet_01v8" "Xm3 x1p cmfb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt"} "m3: subcircuit"
        name {".subckt opamp " ".subckt opamp2 "} "opamp2"
    } {
        set path [edited_netlist swapped_$name $mapping]
        if {[read_text $path] eq [read_text [fresh_netlist]]} {
            lappend result "$name: nothing changed"
            continue
        }
        lappend result [refused {::warpipe::xschem::check_netlist $path [fresh_sizes]} \
            [list WARPIPE NETLIST $path] $fragment]
    }
    set result
} -result {ok ok ok ok}

test xschem-4.9 {a garbled size value in the netlist fails} -body {
    set path [edited_netlist garbled {"Xm5 outp x1p vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 " "Xm5 outp x1p vdd vdd sky130_fd_pr__pfet_01v8 L=0.35u "}]
    refused {::warpipe::xschem::check_netlist $path [fresh_sizes]} [list WARPIPE NETLIST $path] \
        "m5: l='0.35u' is not a decimal number"
} -result ok

# netlisting that must fail

test xschem-5.1 {netlisting a missing schematic fails and names it} -body {
    set path [file join $scratch none opamp.sch]
    refused {::warpipe::xschem::netlist $path [file join $scratch none]} [list WARPIPE NETLIST $path] $path
} -result ok

test xschem-5.2 {a symbol that xschem cannot find fails the netlist and leaves none} -body {
    fresh_netlist
    set directory [file join $scratch lost_symbol]
    file mkdir $directory
    set text [read_text [file join $scratch fresh opamp.sch]]
    set text [string map {sky130_fd_pr/cap_mim_m3_1.sym sky130_fd_pr/cap_mim_m3_9.sym} $text]
    write_text [file join $directory opamp.sch] $text
    write_text [file join $directory opamp.spice] "stale\n"
    set schematic [file join $directory opamp.sch]
    list [refused {::warpipe::xschem::netlist $schematic $directory} [list WARPIPE NETLIST $schematic] xschem] \
        [file exists [file join $directory opamp.spice]]
} -result {ok 0}

# the bias cell beside the op-amp

set bias_point {
bias {
    ports {vdd vss ibias ib1 ib2}
    devices {
        {model nfet_01v8 w 44.22 l 6 nf 6 mult 1 name m1 pins {d ibias g ibias s vss b vss} role nfet_mirror}
        {model nfet_01v8 w 44.22 l 6 nf 6 mult 1 name m2 pins {d pgate g ibias s vss b vss} role nfet_mirror}
        {model nfet_01v8 w 7.37 l 6 nf 1 mult 1 name md1 pins {d vss g vss s vss b vss} role dummy}
        {model nfet_01v8 w 7.37 l 6 nf 1 mult 1 name md2 pins {d vss g vss s vss b vss} role dummy}
        {model pfet_01v8 w 87.6 l 3 nf 10 mult 1 name m3 pins {d pgate g pgate s vdd b vdd} role pfet_mirror}
        {model pfet_01v8 w 87.6 l 3 nf 10 mult 1 name m4 pins {d ib1 g pgate s vdd b vdd} role pfet_mirror}
        {model pfet_01v8 w 87.6 l 3 nf 10 mult 1 name m5 pins {d ib2 g pgate s vdd b vdd} role pfet_mirror}
    }
}
}

# a size file of both cells, the bias cell's entry changed by a script
proc two_cells {name {script {}}} {
    set sizes [dict merge $::design_point $::bias_point]
    dict set sizes bias [apply [list {bias} "$script\nreturn \$bias"] [dict get $sizes bias]]
    set path [file join $::scratch sizes $name.tcl]
    write_text $path "# both cells for a test\n[::warpipe::opamp::format_sizes $sizes]"
    return $path
}

proc bias_netlist {} {
    set path [file join $::scratch both bias.spice]
    if {![file exists $path]} {
        ::warpipe::xschem::write [two_cells both] [file join $::scratch both]
        ::warpipe::xschem::netlist [file join $::scratch both bias.sch] [file join $::scratch both]
    }
    return $path
}

test xschem-6.1 {every cell of the size file gets a schematic and a symbol with the marker} -body {
    bias_netlist
    set directory [file join $scratch both]
    set first "v \{xschem version=3.4.7 file_version=1.2 $marker"
    list [lsort [glob -tails -directory $directory *.sch *.sym]] \
        [lmap file {bias.sch bias.sym} {
            expr {[lindex [split [read_text [file join $directory $file]] \n] 0] eq $first ? "ok" : $file}
        }]
} -result {{bias.sch bias.sym opamp.sch opamp.sym} {ok ok}}

test xschem-6.2 {the bias netlist has its own ports in order and every device with its sizes} -body {
    lassign [::warpipe::xschem::read_netlist [bias_netlist]] name subckt_ports
    list $name $subckt_ports [::warpipe::xschem::check_netlist [bias_netlist] [two_cells both]] \
        [::warpipe::xschem::check_netlist [bias_netlist] [two_cells both] bias]
} -result {bias {vdd vss ibias ib1 ib2} 7 7}

test xschem-6.3 {the bias netlist checked as the op-amp, or as a cell the size file lacks, fails} -body {
    set only_opamp [fresh_sizes]
    list [refused {::warpipe::xschem::check_netlist [bias_netlist] [two_cells both] opamp} \
            [list WARPIPE NETLIST [bias_netlist]] ".subckt is 'bias', not opamp" "mb: missing"] \
        [refused {::warpipe::xschem::check_netlist [bias_netlist] $only_opamp} \
            [list WARPIPE NETLIST [bias_netlist]] ".subckt is 'bias', which is no cell"]
} -result {ok ok}

test xschem-6.4 {a changed output device in the bias netlist fails and names it} -body {
    set text [read_text [bias_netlist]]
    set path [file join $scratch netlists bias_changed.spice]
    write_text $path [string map {"Xm5 ib2 pgate vdd vdd sky130_fd_pr__pfet_01v8 L=3 " "Xm5 ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8 L=3 "} $text]
    list [expr {[read_text $path] ne $text}] \
        [refused {::warpipe::xschem::check_netlist $path [two_cells both]} [list WARPIPE NETLIST $path] "m5: nodes"]
} -result {1 ok}

test xschem-6.5 {a user of the bias symbol connects its pins in the .subckt order} -body {
    bias_netlist
    set directory [file join $scratch both]
    set text "v {xschem version=3.4.7 file_version=1.2\n}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
    append text "C {bias.sym} 0 0 0 0 {name=x1}\n"
    set number 0
    foreach port {vdd vss ibias ib1 ib2} {
        lassign [lindex [dict get $::warpipe::xschem::bias_ports $port] 2] x y
        append text "C {devices/iopin.sym} $x $y 0 0 {name=p[incr number] lab=net_$port}\n"
    }
    write_text [file join $directory bias_user.sch] $text
    set netlist [::warpipe::xschem::netlist [file join $directory bias_user.sch] $directory]
    lsearch -inline -regexp [split [read_text $netlist] \n] {^x1 }
} -result {x1 net_vdd net_vss net_ibias net_ib1 net_ib2 bias}

test xschem-6.6 {the bias symbol's box holds its outputs, 2 or 16} -body {
    set result {}
    foreach count {2 16} {
        set ports {vdd vss ibias}
        for {set k 1} {$k <= $count} {incr k} {
            lappend ports ib$k
        }
        set text [::warpipe::xschem::symbol bias [dict create ports $ports devices {}]]
        set ys {}
        foreach line [split $text \n] {
            if {[regexp {^L 4 (-?80) (\S+) (-?80) (\S+) } $line -> x0 y0 x1 y1] && $x0 == -$x1} {
                lappend ys $y0
            }
        }
        lappend result [lsort -integer $ys] [regexp "name=ib$count dir=out" $text]
    }
    set result
} -result {{-60 60} 1 {-60 280} 1}

test xschem-6.7 {a cell without drawing tables, a role of the other cell and an unplaced port fail} -body {
    set sizes [dict merge $design_point $bias_point]
    dict set sizes filter [dict get $sizes bias]
    set unknown [file join $scratch sizes unknown_cell.tcl]
    write_text $unknown [::warpipe::opamp::format_sizes $sizes]
    set role [two_cells bias_role {lset bias 3 0 [dict replace [lindex $bias 3 0] role pair]}]
    set port [two_cells bias_port {lset bias 1 {vdd vss ibias ib1 ib17}}]
    list [refused {::warpipe::xschem::write $unknown [file join $scratch unknown_cell]} \
            [list WARPIPE SIZES $unknown] "cell 'filter'"] \
        [refused {::warpipe::xschem::write $role [file join $scratch bias_role]} \
            [list WARPIPE SIZES $role] "bias: device 'm1': role 'pair'"] \
        [refused {::warpipe::xschem::write $port [file join $scratch bias_port]} \
            [list WARPIPE SIZES $port] "bias: port 'ib17'"] \
        [file exists [file join $scratch unknown_cell opamp.sch]]
} -result {ok ok ok 0}

test xschem-6.8 {ngspice mirrors 20 uA into both outputs of the bias netlist} -body {
    set directory [file join $scratch ngspice bias]
    file mkdir $directory
    set deck [file join $directory op.sp]
    write_text $deck [join [list \
        "bias operating point" \
        ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" \
        ".include [bias_netlist]" \
        "xdut vdd 0 ibias ib1 ib2 bias" \
        "vsupply vdd 0 1.8" \
        "ibias vdd ibias 20u" \
        "vout1 ib1 0 0.7" \
        "vout2 ib2 0 0.7" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "print i(vout1) i(vout2)" \
        ".endc" \
        ".end" ""] \n]
    set ::env(OMP_NUM_THREADS) 1
    set log [exec ngspice -b $deck </dev/null 2>@1]
    lmap source {vout1 vout2} {
        if {![regexp -line "^i\\($source\\) = (\\S+)$" $log -> value]} {
            return "no i($source) in the log:\n$log"
        }
        expr {abs($value / 20e-6 - 1) < 0.05 ? "ok" : $value}
    }
} -result {ok ok}

test xschem-6.9 {the netlist command netlists every cell} -setup {
    set build [file join $scratch both_build]
    file mkdir [file join $build size]
    file copy -force [two_cells both] [file join $build size stage1.tcl]
    set ::env(WARPIPE_BUILD) $build
} -body {
    exec tclsh [file join $repository bin warpipe] schematic 2>@1
    set output [exec tclsh [file join $repository scripts netlist.tcl] 2>@1]
    list [lsort [glob -tails -directory [file join $build netlist] *]] \
        [expr {$output eq [join [list \
            "[file join $build netlist opamp.spice]: 33 devices, as in the size file" \
            "[file join $build netlist bias.spice]: 7 devices, as in the size file"] \n]}]
} -cleanup restore -result {{bias.spice opamp.spice} 1}

# cells placed as instances in another cell

set filter_ports {vdd vss inp inn sump sumn outp outn vcm ibias}
set first_pins {vdd vdd vss vss inp sump inn sumn outp o1p outn o1n vcm vcm ibias ib1}

proc filter_sizes {name model} {
    dict create opamp [dict get $::design_point opamp] \
        residue_filter [dict create ports $::filter_ports devices [list \
            [dict create model $model name $name pins $::first_pins role first]]]
}

test xschem-7.1 {an op-amp instance in the filter reads, with the op-amp's ports as its pins} -body {
    set sizes [::warpipe::xschem::check_sizes test.tcl [filter_sizes xa1 opamp]]
    dict get [::warpipe::xschem::symbol_of $sizes opamp] order
} -result {vdd vss inp inn outp outn vcm ibias}

test xschem-7.2 {an instance of a cell not named x... is refused, since SPICE reads a as a code model} -body {
    refused {::warpipe::xschem::check_sizes test.tcl [filter_sizes a1 opamp]} \
        {WARPIPE SIZES test.tcl} "device 'a1'" "must be named x"
} -result ok

test xschem-7.3 {a cell holding an instance of itself is refused} -body {
    set sizes [filter_sizes xa1 residue_filter]
    dict set sizes residue_filter devices [list [dict create model residue_filter name xa1 \
        pins [concat {*}[lmap port $::filter_ports {list $port $port}]] role first]]
    refused {::warpipe::xschem::check_sizes test.tcl $sizes} {WARPIPE SIZES test.tcl} "instance of itself"
} -result ok

test xschem-7.4 {an instance whose pins are not the cell's ports is refused} -body {
    set sizes [filter_sizes xa1 opamp]
    dict set sizes residue_filter devices [list [dict create model opamp name xa1 \
        pins [lrange $::first_pins 0 end-2] role first]]
    refused {::warpipe::xschem::check_sizes test.tcl $sizes} {WARPIPE SIZES test.tcl} "do not name exactly the pins"
} -result ok

proc filter_netlist {name blocks} {
    set path [file join $::scratch filter $name.spice]
    set text "** test netlist\n.subckt residue_filter $::filter_ports\n"
    append text "xa1 vdd vss sump sumn o1p o1n vcm ib1 opamp\n.ends\n"
    foreach block $blocks {
        append text ".subckt $block vdd vss\nxm1 vdd vss vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1\n.ends\n"
    }
    write_text $path "$text.end\n"
    return $path
}

test xschem-7.5 {the netlist reader takes the first .subckt and names the ones below it} -body {
    lassign [::warpipe::xschem::read_netlist [filter_netlist below {opamp bias}]] name ports devices subckts
    list $name [dict keys $devices] [lindex [dict get $devices a1] 0] $subckts
} -result {residue_filter a1 opamp {opamp bias}}

test xschem-7.6 {a netlist of the filter with its op-amp's .subckt agrees with the size file} -body {
    set path [file join $scratch filter sizes.tcl]
    write_text $path "# test\n[::warpipe::opamp::format_sizes [filter_sizes xa1 opamp]]"
    ::warpipe::xschem::check_netlist [filter_netlist whole opamp] $path residue_filter
} -result 1

test xschem-7.7 {a netlist of the filter without its op-amp's .subckt is refused} -body {
    set path [file join $scratch filter sizes.tcl]
    set netlist [filter_netlist bare {}]
    refused {::warpipe::xschem::check_netlist $netlist $path residue_filter} \
        [list WARPIPE NETLIST $netlist] "no .subckt opamp"
} -result ok

file delete -force $scratch
cleanupTests
