# The cascodes stand either side of the input pair and the first-stage
# loads, second stage and nulling resistors above them, so that the
# first-stage nets stay short. Every device on vdd lies in the top row,
# where the vdd rail reaches them all.
::warpipe::magic::placement opamp {
    rows {
        top    {mrp c1 m10 m12 m5 r3 m3 mt m4 r4 m6 m13 m9 c2 mr3}
        bottom {rr mrs md5 md3 mb c5 r5 m7 r1 c3 mc1 pair mc2 c4 r2 m8 r6 c6 m11 md4 md6 m14 mrc}
    }
    centres {top mt bottom pair}
    pair_order {md1 m1 m2 m2 m1 md2}
    twins {inp inn inn inp c1p c1n c1n c1p x1p x1n x1n x1p zp zn zn zp outp outn outn outp}
    rails {top vdd bottom vss}
    rail_roles {second}
    full_column_roles {second bias}
}
