* behavioural op-amp of known DC gain and two poles for the open-loop bench
.param twopi=6.283185307179586 gm=1m gain1=1000 pole1=8.5k gmout=0.878m rout=4k cout=0.1p rsupply=3.6k

.subckt opamp vdd vss inp inn outp outn vcm ibias
* first pole
gfirst vss first inp inn {gm}
rfirst first vss {gain1/gm}
cfirst first vss {1/(twopi*pole1*gain1/gm)}

* second pole, at the outputs with the bench's load
gsecondp vcm outp first vss {gmout/2}
gsecondn outn vcm first vss {gmout/2}
routp outp vcm {rout}
routn outn vcm {rout}
coutp outp vss {cout}
coutn outn vss {cout}

* supply and bias current
rsupply vdd vss {rsupply}
rbias ibias vss 10k
.ends
