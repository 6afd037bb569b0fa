* behavioural op-amp with two common-mode loops of known gain for the loop bench
.param gmload=1m rx=100k cx=4p rsense1=50k rdivider=100k cgload=0.1p
.param gmsink=0.4m rsense2=100k csense2=0.02p gmerror=1m gmdiode=1m cddiode=0.05p cgsink=0.2p

* MOS stand-ins: a transconductance from gate to channel and a gate capacitance to the source
.subckt behavioural_pfet d g s b gm=1m cg=0.1p
gchannel d s g s {gm}
cgate g s {cg}
.ends
.subckt behavioural_nfet d g s b gm=1m cg=0.1p
gchannel d s g s {gm}
cgate g s {cg}
.ends
.subckt behavioural_nfet_reversed d g s b gm=1m cg=0.1p
gchannel s d g d {gm}
cgate g d {cg}
.ends

.subckt opamp vdd vss inp inn outp outn
+ vcm ibias
rbias ibias vss 10k

* first-stage loop, broken at the load gates on cmfb1
xm3 x1p cmfb1 vdd vdd behavioural_pfet gm={gmload} cg={cgload}
xm4 x1n cmfb1 vdd vdd behavioural_pfet gm={gmload}
+ cg={cgload}
rx1p x1p vss {rx}
rx1n x1n vss {rx}
cx1p x1p vss {cx}
cx1n x1n vss {cx}
r1 x1p cmfb1 {rsense1}
r2 x1n cmfb1 {rsense1}
rdivider cmfb1 vss {rdivider}

* output loop, broken at the sink gates on cmfb2; each sink is two fingers, one of them
* on a piece of cmfb2 and one with drain and source exchanged, as an extraction gives them
xm7a outp cmfb2 vss vss behavioural_nfet gm={gmsink/2} cg={cgsink/2}
xm7b outp cmfb2__gate vss vss behavioural_nfet gm={gmsink/2} cg={cgsink/2}
xm8a outn cmfb2 vss vss behavioural_nfet gm={gmsink/2} cg={cgsink/2}
xm8b vss cmfb2__gate outn vss behavioural_nfet_reversed gm={gmsink/2} cg={cgsink/2}
rpiece cmfb2 cmfb2__gate 1
r5 outp cms {rsense2}
r6 outn cms {rsense2}
ccms cms vss {csense2}
gerror vss cmfb2 cms vcm {gmerror}
xm14 cmfb2 cmfb2 vss vss behavioural_nfet gm={gmdiode} cg={cddiode}
.ends
