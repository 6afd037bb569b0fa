* behavioural op-amp of known DC gain with a planted input offset for the offset bench
.param gain=1e4 planted=2m rout=100 rsupply=3.6k

.subckt opamp vdd vss inp inn outp outn vcm ibias
* planted offset in series with the positive input
vplanted inside inp {planted}

* outputs about vcm, with an output resistance that the bench's load divides
eoutp sourcep vcm inside inn {gain/2}
eoutn sourcen vcm inn inside {gain/2}
routp sourcep outp {rout}
routn sourcen outn {rout}

* supply and bias current
rsupply vdd vss {rsupply}
rbias ibias vss 30k
.ends
