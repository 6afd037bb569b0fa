# The thirty switches stand in one row over the channel, each above the
# terminal of its own unit resistor, and the unit resistors lie whole in
# five stacked lines below, the two sides of each unit mirrored through
# the centre of the array. The sums are quiet nets between vss shields.
::warpipe::magic::assembly dac {
    rows {
        top    {}
        bottom {resistors}
    }
    arrays {}
    resistors {ru}
    unit_lines 1
    follow out
    cell_gap 2.0
    twins {sump sumn}
    quiet {sump sumn}
}
