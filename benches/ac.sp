stage residue response from the source with the DAC held at code 8 and the input at +LSB/2

* supplies, references and the stage's bias current
vsupply vdd 0 {vdd}
vground vss 0 0
vcommon vcm 0 {vcm}
vreferencep vrefp 0 dc {vrefp} ac 0
vreferencen vrefn 0 dc {vrefn} ac 0 180
ibias vdd ibias 20u

* DAC drives at code 8
vhigh high 0 {vdd}
vlow low 0 0

xdut vdd vss inp inn vrefp vrefn vcm ibias outp outn
+ high high high high high high high high low low low low low low low
+ low low low low low low low low high high high high high high high
+ stage1

* differential source about the common mode
vsource differential 0 dc {lsb_v / 2} ac 1
esourcep sourcep vcm differential 0 0.5
esourcen sourcen vcm differential 0 -0.5
rsourcep sourcep inp {source_ohm}
rsourcen sourcen inn {source_ohm}

* bench load
cloadp outp 0 {load_pf * 1e-12}
cloadn outn 0 {load_pf * 1e-12}

.options klu
.csparam residue_hz = {residue_mhz * 1e6}
.csparam delay_target = {delay_target_ns}

* Both op-amps start at the common mode. Without this the operating point
* of the extracted cell needs gmin stepping, which takes twice as long.
.nodeset v(outp)=0.9 v(outn)=0.9 v(xdut.sump)=0.9 v(xdut.sumn)=0.9
+ v(xdut.xfilter.o1p)=0.9 v(xdut.xfilter.o1n)=0.9 v(xdut.xfilter.s2p)=0.9 v(xdut.xfilter.s2n)=0.9
.save v(outp) v(outn) v(vrefp) v(vrefn) v(xdut.latp) v(xdut.latn)
+ v(xdut.xdac.up1) v(xdut.xdac.up2) v(xdut.xdac.up3) v(xdut.xdac.up4) v(xdut.xdac.up5)
+ v(xdut.xdac.up6) v(xdut.xdac.up7) v(xdut.xdac.up8) v(xdut.xdac.up9) v(xdut.xdac.up10)
+ v(xdut.xdac.up11) v(xdut.xdac.up12) v(xdut.xdac.up13) v(xdut.xdac.up14) v(xdut.xdac.up15)
+ v(xdut.xdac.un1) v(xdut.xdac.un2) v(xdut.xdac.un3) v(xdut.xdac.un4) v(xdut.xdac.un5)
+ v(xdut.xdac.un6) v(xdut.xdac.un7) v(xdut.xdac.un8) v(xdut.xdac.un9) v(xdut.xdac.un10)
+ v(xdut.xdac.un11) v(xdut.xdac.un12) v(xdut.xdac.un13) v(xdut.xdac.un14) v(xdut.xdac.un15)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* DAC unit outputs and the residue at the operating point
op
let output = v(outp) - v(outn)
let referencep = v(vrefp)
let referencen = v(vrefn)
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let up$k = v(xdut.xdac.up$k)
  let un$k = v(xdut.xdac.un$k)
end
wrdata operating_point.txt output referencep referencen
+ up1 up2 up3 up4 up5 up6 up7 up8 up9 up10 up11 up12 up13 up14 up15
+ un1 un2 un3 un4 un5 un6 un7 un8 un9 un10 un11 un12 un13 un14 un15
let target_ns = delay_target
wrdata delay_target.txt target_ns

ac dec 100 1k 1g
let gain = v(outp) - v(outn)
wrdata ac.txt gain

* lattice delay, three points 1 % either side of 1 kHz and of the residue frequency
ac lin 3 990 1010
let lattice = v(xdut.latp) - v(xdut.latn)
wrdata delay_dc.txt lattice
let low = residue_hz * 0.99
let high = residue_hz * 1.01
ac lin 3 $&low $&high
let lattice = v(xdut.latp) - v(xdut.latn)
wrdata delay.txt lattice
let output = v(outp) - v(outn)
wrdata input_delay.txt output

* The source rests and the references move in opposite directions, so the
* output follows the DAC path alone. At code 8 that drives eight units of
* each side against seven.
alter vsource acmag = 0
alter vreferencep acmag = 1
alter vreferencen acmag = 1
let low = residue_hz * 0.99
let high = residue_hz * 1.01
ac lin 3 $&low $&high
let output = v(outp) - v(outn)
wrdata unit_delay.txt output
.endc

.end
