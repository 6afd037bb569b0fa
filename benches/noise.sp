stage residue noise referred to the source with the DAC held at code 8 and the input at +LSB/2

* supplies, references and the stage's bias current
vsupply vdd 0 {vdd}
vground vss 0 0
vcommon vcm 0 {vcm}
vreferencep vrefp 0 {vrefp}
vreferencen vrefn 0 {vrefn}
ibias vdd ibias 20u

* DAC drives at code 8
vhigh high 0 {vdd}
vlow low 0 0

xdut vdd vss inp inn vrefp vrefn vcm ibias outp outn
+ high high high high high high high high low low low low low low low
+ low low low low low low low low high high high high high high high
+ stage1

* differential source about the common mode
* The source resistance is noiseless, because the figure is referred to the source.
vsource differential 0 dc {lsb_v / 2} ac 1
esourcep sourcep vcm differential 0 0.5
esourcen sourcen vcm differential 0 -0.5
rsourcep sourcep inp {source_ohm} noisy=0
rsourcen sourcen inn {source_ohm} noisy=0

* bench load
cloadp outp 0 {load_pf * 1e-12}
cloadn outn 0 {load_pf * 1e-12}

* ngspice 45 has no noise analysis with KLU
.options sparse

* Both op-amps start at the common mode. Without this the operating point
* of the extracted cell needs gmin stepping, which takes twice as long.
.nodeset v(outp)=0.9 v(outn)=0.9 v(xdut.sump)=0.9 v(xdut.sumn)=0.9
+ v(xdut.xfilter.o1p)=0.9 v(xdut.xfilter.o1n)=0.9 v(xdut.xfilter.s2p)=0.9 v(xdut.xfilter.s2n)=0.9

* Every vector is saved, because ngspice skips a noise analysis when .save
* names node voltages alone.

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

noise v(outp, outn) vsource dec 100 1k 10meg
setplot noise1
wrdata noise.txt inoise_spectrum
.endc

.end
