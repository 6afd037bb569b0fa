namespace eval ::guard_case {
    variable here [file dirname [file normalize [info script]]]
}

# One nfet_01v8 finger (w 2, l 0.5) from the kit's generator, without the
# generator's own guard ring, in a cell of its own. The cell origin is the
# centre of the gate, and the gate contact pads lie from y 1.16 to 1.39 um
# within 0.23 um of it.
proc ::guard_case::device {} {
    load pair_finger
    set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
        {w 2 l 0.5 nf 1 m 1 guard 0}]
    sky130::sky130_fd_pr__nfet_01v8_draw $parameters
}

proc ::guard_case::paint_box {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc ::guard_case::erase_box {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    erase $layer
}

# finger centred at x on the axis, with its gate pad labelled net
proc ::guard_case::finger {x net} {
    box values ${x}um 0 ${x}um 0
    getcell pair_finger child 0 0
    paint_box metal1 [expr {$x - 0.23}] 1.16 [expr {$x + 0.23}] 1.39
    label $net c metal1
}

# p+ tap ring 0.5 um wide with its outer edge on the given box
proc ::guard_case::ring {x1 y1 x2 y2} {
    paint_box psd $x1 $y1 $x2 [expr {$y1 + 0.5}]
    paint_box psd $x1 [expr {$y2 - 0.5}] $x2 $y2
    paint_box psd $x1 $y1 [expr {$x1 + 0.5}] $y2
    paint_box psd [expr {$x2 - 0.5}] $y1 $x2 $y2
}

# tap contact with a local interconnect pad centred on x y, labelled net
# unless net is empty
proc ::guard_case::tap_contact {x y net} {
    paint_box psc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    paint_box li [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
    if {$net ne ""} {
        label $net c li
    }
}

# Draws every named case into its own top cell and writes name.gds into
# directory. Each case script draws into the current cell.
proc ::guard_case::draw_all {directory names} {
    variable here
    device
    foreach name $names {
        load $name
        source [file join $here $name.tcl]
        gds write [file join $directory $name.gds]
    }
}
