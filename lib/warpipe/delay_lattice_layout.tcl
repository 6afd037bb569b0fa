# The lattice places no cells. The array of the cross-arm capacitors lies
# beside the resistor line of the series arms, under a channel whose vss
# rail is the cell's top edge. Every port rises to that edge in a metal4
# pin at the resistor end of its track, so that the series arms reach the
# stage over short wires.
::warpipe::magic::assembly delay_lattice {
    rows {
        top    {}
        bottom {cl resistors}
    }
    arrays {
        cl {cl_p cl_n}
    }
    array_rows 2
    resistors {rl}
    twins {inp inn inn inp outp outn outn outp}
    pins {inp right inn right outp right outn right}
}
