* conditions of the known-answer runs, in place of the kit's models
.temp 27
.param vdd=1.8
* the op-amp load that the sizing writes to build/size/benches.spice, here
* the load that the hand calculations of these tests use
.param opamp_load_ohm=36e3 opamp_load_f=0.94e-12
