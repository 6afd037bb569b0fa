delay lattice transfer and group delay from the source into the residue filter's input resistors

* ground and the common mode of the virtual grounds
vground vss 0 0
vcommon vcm 0 {vcm}

xdut vss inp inn outp outn delay_lattice

* differential source about the common mode
vsource differential 0 dc 0 ac 1
esourcep sourcep vcm differential 0 0.5
esourcen sourcen vcm differential 0 -0.5
rsourcep sourcep inp {source_ohm}
rsourcen sourcen inn {source_ohm}

* R_in into ideal virtual grounds, drifting with temperature as the unit strips do
rinputp outp vcm {input_ohm} tc1={strip_tc1} tc2={strip_tc2}
rinputn outn vcm {input_ohm} tc1={strip_tc1} tc2={strip_tc2}

.csparam residue_hz = {residue_mhz * 1e6}
.csparam alone = {lattice_alone_ns}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the sizing's prediction for the post, written at the operating point
op
let predicted_ns = alone
wrdata predicted.txt predicted_ns

* three points 1 % either side of 1 kHz and of the residue frequency
ac lin 3 990 1010
let lattice = v(outp) - v(outn)
wrdata delay_dc.txt lattice
let low = residue_hz * 0.99
let high = residue_hz * 1.01
ac lin 3 $&low $&high
let lattice = v(outp) - v(outn)
wrdata delay.txt lattice
.endc

.end
