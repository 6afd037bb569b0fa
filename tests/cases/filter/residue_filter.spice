* behavioural residue filter with ideal op-amps, a stand-in for the filter benches
.param rfeedback=36.4k rinput=4k rdamping=25.739k rsecond=36.4k cfirst=0.43724p csecond=0.43724p opamp_gain=1e6

* The input on inp enters at sumn, so that the DAC of the benches, which
* puts more current into sump at code 8, cancels an input at +LSB/2.
.subckt residue_filter vdd vss inp inn sump sumn outp outn vcm ibias
* input resistors
rinputp inp sumn {rinput}
rinputn inn sump {rinput}

* lossy integrator
efirstp lossyp vcm sumn sump {opamp_gain/2}
efirstn lossyn vcm sump sumn {opamp_gain/2}
cfirstp lossyp sump {cfirst}
cfirstn lossyn sumn {cfirst}
rdampingp lossyp sump {rdamping}
rdampingn lossyn sumn {rdamping}

* integrator
rsecondp lossyp secondp {rsecond}
rsecondn lossyn secondn {rsecond}
esecondp outn vcm secondn secondp {opamp_gain/2}
esecondn outp vcm secondp secondn {opamp_gain/2}
csecondp outn secondp {csecond}
csecondn outp secondn {csecond}

* feedback, crossed for the inversion
rfeedbackp outp sump {rfeedback}
rfeedbackn outn sumn {rfeedback}

* supply and bias current
rsupply vdd vss 3.6k
rbias ibias vss 10k
.ends
