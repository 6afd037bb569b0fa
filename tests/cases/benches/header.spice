* conditions of the known-answer runs, in place of the kit's models
.temp 27
.param vdd=1.8
