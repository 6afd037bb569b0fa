# The two op-amps stand in the top row with the bias cell between them, the
# first mirrored, so that the ibias and vcm ports of both lie next to the
# bias cell. Under the channel the first integrator's capacitors lie under
# the inputs of the first op-amp and the second's under those of the
# second, so that sump, sumn, s2p and s2n reach their top plates straight
# down, and the resistor line lies between the arrays. The virtual-ground
# nets take quiet track rows between vss shields, so that they couple to
# neither op-amp output along the channel.
::warpipe::magic::assembly residue_filter {
    rows {
        top    {xa1 xbias xa2}
        bottom {c1 resistors c2}
    }
    mirrored {xa1}
    arrays {
        c1 {c1_p c1_n}
        c2 {c2_p c2_n}
    }
    array_rows 2
    resistors {rin rfb rq r2}
    twins {o1p o1n o1n o1p outp outn outn outp inp inn inn inp}
    quiet {sump sumn s2p s2n}
    pins {sump left sumn left inp right inn right outp right outn right vcm right ibias right}
}
