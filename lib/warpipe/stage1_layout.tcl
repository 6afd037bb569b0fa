# The DAC and the residue filter stand in the top row, the DAC on the left,
# where the flash will join it, so that the DAC reaches the virtual grounds
# at the filter's left end across the shortest stretch of channel. The
# lattice lies under the filter, placed so that its outputs rise under the
# filter's inputs. The virtual grounds run between vss shield tracks, away
# from the op-amp outputs and the DAC drives.
::warpipe::magic::assembly stage1 {
    rows {
        top    {xdac xfilter}
        bottom {xlattice}
    }
    twins {inp inn inn inp latp latn latn latp outp outn outn outp}
    quiet {sump sumn}
}
