opamp input offset in unity feedback with the biquad DC load

* bias current in uA
.param ibias_ua=20

* supply and references
vsupply vdd 0 {vdd}
vground vss 0 0
vcommon vcm 0 0.9
ibias vdd ibias {ibias_ua * 1e-6}

xdut vdd vss inp inn outp outn vcm ibias opamp

* biquad DC load
rbiquadp outp vload {opamp_load_ohm}
rbiquadn outn vload {opamp_load_ohm}
vload vload 0 0.9

* unity feedback, each output to the opposite input through a step source
vfeedbackp outp inn dc 0
vfeedbackn outn inp dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let output = v(outp) - v(outn)
let input = v(inp) - v(inn)

* A second operating point with a 10 mV differential step in the loop gives the
* DC gain for the finite-gain correction. The step is split between both sides
* so that the input common mode stays put, because mismatch turns a common-mode
* step into a differential output.
alter vfeedbackp dc = 5m
alter vfeedbackn dc = -5m
op
let output_zero = op1.output
let input_zero = op1.input
let output_step = v(outp) - v(outn)
let input_step = v(inp) - v(inn)
wrdata opamp_offset.txt output_zero input_zero output_step input_step
.endc

.end
