DAC unit switch resistance in both states against the unit resistor

* supplies and references
vsupply vdd 0 {vdd}
vground vss 0 0
vcommon vcm 0 {vcm}
vreferencep vrefp 0 {vrefp}
vreferencen vrefn 0 {vrefn}

* one switch delivering vrefp and one delivering vrefn, each with the
* current that the unit resistor carries to a virtual ground at vcm
vdrivelow low 0 0
vdrivehigh high 0 {vdd}
xhigh vdd vss vrefp vrefn low outhigh dac_switch
xlow vdd vss vrefp vrefn high outlow dac_switch
iunithigh outhigh 0 {(vrefp - vcm) / dac_unit_ohm}
iunitlow 0 outlow {(vcm - vrefn) / dac_unit_ohm}

* The unit current is (vref - vcm) / R_u, so the switch resistance over
* R_u is the drop across the switch over vref - vcm.
bpfet pfet_pct 0 v = 100 * (v(vrefp) - v(outhigh)) / (v(vrefp) - v(vcm))
bnfet nfet_pct 0 v = 100 * (v(outlow) - v(vrefn)) / (v(vcm) - v(vrefn))

.control
set num_threads=1
op
echo "pfet_pct = $&v(pfet_pct)"
echo "nfet_pct = $&v(nfet_pct)"
.endc

.end
