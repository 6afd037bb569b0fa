* behavioural first stage with an ideal DAC, a stand-in for the stage benches
* with the lattice and residue filter stand-ins

* Unit k of each side switches between the references as comparator k has
* decided, and drives R_u into the virtual ground of its side.
.subckt dac vdd vss vrefp vrefn sump sumn
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15
xunit1 vrefp vrefn q1 qb1 up1 un1 sump sumn dac_unit
xunit2 vrefp vrefn q2 qb2 up2 un2 sump sumn dac_unit
xunit3 vrefp vrefn q3 qb3 up3 un3 sump sumn dac_unit
xunit4 vrefp vrefn q4 qb4 up4 un4 sump sumn dac_unit
xunit5 vrefp vrefn q5 qb5 up5 un5 sump sumn dac_unit
xunit6 vrefp vrefn q6 qb6 up6 un6 sump sumn dac_unit
xunit7 vrefp vrefn q7 qb7 up7 un7 sump sumn dac_unit
xunit8 vrefp vrefn q8 qb8 up8 un8 sump sumn dac_unit
xunit9 vrefp vrefn q9 qb9 up9 un9 sump sumn dac_unit
xunit10 vrefp vrefn q10 qb10 up10 un10 sump sumn dac_unit
xunit11 vrefp vrefn q11 qb11 up11 un11 sump sumn dac_unit
xunit12 vrefp vrefn q12 qb12 up12 un12 sump sumn dac_unit
xunit13 vrefp vrefn q13 qb13 up13 un13 sump sumn dac_unit
xunit14 vrefp vrefn q14 qb14 up14 un14 sump sumn dac_unit
xunit15 vrefp vrefn q15 qb15 up15 un15 sump sumn dac_unit
.ends

.subckt dac_unit vrefp vrefn q qb up un sump sumn
bup up 0 v = v(q) > v(qb) ? v(vrefp) : v(vrefn)
bun un 0 v = v(q) > v(qb) ? v(vrefn) : v(vrefp)
rup up sump {dac_unit_ohm}
run un sumn {dac_unit_ohm}
.ends

.subckt stage1 vdd vss inp inn vrefp vrefn vcm ibias outp outn
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15
xlattice vss inp inn latp latn delay_lattice
xfilter vdd vss latp latn sump sumn outp outn vcm ibias residue_filter
xdac vdd vss vrefp vrefn sump sumn
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 dac
.ends
