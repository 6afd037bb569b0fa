* stand-ins with known currents for the bias bench: each bias output is a
* current-controlled source on the input, each op-amp's ibias port a resistor
.param gain1=1.02 gain2=0.97 rport=35k

.subckt bias vdd vss ibias ib1 ib2
vsense ibias sense 0
rdiode sense vss 35k
fout1 vdd ib1 vsense {gain1}
fout2 vdd ib2 vsense {gain2}
.ends

.subckt opamp vdd vss inp inn outp outn vcm ibias
rport ibias vss {rport}
rinputs inp inn 1meg
routp outp vcm 1meg
routn outn vcm 1meg
rsupply vdd vss 1meg
.ends
