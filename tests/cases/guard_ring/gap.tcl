guard_case::finger -1.5 inp
guard_case::finger 1.5 inn
guard_case::ring -3.5 -2.5 3.5 2.5
guard_case::tap_contact -3.25 0 vss

# one 5 nm grid step cut across the top side
guard_case::erase_box psd 0 2 0.005 2.5
