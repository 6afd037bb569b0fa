# The nfet mirror is one common-centroid line with a dummy at each end,
# the diode's halves outside. The pfet diode lies in the middle of the top
# row with an output either side, each in a ring of its own, because an
# array line holds two devices. Both rows reach their rails through
# plates, so only ibias, pgate and the outputs have tracks.
::warpipe::magic::placement bias {
    rows {
        top    {m4 m3 m5}
        bottom {nfet_mirror}
    }
    centres {top m3 bottom nfet_mirror}
    stacks {
        nfet_mirror {{md1 m1 m2 m2 m1 md2}}
    }
    rails {top vdd bottom vss}
    full_column_roles {nfet_mirror pfet_mirror}
}
