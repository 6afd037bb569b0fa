bias cell output currents into the ibias ports of two op-amps

* supplies, references and the stage's bias current
vsupply vdd 0 {vdd}
vground vss 0 0
vcommon vcm 0 0.9
vinput input 0 0.9
ibias vdd ibias 20u

xbias vdd vss ibias ib1 ib2 bias

* Each output feeds an op-amp's ibias port through an ammeter. Both op-amp
* inputs sit at 0.9 V, so the op-amps bias as in the residue filter.
vmeter1 ib1 port1 0
vmeter2 ib2 port2 0
xop1 vdd vss input input outp1 outn1 vcm port1 opamp
xop2 vdd vss input input outp2 outn2 vcm port2 opamp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata bias_current.txt i(vmeter1) i(vmeter2)
.endc

.end
