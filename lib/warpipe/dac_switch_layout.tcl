# The pfet stands above the channel and the nfet below it, each in its own
# ring, which reaches its rail from the far side because the sources lie on
# the references. The output and both references carry the unit current,
# so their straps land on rows of cuts on wide tracks.
::warpipe::magic::placement dac_switch {
    rows {
        top    {mp}
        bottom {mn}
    }
    centres {top mp bottom mn}
    rails {top vdd bottom vss}
    wide {out vrefp vrefn}
    full_column_roles {switch}
}
