# The cascodes stand either side of the input pair, and across the channel
# the loads and the second-stage drivers form one stack of common-centroid
# arrays, the loads next to the channel, so that the first-stage nets stay
# short. The drivers stand in the order m6, m5, m5, m6 over the loads m4,
# m3, m3, m4, so that short risers join the gates of m5 to the drains of m3
# (x1p) in the middle and the gates of m6 to the drains of m4 (x1n) at both
# sides. Beside the stack stand the first-stage capacitors, then the nulling
# resistors and the Miller capacitors, so that zp and zn cross the gap to
# their resistors in metal2 and the tracks of x1p and x1n end at the sense
# resistors beside the cascodes. The tracks of x1p and x1n run between free
# track rows, beside no other net. The replica bias and the common-mode loop
# follow outwards. The bias diode stands at the end of the row, outside the
# tail source, so that the tail current does not flow along the vss track
# between their sources. Every device on vdd lies in the top row, where the
# vdd rail reaches them all.
::warpipe::magic::placement opamp {
    rows {
        top    {mb mt m10 m12 mr3 mrp c1 r3 c3 stack c4 r4 c2 mrc rr mrs m13 m9 m11}
        bottom {c5 r5 m7 r1 mc1 pair mc2 r2 m8 r6 c6 m14}
    }
    centres {top stack bottom pair}
    pair_order {md1 m1 m2 m2 m1 md2}
    stacks {
        stack {{md5 m6 m5 m5 m6 md6} {md3 m4 m3 m3 m4 md4}}
    }
    twins {inp inn inn inp c1p c1n c1n c1p x1p x1n x1n x1p zp zn zn zp outp outn outn outp}
    quiet {x1p x1n}
    rails {top vdd bottom vss}
    rail_roles {second}
    full_column_roles {bias}
}
