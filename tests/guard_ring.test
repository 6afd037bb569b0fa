package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root scripts check_guard_ring.tcl]
set cases [file join $root tests cases guard_ring]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] warpipe-guard-ring-[pid]]
file delete -force $scratch
file mkdir $scratch

namespace eval ::guard_ring {
    variable library_only 1
}
source $script

# helpers

proc magic_command {} {
    list magic -dnull -noconsole \
        -rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
}

# Runs the check as the Makefile does, with env arguments (for example
# GUARD_RING_GDS=path, or -u GUARD_RING_GDS), and returns its exit status
# and its result line.
proc run_check {arguments} {
    set command [list env {*}$arguments {*}[magic_command] $::script]
    if {[catch {exec {*}$command < /dev/null 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
    } else {
        set status 0
    }
    set lines [lsearch -all -inline -glob [split $output \n] {guard ring: *}]
    if {[llength $lines] != 1} {
        return [list $status "[llength $lines] result lines in: $output"]
    }
    return [list $status [lindex $lines 0]]
}

proc check_case {name {cell ""}} {
    if {$cell eq ""} {
        set cell $name
    }
    run_check [list GUARD_RING_GDS=[file join $::scratch $name.gds] GUARD_RING_CELL=$cell]
}

# error code and message of a script that must fail
proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error, result $message"
    }
    list [dict get $options -errorcode] $message
}

proc write_binary {name data} {
    set path [file join $::scratch $name]
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
    return $path
}

# Every layout case is drawn in one Magic run before the tests.
set drawn {closed gap floating inn_outside inp_outside no_pair one_side no_vss_label}
set driver [file join $scratch draw_cases.tcl]
set channel [open $driver w]
puts $channel [list source [file join $cases draw.tcl]]
puts $channel [list set names $drawn]
puts $channel [list set directory $scratch]
puts $channel {if {[catch {guard_case::draw_all $directory $names} message]} {
    puts "drawing failed: $message"
    exit 1
}
exit 0}
close $channel
set drawing [catch {exec {*}[magic_command] $driver < /dev/null 2>@1} drawing_output]

# enclosure on a grid

set square {{0 0 100 10} {0 90 100 100} {0 10 10 90} {90 10 100 90}}

test guard-ring-grid-closed {a point inside a closed ring is enclosed} {
    ::guard_ring::open_points $square {{50 50}}
} {}

test guard-ring-grid-gap {a gap of one unit opens the ring} {
    ::guard_ring::open_points {{0 0 100 10} {0 90 50 100} {51 90 100 100}
        {0 10 10 90} {90 10 100 90}} {{50 50}}
} {0}

test guard-ring-grid-corner {sides that meet only at a corner leave a gap} {
    ::guard_ring::open_points {{0 0 100 10} {0 90 90 100} {0 10 10 90}
        {90 10 100 90}} {{50 50}}
} {0}

test guard-ring-grid-outside-first {the first point lies outside} {
    ::guard_ring::open_points $square {{150 50} {50 50}}
} {0}

test guard-ring-grid-outside-second {the second point lies outside} {
    ::guard_ring::open_points $square {{50 50} {150 50}}
} {1}

test guard-ring-grid-just-outside {a point one unit past the ring's outer edge is open} {
    ::guard_ring::open_points $square {{100 50} {89 50}}
} {0}

test guard-ring-grid-overlap {a transistor on the tap is refused} {
    failure {::guard_ring::open_points $square {{5 50}}}
} {GUARD_RING {the transistor at (5, 50) overlaps the tap}}

test guard-ring-merge {a row of contacts between tap strips merges into one rectangle} {
    ::guard_ring::merge_rects {{0 0 10 2} {0 2 3 4} {3 2 5 4} {5 2 10 4} {0 4 10 6}}
} {{0 0 10 6}}

test guard-ring-merge-separate {rectangles that do not share a whole edge stay apart} {
    lsort [::guard_ring::merge_rects {{0 0 10 2} {0 2 5 4}}]
} {{0 0 10 2} {0 2 5 4}}

# extraction records

set ext_lines {
    {node "inp" 0 0 -529 -288 p 0 0}
    {equiv "inp" "gate_a"}
    {device msubckt sky130_fd_pr__nfet_01v8 -529 -200 -528 -199 l=100 w=400 "vss" "gate_a" 200 0 "a_1#" 400 0 "a_2#" 400 0}
    {device msubckt sky130_fd_pr__nfet_01v8 271 -200 272 -199 l=100 w=400 "vss" "inn" 200 0 "a_3#" 400 0 "a_4#" 400 0}
    {device msubckt sky130_fd_pr__nfet_01v8 500 -200 501 -199 l=100 w=400 "inp" "bias" 200 0 "inn" 400 0 "inp" 400 0}
    {device rsubckt sky130_fd_pr__res_high_po_0p35 0 0 1 1 l=800 w=70 "vss" "inp" 0 0 "inn" 0 0}
}

test guard-ring-ext {gates are found through equiv names and other devices are skipped} {
    ::guard_ring::ext_transistors [join $ext_lines \n]
} {{sky130_fd_pr__nfet_01v8 -529 -200 {gate_a inp}} {sky130_fd_pr__nfet_01v8 271 -200 inn} {sky130_fd_pr__nfet_01v8 500 -200 bias}}

test guard-ring-pair {only gates on inp or inn make the pair, whatever the other terminals} {
    ::guard_ring::pair_transistors [::guard_ring::ext_transistors [join $ext_lines \n]]
} {{sky130_fd_pr__nfet_01v8 -529 -200 {gate_a inp} inp} {sky130_fd_pr__nfet_01v8 271 -200 inn inn}}

test guard-ring-ext-short {a transistor record without its gate is refused} {
    failure {::guard_ring::ext_transistors {device msubckt sky130_fd_pr__nfet_01v8 0 0 1 1 l=100 w=400 "vss" "inp"}}
} {GUARD_RING {line 1 is not a transistor record: 'device msubckt sky130_fd_pr__nfet_01v8 0 0 1 1 l=100 w=400 "vss" "inp"'}}

test guard-ring-ext-octal {a coordinate with a leading zero is refused} {
    lindex [failure {::guard_ring::ext_transistors {device msubckt nfet 010 0 11 1 "vss" "inp" 0 0 "a" 0 0}}] 0
} GUARD_RING

test guard-ring-ext-class {an unknown device class is refused} {
    lindex [failure {::guard_ring::ext_transistors {device fet nfet 0 0 1 1 "vss" "inp" 0 0 "a" 0 0}}] 1
} {line 1 has an unknown device class 'fet': 'device fet nfet 0 0 1 1 "vss" "inp" 0 0 "a" 0 0'}

test guard-ring-ext-subcell {a subcell left in the flattened layout is refused} {
    lindex [failure {::guard_ring::ext_transistors {use pair pair_0 1 0 0 0 1 0}}] 0
} GUARD_RING

# layout files

test guard-ring-mag-scale {a file without magscale is on the lambda grid} {
    ::guard_ring::mag_rects "magic\n<< psubdiff >>\nrect -5 0 5 3\n<< metal1 >>\nrect 0 0 1 1\n<< end >>\n" \
        {psubdiff psubdiffcont} {1 2}
} {psubdiff {{-10 0 10 6}} psubdiffcont {}}

test guard-ring-mag-half {magscale 1 2 is the internal grid of the kit} {
    ::guard_ring::mag_rects "magic\nmagscale 1 2\n<< psubdiffcont >>\nrect -5 0 5 3\n<< end >>\n" \
        {psubdiff psubdiffcont} {1 2}
} {psubdiff {} psubdiffcont {{-5 0 5 3}}}

test guard-ring-mag-off-grid {a coordinate finer than the internal grid is refused} {
    failure {::guard_ring::mag_rects "magscale 1 4\n<< psubdiff >>\nrect 1 0 4 4\n<< end >>\n" psubdiff {1 2}}
} {GUARD_RING {coordinate 1 is off the internal grid}}

test guard-ring-mag-garbled {a tap line that is not a rectangle is refused} {
    failure {::guard_ring::mag_rects "magscale 1 2\n<< psubdiff >>\ntri 0 0 4 4 ne\n<< end >>\n" psubdiff {1 2}}
} {GUARD_RING {line 3 of the psubdiff paint is not a rectangle: 'tri 0 0 4 4 ne'}}

test guard-ring-mag-empty-rect {a rectangle without area is refused} {
    lindex [failure {::guard_ring::mag_rects "<< psubdiff >>\nrect 4 0 4 4\n<< end >>\n" psubdiff {1 2}}] 0
} GUARD_RING

test guard-ring-mag-truncated {a layout file without its end marker is refused} {
    failure {::guard_ring::mag_rects "magscale 1 2\n<< psubdiff >>\nrect 0 0 4 4\n" psubdiff {1 2}}
} {GUARD_RING {no end marker in the saved layout}}

test guard-ring-labels {rlabel and flabel lines} {
    ::guard_ring::mag_labels [join {
        "magscale 1 2"
        "rlabel locali s -980 -40 -920 40 4 vss"
        "flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 inp"
        "port 1 nsew"
        "<< end >>"
    } \n] {1 2}
} {{locali -980 -40 -920 40 vss} {metal1 29 -17 63 17 inp}}

test guard-ring-labels-garbled {a label line without its text is refused} {
    failure {::guard_ring::mag_labels "rlabel metal1 s 0 0 4 4 0\n<< end >>" {1 2}}
} {GUARD_RING {line 1 is not a label: 'rlabel metal1 s 0 0 4 4 0'}}

# GDS stream

set header [binary format SccS 6 0 2 600]
set endlib [binary format Scc 4 4 0]

test guard-ring-gds-complete {a stream that ends in ENDLIB, padded with zeros} {
    ::guard_ring::gds_complete [write_binary padded.gds $header$endlib[string repeat \0 10]]
} {}

test guard-ring-gds-no-endlib {a stream without ENDLIB is refused} {
    set path [write_binary no_endlib.gds $header]
    string equal [failure {::guard_ring::gds_complete $path}] \
        [list GUARD_RING "$path: not a complete GDS stream (record at byte 6)"]
} 1

test guard-ring-gds-short-record {a record shorter than its header is refused} {
    set path [write_binary short.gds [binary format Scc 2 0 2]$endlib]
    lindex [failure {::guard_ring::gds_complete $path}] 0
} GUARD_RING

test guard-ring-gds-trailing {data after ENDLIB is refused} {
    set path [write_binary trailing.gds $header${endlib}x]
    string equal [failure {::guard_ring::gds_complete $path}] \
        [list GUARD_RING "$path: data after the end of the GDS library"]
} 1

# the check in Magic on drawn layouts

test guard-ring-draw {every layout case is drawn} {
    set missing {}
    foreach name $drawn {
        if {![file isfile [file join $scratch $name.gds]]} {
            lappend missing $name
        }
    }
    if {$drawing || [llength $missing]} {
        return "missing $missing after: $drawing_output"
    }
    return drawn
} drawn

test guard-ring-closed {a pair inside a closed ring on vss passes} {
    check_case closed
} {0 {guard ring: PASS 2 input pair transistors of closed (1 on inp, 1 on inn) enclosed by p+ tap on vss}}

test guard-ring-gap {one 5 nm gap in the ring fails} {
    check_case gap
} {1 {guard ring: FAIL gap: 2 of 2 input pair transistors not enclosed by p+ tap on vss: inn gate at (1.250, -1.000) um, inp gate at (-1.750, -1.000) um}}

test guard-ring-floating {a ring joined to the vss tap only through the p-well fails} {
    check_case floating
} {1 {guard ring: FAIL floating: 2 of 2 input pair transistors not enclosed by p+ tap on vss: inn gate at (1.250, -1.000) um, inp gate at (-1.750, -1.000) um}}

test guard-ring-inn-outside {the inn transistor outside the ring fails} {
    check_case inn_outside
} {1 {guard ring: FAIL inn_outside: 1 of 2 input pair transistors not enclosed by p+ tap on vss: inn gate at (1.250, -1.000) um}}

test guard-ring-inp-outside {the inp transistor outside the ring fails} {
    check_case inp_outside
} {1 {guard ring: FAIL inp_outside: 1 of 2 input pair transistors not enclosed by p+ tap on vss: inp gate at (-1.750, -1.000) um}}

test guard-ring-no-pair {a layout without gates on inp or inn fails} {
    check_case no_pair
} {1 {guard ring: FAIL no_pair: no input pair, no transistor has its gate on inp}}

test guard-ring-one-side {a single transistor on inp is not a pair and fails} {
    check_case one_side
} {1 {guard ring: FAIL one_side: no input pair, no transistor has its gate on inn}}

test guard-ring-no-vss-label {a ring whose tap carries no vss label fails} {
    check_case no_vss_label
} {1 {guard ring: FAIL no_vss_label: no vss label on wiring}}

test guard-ring-wrong-cell {a cell name that the layout lacks fails} {
    string map [list $scratch SCRATCH] [check_case closed nocell]
} {1 {guard ring: FAIL SCRATCH/closed.gds: no cell nocell}}

test guard-ring-missing-file {a missing layout file fails} {
    string map [list $scratch SCRATCH] [check_case missing]
} {1 {guard ring: FAIL SCRATCH/missing.gds: no such readable file}}

test guard-ring-garbled-file {a file that is not GDS fails} {
    write_binary garbled.gds "not a GDS stream\n"
    string map [list $scratch SCRATCH] [check_case garbled]
} {1 {guard ring: FAIL SCRATCH/garbled.gds: not a complete GDS stream (record at byte 0)}}

test guard-ring-truncated-file {the closed case without its last record fails} {
    set channel [open [file join $scratch closed.gds] rb]
    set data [read $channel]
    close $channel
    set path [write_binary truncated.gds [string range $data 0 end-4]]
    string equal [check_case truncated closed] [list 1 "guard ring: FAIL $path:\
        not a complete GDS stream (record at byte [expr {[string length $data] - 4}])"]
} 1

test guard-ring-unset {the check fails without a layout path} {
    run_check {-u GUARD_RING_GDS GUARD_RING_CELL=closed}
} {1 {guard ring: FAIL GUARD_RING_GDS is not set}}

test guard-ring-outside-magic {the check fails outside Magic} {
    list [catch {exec [info nameofexecutable] $script < /dev/null 2>@1} output] $output
} {1 {guard ring: FAIL not running in Magic
child process exited abnormally}}

file delete -force $scratch
cleanupTests
