guard_case::finger -1.5 inp
guard_case::finger 1.5 inn
guard_case::ring -3.5 -2.5 3.5 2.5
guard_case::tap_contact -3.25 0 gnd
