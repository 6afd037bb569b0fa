guard_case::finger -1.5 inp
guard_case::finger 1.5 inn
guard_case::ring -3.5 -2.5 3.5 2.5
guard_case::tap_contact -3.25 0 ""

# vss tap outside the ring, in the same p-well
guard_case::paint_box psd 4 -1 4.5 1
guard_case::tap_contact 4.25 0 vss
