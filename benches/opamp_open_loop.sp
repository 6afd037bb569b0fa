opamp open-loop gain, phase margin and supply current with the biquad load

* bias current in uA
.param ibias_ua=20

* supply and references
vsupply vdd 0 {vdd}
vground vss 0 0
vcommon vcm 0 0.9
ibias vdd ibias {ibias_ua * 1e-6}

xdut vdd vss inp inn outp outn vcm ibias opamp

* The load is the least resistance and the largest capacitance that either
* op-amp of the residue filter drives, as the sizing gives them.
rbiquadp outp vload {opamp_load_ohm}
rbiquadn outn vload {opamp_load_ohm}
vload vload 0 0.9
cbiquadp outp 0 {opamp_load_f}
cbiquadn outn 0 {opamp_load_f}

* Each output feeds the opposite input through an inductor, which closes the
* differential loop at DC only, so the operating point is the one in the biquad.
lfeedbackp outp inn 1e6
lfeedbackn outn inp 1e6

* differential stimulus
* The drive capacitors are 1 mF, because with 1 F the AC solution of a behavioural
* op-amp with ideal outputs went wrong in ngspice above about 100 MHz.
cdrivep stimulusp inp 1m
cdriven stimulusn inn 1m
vstimulusp stimulusp 0 dc 0 ac 0.5
vstimulusn stimulusn 0 dc 0 ac 0.5 180

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let supply = -i(vsupply)
wrdata opamp_supply.txt supply
ac dec 50 100 20g
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
wrdata opamp_open_loop.txt gain
.endc

.end
