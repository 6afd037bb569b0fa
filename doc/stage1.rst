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
(inp to latn, inn to latp). Its half circuit is solved with the 50 ohm source
and with R_in into the first op-amp's virtual ground, whose impedance comes
from the filter's one-pole model of its op-amps (-44 + j18 ohm at 2.3 MHz). C_L
is found by bisection so that the group delay at 2.3 MHz, the frequency of
the residue bench, equals T/2 + t_d + the preamplifier lag. Until the
comparator exists, t_d and the lag are the plan's provisional 0.5 ns and
0.6 ns, and the tool prints them as provisional, so the target is 7.35 ns. An
ideal virtual ground would give 0.12 ns more delay at 2.3 MHz for the same
C_L. The bench ``lattice_delay`` measures the lattice alone into an ideal
virtual ground.

R_L is two segments of 20 unit strips in parallel (501.4 ohm, 0.27 % above
500 ohm). Its value may lie within 5 % of 500 ohm, because C_L is sized from
the realised R_L, and R_fb and R_u are composed for the realised R_s + R_L +
R_in (Residue filter, section Sizing). C_L is 8 square MIM units of 20.26 um
per side, 6.67 pF, on a 0.02 um grid, because the delay follows C_L.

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
run between vss shield tracks. The DAC is 335.8 um by 187.5 um.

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
     - .ac from 1 kHz to 1 GHz, 100 points per decade, and two sweeps of
       three points 1 % either side of 1 kHz and 2.3 MHz
     - ``dc_gain`` at 1 kHz from the source, ``f3db_mhz``, ``dc_output_mv``
       at the operating point, the lattice's group delay at 1 kHz and 2.3
       MHz in the stage, and its error against the target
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
     - ``dc_gain``, ``delay_dc_ns``, ``delay_ns``, ``delay_error_ns``

``benches/stage_figures.py`` reads what each deck writes. The group delay is
the angle of H(f (1 + h)) over H(f (1 - h)) divided by the step in angular
frequency. A known-answer deck of a first-order all-pass checks it within
2e-4 in the tests, and a deck of the lattice with and without the source
checks it against the hand formula.
