Stage 1
=======

The cell ``stage1`` is the first stage of the converter as built so far: the
RC lattice (``delay_lattice``), the residue filter (``residue_filter``, with
its two op-amps and the bias cell) and the 16-level unary DAC (``dac``, thirty
instances of ``dac_switch`` and their unit resistors). The flash sub-ADC is
not built yet, so the DAC unit drives are ports of the stage, and every
bench holds them at code 8. ``bin/warpipe size`` sizes the lattice, the DAC
and the stage together with the filter, and the stage is signed off on its
extracted netlist at the five corners of the specification and over 30
mismatch samples.

Circuit
-------

The input drives the lattice, whose outputs latp and latn feed the filter's
R_in strips into the first op-amp's virtual grounds sump and sumn. Each DAC
unit is an inverter from vrefp to vrefn that drives one unit resistor R_u
into a virtual ground. Unit k on the sump side takes qb_k and the unit on the
sumn side takes q_k, so that with comparator k on (q_k high) the sump unit
delivers vrefp and the sumn unit vrefn. Code c puts c units of each side at
the reference that cancels an input of (c - 7.5) LSB, and the filter
amplifies the difference by 8.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.8 V (1.62 V to 1.98 V) and ground
   * - inp, inn
     - input
     - differential input, 1 Vppd full scale about 0.9 V, from 50 ohm per side
   * - vrefp, vrefn, vcm
     - input
     - references, 1.4 V, 0.4 V and 0.9 V
   * - ibias
     - input
     - 20 uA sunk into the stage
   * - outp, outn
     - output
     - amplified residue, 1 Vppd full scale about vcm
   * - q1 to q15, qb1 to qb15
     - input
     - DAC unit drives, q_k high (at vdd) when comparator k is on, qb_k its
       complement

Lattice
-------

The lattice has series arms R_L (inp to latp, inn to latn) and cross arms C_L
(inp to latn, inn to latp). The DAC must cancel the input as it stood T/2 +
t_d + the preamplifier lag before the centre of each held DAC pulse, so the
current that the input path drives into the first op-amp's virtual ground
must lag the source by that much more than a DAC unit's current lags its
reference. The virtual ground carries only the residue, so both paths are
modelled into an ideal one. The tool solves the lattice's half circuit with
the 50 ohm source, R_L and R_in as chains of unit strips and C_L lumped, and
one DAC unit as its switch's resistance in front of its chain of strips. Each
strip is modelled as the kit draws it, its resistance between two halves of
its substrate capacitance (3.39 fF for the 20.59 um strip), plus 1.2 fF of
the layout's head bars and neighbours (section Predictions). C_L is found by
bisection so that the lead of the input path over the unit path at 2.3 MHz,
the frequency of the residue bench, equals the target. Until the comparator
exists, t_d and the lag are the plan's provisional 0.5 ns and 0.6 ns, and the
tool prints them as provisional, so the target is 7.35 ns.

The strips of R_u alone delay a unit's current by 3.23 ns at 2.3 MHz in this
model, so the input path must lag by 10.59 ns, and the lattice alone (into a
plain R_in) delays 10.44 ns. R_L is two segments of 20 unit strips in parallel
(501.4 ohm, 0.27 % above 500 ohm). Its value may lie within 5 % of 500 ohm,
because C_L is sized from the realised R_L, and R_fb and R_u are composed for
the realised R_s + R_L + R_in (Residue filter, section Sizing). C_L is 8
square MIM units of 23.96 um per side, 9.30 pF, on a 0.02 um grid, because
the delay follows C_L.

DAC
---

R_u is 2 (vrefp - vrefn) (R_s + R_L + R_in) / LSB, 145.6 kohm, with the source
counted (design review findings, R3). The unit switch is an inverter of
pfet_01v8 (source on vrefp, well on vdd) and nfet_01v8 (source on vrefn), both
of L 0.15. Each device is sized so that its on-resistance is 0.25 % of R_u at
the worse of ss_hot and ss_cold, against the plan's limit of 0.5 %. The tool
finds it by an ngspice probe of the kit's models at each corner, with 1 mV
across the device and the diffusion areas and contact squares that the kit's
schematic symbols give, and probes again at the drawn finger width until the
width meets the share, because the kit's models are binned by width. The mean
of both devices' resistance at tt (233 ohm) is taken off R_u, so the unit
resistor is 29 unit strips in series (145.4 kohm).

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Predicted, tt
     - Predicted, ss_hot
     - Predicted, ss_cold
   * - pfet (delivers vrefp)
     - 19.12 / 0.15 um, 4 fingers
     - 0.205 %
     - 0.208 %
     - 0.244 %
   * - nfet (delivers vrefn)
     - 7.24 / 0.15 um, 2 fingers
     - 0.115 %
     - 0.201 %
     - 0.146 %

The bench ``dac_switch`` drives one switch in each state with the current
that R_u carries into a virtual ground at vcm and prints the drop across the
switch over vref - vcm, which is its resistance over R_u. On the schematic
(``signoff sim signoff/stage1.toml dac_switch --schematic`` at commit 7b76db7)
it gave 0.210 %, 0.213 % and 0.250 % for the pfet at tt, ss_hot and ss_cold
and 0.119 %, 0.205 % and 0.150 % for the nfet, 2 % to 4 % above the
prediction. Without the contact squares in the probe the prediction was 8 % to
15 % low. The two devices differ, but the difference moves both virtual
grounds alike and cancels in the differential output, so only their mean is
taken off R_u.

DAC layout
----------

The unit switch (``lib/warpipe/dac_switch_layout.tcl``) is a placement of two
rows, the pfet above a routing channel and the nfet below it, each in a tap
ring of its own. Both sources lie on the references, so each ring reaches its
rail (vdd above the cell, vss below it) from its far side through a metal3
plate, and the channel holds the tracks of in, out, vrefp and vrefn. The
output and both references carry the unit current. Their straps land on rows
of cuts, their tracks are 1.2 um high, and every source and drain column
carries metal1 along its whole length. The kit spaces the fingers of a 0.15
um gate as if the gate were 0.185 um long, which Magic draws at a pitch of
0.48 um, and the generator follows it. It refuses an odd finger count at such
a length, whose columns would fall between grid points. The cell is 7.6 um
wide and 25.13 um high.

The DAC (``lib/warpipe/dac_layout.tcl``) is an assembly. The thirty switches
stand in the top row between a vdd rail above and a vss rail below, a channel
of metal3 tracks runs under the vss rail, and the unit resistors lie below the
channel in five stacked lines (``dac_lines`` of the plan), each a kit device
of 176 res_high_po_1p41 strips in a p+ ring on vss with one dummy strip at
each end. Each line holds six units whole, 29 strips in series joined at
alternate heads, so that every unit has the same heads, bends and
neighbours.

The two resistors of unit k (ru{k}_p to sump and ru{k}_n to sumn) lie at
places mirrored through the centre of the array, and along each line the two
sides alternate. At code c the differential output depends only on the sum of
the two resistors of each unit, and a linear gradient in either direction
adds to one of them what it takes from the other, so it moves no step of the
DAC. The units take their places in the order of their index, each at the
free place that keeps the running sum of the squared distances from the
centre nearest its mean. Under a bowl-shaped gradient the largest running
error of the thermometer code is then 0.93 times the mean squared distance,
against 1.35 for the places taken line by line. The p side's centroid lies
0.1 of a place (5.5 um) left of the centre and the n side's as far right,
which moves only the common mode. The places, line 1 next to the channel:

.. list-table::
   :header-rows: 1

   * - Line
     - Place 1
     - Place 2
     - Place 3
     - Place 4
     - Place 5
     - Place 6
   * - 1
     - ru12_p
     - ru2_n
     - ru9_p
     - ru11_n
     - ru1_p
     - ru14_n
   * - 2
     - ru10_n
     - ru3_p
     - ru13_n
     - ru8_p
     - ru6_n
     - ru7_p
   * - 3
     - ru4_p
     - ru5_n
     - ru15_p
     - ru15_n
     - ru5_p
     - ru4_n
   * - 4
     - ru7_n
     - ru6_p
     - ru8_n
     - ru13_p
     - ru3_n
     - ru10_p
   * - 5
     - ru14_p
     - ru1_n
     - ru11_p
     - ru9_n
     - ru2_p
     - ru12_n

Each end of a unit rises from its head through arrays of via1, via2 and via3
cuts to metal3, runs along the head to a lane of its own and climbs in a
metal4 strap 1.2 um wide over the lines above it to the channel. The lanes lie
5.48 um apart across the whole array, the switch ends and the sum ends in
turn, and in each place the lines take the lanes from the top down, so that
the straps of the two resistors of a unit are as long in sum as those of any
other unit. Each switch stands with the lower strap of its output over the
lane of its own unit, so its output drops straight in metal4 through the
channel to its unit. Its other ports come down beside it, vrefp and vrefn 1.2
um wide onto 2 um tracks, each on arrays of via3 cuts at both ends. The sums
run between vss shield tracks. The DAC is 335.8 um by 187.9 um.

The table gives the effective resistance between the named nodes, from
extractions with parasitics = "rc" of the switch and of the DAC. The figures
of the switch are mostly Magic's model of the diffusion contacts (185 ohm for
each n+ contact cut and 585 ohm for each p+ cut), and about 3 ohm is metal.
Those of the DAC include the switch's and about 10.6 ohm of the strip's own
head. The 5.7 ohm spread between units follows the depth of the line and
cancels in the sum of the two resistors of each unit (92.5 ohm to the pfet
drains for every unit). The DAC itself is signed off with capacitances only,
because Magic's resistance extraction puts about 10.6 ohm on each strip head,
which the kit's model of the strip already holds, and so gives a full scale
0.42 % below the schematic's.

.. list-table::
   :header-rows: 1

   * - Path
     - Resistance (ohm)
   * - switch, out to the pfet drains and to the nfet drains
     - 28.9, 30.4
   * - switch, vrefp to the pfet sources, vrefn to the nfet sources
     - 36.9, 49.3
   * - DAC, unit strip end to its switch's pfet drains
     - 43.4 to 49.1
   * - DAC, unit strip end to its switch's nfet drains
     - 41.8 to 47.5
   * - DAC, sump and sumn ports to the strip ends
     - 14.2 to 24.6

At tt the extracted switch gives 350.5 ohm through the pfet and 233.2 ohm
through the nfet (0.241 % and 0.160 % of R_u), against 299.1 ohm and 167.5
ohm on the schematic and 281.6 ohm and 153.5 ohm with the extracted wire
resistors shorted.

Lattice layout
--------------

The lattice (``lib/warpipe/delay_lattice_layout.tcl``) is an assembly that
places no cells. Its bottom row holds the C_L array beside one resistor line,
under a channel of metal3 tracks whose vss rail is the top edge of the cell,
and it has no vdd rail. The array is built as the filter's: columns of two
units, a dummy column at each end and the columns of cl_p and cl_n in facing
pairs (A B, then B A), so that both capacitors share one centroid. The bottom
plates lie on inp and inn, so the inputs, which a 50 ohm source drives,
carry the plates' substrate capacitance, and the top plates on the outputs.
The line holds the 80 strips of R_L and two dummy strips in a p+ ring on vss.
Each arm lies in two halves of 20 strips in parallel either side of the
middle of the line, with the two arms next to each other. Every port rises
to the top edge in a metal4 pin 1.2 um wide at the resistor end of its
track, where stage1 meets it, and is labelled there. The cell is 419.6 um by
62.5 um.

The wiring of each series arm adds resistance. In an extraction with
parasitics = "rc" of the lattice with C_L of 6.67 pF (an earlier sizing of
this step), R_L between the pins was 516.6 ohm on the p side and 515.1 ohm on
the n side against 502.0 ohm on the schematic. About 2.1 ohm of that is
Magic's head resistance, which the kit's model of the strip already holds
(DAC layout). Most of the rest lies in the metal1 bars over the heads, the
terminal stacks and the link of about 80 um between the two halves of each
arm, which is longer on the p side, whose halves lie outside those of the n
side. A probe with each arm whole in one place of the line (the DAC's stacked
lines) gave 511.3 ohm on both sides, but puts the two arms 80 um apart, where
a gradient along the line separates them. With the present C_L the extracted
lattice delays 10.78 ns at 2.3 MHz into R_in and an ideal virtual ground,
0.35 ns more than the sizing's 10.44 ns (row lattice_wiring, section
Results). The stage is extracted with capacitances only, so its rows do not
see this delay. The cell measures 27411 um2.

Stage layout
------------

``lib/warpipe/stage1_layout.tcl`` places the three cells as an assembly,
each read from its own GDS. The DAC and the residue filter stand in the top
row with their bottoms aligned, the DAC on the left, where the flash will
join it, and the filter on the right. A metal3 vdd rail runs over the row and
joins the vdd rails along the top edges of both cells, and a vss rail runs
under the row. Under the vss rail lies the stage's channel of metal3 tracks,
and under the channel the lattice, placed so that its output pins rise near
the filter's input pins and clear of the filter's other pins. The space under
the DAC is left free. The stage measures 247899 um2, about 923 um by 269 um.

The filter and the DAC reach the stage through metal4 pins from their own
tracks down to their bottom edges, which continue down to the stage's tracks,
and the lattice through pins up to its top edge. Each of the three cells
also brings two vss legs to the stage's vss rail. The filter's pins of sump
and sumn lie near its left end and the DAC's near its right end, so the
virtual grounds cross about 100 um of channel between vss shield tracks. The
DAC's references and drives have no pins. Their ports are labelled over the
DAC's own tracks, so the drives stay in the DAC's channel beside their
switches. In the extraction with capacitances only, sump couples 16.3 fF and
sumn 14.3 fF to the op-amp outputs, the same as in the filter alone, and at
most 0.07 fF to the drives.

.. list-table::
   :header-rows: 1

   * - Ports
     - Labelled on
   * - vdd, vss
     - the stage's metal3 rails
   * - inp, inn
     - the stage's tracks under the lattice's input pins
   * - outp, outn, vcm, ibias
     - the stage's tracks under the filter's pins
   * - vrefp, vrefn, q1 to q15, qb1 to qb15
     - metal3 of the stage over the DAC's own tracks

Benches
-------

Every stage bench drives the input from a differential source about vcm
through 50 ohm per side, holds the DAC drives at code 8 with sources at vdd
and 0 V, sets the input at +LSB/2 (31.25 mV differential), so that the
residue is zero at DC, and loads each output with 0.5 pF. ``code_ok`` is 1
only when every DAC unit output lies within 20 mV of the reference that code
8 asks for at the operating point; otherwise the post script prints
``code_ok = 0`` and no other figure, so the rows fail.

.. list-table::
   :header-rows: 1

   * - Bench
     - Stimulus
     - Figures
   * - ``benches/ac.sp``
     - .ac from 1 kHz to 1 GHz, 100 points per decade, sweeps of three
       points 1 % either side of 1 kHz and 2.3 MHz, and the 2.3 MHz sweep
       again with the source at rest and vrefp and vrefn driven in opposite
       directions, which at code 8 drives eight units of each side against
       seven
     - ``dc_gain`` at 1 kHz from the source, ``f3db_mhz``, ``dc_output_mv``
       at the operating point, the group delay of the lattice outputs in the
       stage at 1 kHz and 2.3 MHz, the group delays from the source and from
       the references to the output at 2.3 MHz (``input_delay_ns``,
       ``unit_delay_ns``), and ``delay_error_ns``, their difference less the
       target
   * - ``benches/noise.sp``
     - .noise from 1 kHz to 10 MHz, the source noiseless
     - ``input_uvrms`` referred to the source
   * - ``benches/thd.sp``
     - 1 MHz sine of 125 mVppd on the +LSB/2 offset, 1 Vppd at the output,
       three periods after one of settling
     - ``thd_dbc``, nine harmonics
   * - ``benches/dac_switch.sp``
     - operating point of one switch in each state
     - ``pfet_pct``, ``nfet_pct``
   * - ``benches/lattice_delay.sp``
     - the lattice alone into R_in and an ideal virtual ground
     - ``dc_gain``, ``delay_dc_ns``, ``delay_ns``, and ``delay_error_ns``
       against the sizing's prediction for the lattice alone

``benches/stage_figures.py`` reads what each deck writes. The group delay is
the angle of H(f (1 + h)) over H(f (1 - h)) divided by the step in angular
frequency. A known-answer deck of a first-order all-pass checks it within
2e-4 in the tests, and a deck of the lattice with and without the source
checks it against the hand formula.

The filter's delay is common to both paths at the output, so
``delay_error_ns`` is the lead of the input path's current over the net
response of code 8 to the references, less the target. That net response is
not a unit's. Eight units of each side follow one reference and seven the
other, and in the difference of the two groups a small gap between their mean
delays appears about seven times larger. Against the mean of all units,
with every unit of a side on one reference, the lead error falls outside
-0.55 to +0.55 ns at ss_hot and ff_hot. Both paths share the operating point
of code 8, and the references are driven with opposite signs so that the
units' common mode does not move.

Results
-------

The figures below come from ``signoff run signoff/stage1.toml`` at commit
a12b125, on the stage extracted with capacitances and typical R and C, at the
five corners of the specification (tt 1.8 V 27 °C, ss_hot 1.62 V 125 °C,
ff_cold 1.98 V -40 °C, ss_cold 1.62 V -40 °C, ff_hot 1.98 V 125 °C).
code_ok was 1 in every run. The lattice_delay figures are the lead over the
net response of code 8 (section Benches).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
     - ff_hot
   * - gain (V/V)
     - 7.76 to 8.24
     - 7.982
     - 7.984
     - 7.981
     - 7.978
     - 7.986
   * - bandwidth (MHz)
     - 8.5 to 11.5
     - 10.90
     - 10.37
     - 11.07
     - 11.29
     - 10.21
   * - thd (dBc)
     - at most -55, stretch -65
     - -107.8
     - -97.1
     - -114.9
     - -103.8
     - -106.9
   * - noise (uVrms)
     - at most 200
     - 133.9
     - 149.2
     - 126.3
     - 121.6
     - 151.9
   * - lattice_delay (ns)
     - -0.55 to 0.55
     - +0.015
     - +0.276
     - -0.075
     - -0.202
     - +0.414
   * - dac_switch_high (% of R_u)
     - at most 0.5
     - 0.241
     - 0.244
     - 0.232
     - 0.281
     - 0.207
   * - dac_switch_low (% of R_u)
     - at most 0.5
     - 0.160
     - 0.248
     - 0.119
     - 0.192
     - 0.152

Over 30 mismatch samples at tt the gain lies between 7.960 and 7.999, f3db
between 10.84 and 10.95 MHz, THD between -107.9 and -103.9 dBc and the noise
between 133.3 and 134.3 uVrms. The DC output at code 8 is 0.006 mV at tt and
at most 0.23 mV at the five corners. The row lattice_wiring, the lattice alone
with its wiring against the sizing's prediction at tt, is +0.35 ns against 0.1
ns and stands in signoff/pending (section Lattice layout). The stage measures
247899 um2 with 6400 fF of extracted wiring capacitance.

f3db rises by 0.4 MHz against the residue filter alone (10.52 MHz at tt),
because the DAC's and the stage's wiring add capacitance on the virtual
grounds, and it comes within 1.8 % of the upper limit at ss_cold. The delay
error follows the strips' temperature coefficient: the lattice lengthens by
about 6 % at 125 °C and shortens by about 3 % at -40 °C, while T/2 and the
provisional t_d stay fixed. THD has more than 40 dB of margin, so the stretch
row is met.

Predictions
-----------

``bin/warpipe size`` prints its predictions at tt. Against the extracted
stage at tt in the run of commit a12b125:

.. list-table::
   :header-rows: 1

   * - Figure
     - Predicted
     - Extracted, tt
     - Ratio
   * - DC gain
     - 7.980 V/V
     - 7.982 V/V
     - 1.00
   * - f3db
     - 9.86 MHz
     - 10.90 MHz
     - 1.11
   * - Input-referred noise
     - 129.8 uVrms
     - 133.9 uVrms
     - 1.03
   * - Lead of the input path over the net response of code 8
     - 7.358 ns
     - 7.365 ns
     - 1.00
   * - Lattice alone into R_in, 2.3 MHz
     - 10.44 ns
     - 10.78 ns (wire resistance extracted)
     - 1.03
   * - pfet switch, ss_cold
     - 0.244 %
     - 0.281 %
     - 1.15
   * - nfet switch, ss_hot
     - 0.201 %
     - 0.248 %
     - 1.23

The sizing predicts the lead over one unit. It agrees with the net response
of code 8 because the wiring capacitance per strip was fitted to that figure
in the first extraction, so the agreement does not extend to the lead over a
unit.
The first extraction of the stage (commit c984795), with the kit's strip
capacitance alone in the model, gave a lead 0.79 ns short of the prediction
at tt, and -0.99 to -0.44 ns of delay error over the corners. The DAC's
extraction holds 1.65 fF on each node between two strips, 0.88 fF of it to
vss through the head bars and ring, 0.56 fF to the neighbouring strips and
0.11 fF to the sums. A wiring capacitance of 1.2 fF per strip, half at each
end, brings the model's lead to that extraction, and it is the plan's
``strip_wiring_ff``. With it C_L grew from 8.58 to 9.30 pF, and the next
extraction (commit a12b125) gave the delay errors above. The fit holds while
the generator draws the strips as it does now.

The switch's extracted resistance is 15 % to 23 % above the prediction,
which comes from a probe of the schematic devices. Magic's extraction adds
the resistance of the diffusion contacts, about 50 to 70 ohm, and the mean
taken off R_u (233 ohm) is then about 60 ohm, 0.04 % of R_u, short. The f3db
prediction is the filter's model times the lattice's magnitude, with no
wiring capacitance on the virtual grounds.

Faults
------

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Row or check
     - Result in the run of commit a12b125
   * - double_feedback_resistor
     - R_fb sized twice as large in the sizing
     - gain
     - caught: 15.95 to 15.96 V/V at the five corners
   * - quarter_input_pair_noise
     - the op-amp input pair a quarter as wide in the sizing
     - noise
     - caught: 207 to 243 uVrms at the five corners
   * - quarter_input_pair_thd
     - the same patch
     - thd
     - caught at ss_cold only: -40.3 dBc; the other four corners stay
       inside the row
   * - dac_unit_short
     - the layout runs the metal4 reach of up1 on up to the vdd rail
     - lvs of dac
     - caught: LVS finds vdd and vrefp shorted
   * - open_biquad_resistor
     - the layout leaves the end of R_2 at s2n unconnected
     - lvs of residue_filter
     - caught

The quartered pair fails the THD row at one corner only, as it does in the
filter alone (Residue filter, section Faults).

Limits of this sign-off
-----------------------

The flash is not built, so the DAC drives are ideal sources at code 8 and
no bench moves the code. t_d and the preamplifier lag are the plan's
provisional 1.1 ns at every corner, so the row lattice_delay holds the lattice
against a fixed target, and the lattice is set at tt rather than at the
centre of the corner spread of t_d plus lag. The stage is extracted with
capacitances only, so its rows see neither the lattice's wiring resistance
(row lattice_wiring, not met) nor the DAC's. Resistors and capacitors are at
their typical models. The process spread of the strips' substrate
capacitance moves the DAC unit's delay, and that of the MIM capacitors moves
the lattice's, independently of each other, and neither is signed off.

