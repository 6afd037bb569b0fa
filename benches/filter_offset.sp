residue filter differential output at the operating point with the DAC at code 8 and the input at +LSB/2

* supplies, references and the stage's bias current
vsupply vdd 0 {vdd}
vground vss 0 0
vcommon vcm 0 0.9
vreferencep vrefp 0 {vrefp}
vreferencen vrefn 0 {vrefn}
ibias vdd ibias 20u

xdut vdd vss inp inn sump sumn outp outn vcm ibias residue_filter

* differential source about 0.9 V, then the lattice's DC series arm, which
* drifts with temperature as the unit strips do
vsource differential 0 dc {lsb_v / 2}
esourcep sourcep vcm differential 0 0.5
esourcen sourcen vcm differential 0 -0.5
rsourcep sourcep latticep {source_ohm}
rsourcen sourcen latticen {source_ohm}
rlatticep latticep inp {lattice_ohm} tc1={strip_tc1} tc2={strip_tc2}
rlatticen latticen inn {lattice_ohm} tc1={strip_tc1} tc2={strip_tc2}

* DAC at code 8
rdacp_high sump vrefp {dac_unit_ohm / 8} tc1={strip_tc1} tc2={strip_tc2}
rdacp_low sump vrefn {dac_unit_ohm / 7} tc1={strip_tc1} tc2={strip_tc2}
rdacn_high sumn vrefp {dac_unit_ohm / 7} tc1={strip_tc1} tc2={strip_tc2}
rdacn_low sumn vrefn {dac_unit_ohm / 8} tc1={strip_tc1} tc2={strip_tc2}

* bench load
cloadp outp 0 {load_pf * 1e-12}
cloadn outn 0 {load_pf * 1e-12}

.options klu

* Both op-amps start at the common mode. Without this the operating point
* of the extracted cell needs gmin stepping, which takes twice as long.
.nodeset v(outp)=0.9 v(outn)=0.9 v(sump)=0.9 v(sumn)=0.9
+ v(xdut.o1p)=0.9 v(xdut.o1n)=0.9 v(xdut.s2p)=0.9 v(xdut.s2n)=0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let output = v(outp) - v(outn)
wrdata filter_offset.txt output
.endc

.end
