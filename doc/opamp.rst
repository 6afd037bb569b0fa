Op-amp
======

The cell ``opamp`` is the fully differential two-stage Miller op-amp of the
residue filter. Both biquad op-amps use it. It is sized by ``bin/warpipe size``
from the specification and the gm/ID tables, drawn by the generated Magic
script ``layout/opamp.tcl`` and signed off on its extracted netlist at the
five corners of the specification, with its own rows also run at -40, 27 and
125 °C at each process and supply and with the bias current 5 % low.

Circuit
-------

The first stage is an nfet input pair (m1, m2) on a tail mirrored from the bias
diode (mb, mt), with nfet cascodes (mc1, mc2) on its drains. The pfet loads (m3,
m4) take their gates from the common mode of their own drains through the
res_high_po pair r1, r2, bypassed by the MIM capacitors c3, c4. This fixes the
first-stage outputs x1p and x1n at one V_SG below vdd, and the second-stage
pfets (m5, m6), whose gates sit at the same voltage, carry a current set by
their width ratio to the loads. Loads and drivers therefore share their length
and current density. The second-stage nfet sinks (m7, m8) are driven by the
output common-mode loop: r5, r6 and c5, c6 sense the output common mode, the
error pair m9, m10 compares it with vcm, and the pfet mirror m12, m13 feeds the
nfet diode m14, which mirrors into the sinks. The Miller capacitors c1, c2 with
the nulling resistors r3, r4 (res_high_po_1p41) close each half of the second
stage.

The cascode gate voltage casc comes from a replica of the load. mr3, a pfet
diode at the loads' length and current density, puts rd one load V_SG below
vdd, where x1p and x1n sit. rr drops a fixed voltage from rd to ra at the
replica current, and mrc, a diode-connected nfet at the cascodes' length and
current density, stands on ra and is fed from mrp, a pfet mirrored from rd.
The cascode sources then sit that fixed voltage below x1p and x1n, so the
cascodes keep their V_DS when the load V_SG moves with process, supply and
temperature. The cascodes of the op-amp as first built took their gates from
the ibias port, which hardly moves, and their V_DS fell to 0.03 V at ss, 1.62
V and -40 °C, where x1p and x1n sit lowest. mrs sinks both replica branches
and is mirrored from the bias diode.

The ibias port is the bias diode mb itself, about 0.61 V to 0.72 V over the
corners, so the plain pfet mirror outputs of the bias cell that feed it keep
about 0.9 V of V_SD at 1.62 V.

The nulling zero lies below the output pole, at 0.7 of it. Between the zero
and the output pole the loop gain falls more slowly, so the Miller capacitor
can be larger for the same unity-gain frequency. At the cold corners the input
pair's gm is highest and the second stage carries the least current, because
the loads then run at a larger V_SG than the drivers' V_SD, and a zero placed
on the output pole left 57 to 60 degrees of phase margin there.

Ports
-----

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
     - differential input, common mode 0.9 V
   * - outp, outn
     - output
     - differential output, common mode set to vcm
   * - vcm
     - input
     - output common-mode reference, 0.9 V
   * - ibias
     - input
     - 20 uA sunk into the cell, port voltage about 0.61 V to 0.72 V

Sizing
------

``bin/warpipe size`` reads the specification and the tt tables of
``bin/warpipe tables``. The tail current is a fixed multiple of ibias, and
each device width follows from its current and a chosen gm/ID at a chosen
length (the ``plan`` in ``lib/warpipe/opamp.tcl``). The op-amp's load and
its unity-gain requirement are outputs of the residue filter's sizing
(Residue filter, section Sizing): the least load resistance and the largest
load capacitance of the two biquad positions (13.7 kohm and 0.67 pF per side
for the specification), and 200 MHz. The Miller capacitor is set by gm1 and a
unity-gain target at tt that lies above that requirement by ``ugf_margin``
(1.38). The drivers' current density is read off the table at the
loads' V_SG, and the second-stage transconductance is found by iteration for
an output pole at ``pole_ratio`` times that target, with the first-stage
output capacitance taken from the tables and the loads' drain capacitance.
The nulling resistor puts the zero at ``zero_ratio`` of the output pole. The
replica devices take the widths of the load, the cascode and the bias diode
scaled to the replica current, and rr is ``cascode_vds`` over that current.
The resistor values come from the kit's res_high_po model at tt (ohms per
micron of length plus the two contact heads), and the MIM sides from its area
and edge capacitance.

The predicted input offset is the root sum of squares of the pair's threshold
mismatch and the loads' threshold mismatch times gm3/gm1. The mismatch of a
device pair is taken as 6.8 mV um for nfet_01v8 and 7.8 mV um for pfet_01v8
over the square root of the gate area. Both were fitted to the offset bench
over 30 mismatch samples of the op-amp schematic at tt at the sizing of commit
38dfaee, once as sized (2.33 mV), once with the pair's gate area doubled (2.12
mV) and once with the loads' quadrupled (1.55 mV). ngspice ignores ``mult`` and
``m`` on the kit's res_high_po subcircuits, so every resistor is a single
device of ``mult`` 1; the layout may draw a long one as equal strips in series.

The common-mode loop runs at 1.25 times the bias current (m11), and the nfet diode
m14 is sized for the second-stage pfet's current, which is about 0.9 of its
width ratio to the load because it runs at a lower V_SD.

Layout
------

The generated script places two rows of devices about a routing channel, as
``lib/warpipe/opamp_layout.tcl`` lists them. The input pair is a common-
centroid array (dummy, m1, m2, m2, m1, dummy) in the middle of the bottom row
inside a closed p+ tap ring on vss, with the cascodes directly beside the ring.
Every input gate is contacted at both ends. Metal1 in the gaps between the
halves joins the gate bars of the two ends, a metal2 bar along the channel end
joins the halves of m1 over the bar of m2, and the input straps land on rows of
cuts. The halves stand 0.5 um apart, or further in a pair of one finger a half,
so that the strap of m2 lands on its far gate bar between the gate bars of m1.
Across the channel, in the middle of the top row, the loads and the
second-stage drivers form one stack of two common-centroid arrays inside an n+
tap ring on vdd: md3, m4, m3, m3, m4, md4 next to the channel and md5, m6, m5,
m5, m6, md6 beyond it. Each device is split into two halves and each dummy is
one finger of its device. The load gates face the channel. The driver gates are
contacted at both ends of every finger, and a short metal2 riser joins each
driver gate bar to the load drain bar of its net. The gates of m5 meet the
drains of m3 (x1p) in the middle, and the gates of m6 meet the drains of m4
(x1n) at both sides, where the drain bar of m4 spans the line. The load drain
bars lie on the far side of the load line, next to the risers. The drivers'
source bar reaches the vdd rail through a metal3 plate.

The first-stage capacitors c3, c4 stand either side of the stack, then the
nulling resistors r3, r4 and the Miller capacitors c1, c2. Each Miller
capacitor hands zp or zn to its nulling resistor across the gap in metal2, from
a via stack at the end of a metal4 run from its top plate, so the zero of each
half has no track in the channel. The sense resistors r1, r2 stand beside the
cascodes, where the tracks of x1p and x1n end. Those two tracks share a row of
the channel with free rows on either side, so that they run beside no other
net. The replica bias (mrp, mr3 and mrc, rr, mrs) and the common-mode loop
follow outwards, and the tail source mt and the common-mode tail m11 close the
top row. The bias diode mb stands at the left end, outside mt, so that the tail
current does not flow along the vss track between the sources of the tail
mirror. Supply straps land on their bars, rings and tracks through rows of
cuts. The two halves are mirror images. Metal1 runs along every column of the
bias devices and along the supply columns of the second stage, and elsewhere
only under the bar vias, because along the columns it couples drain to source.
With an even finger count the outer columns of a device go to its supply, or
else to its source, which leaves the signal drain the smaller diffusion. Supply
rails of metal3 run outside each row. Every port is labelled on metal in the
top cell. ``make check-guard-ring`` runs ``scripts/check_guard_ring.tcl`` in
Magic, which fails unless a closed ring of p+ tap on vss encloses every
transistor whose gate is on inp or inn.

Benches
-------

``benches/opamp_open_loop.sp`` loads each output with the load that the
sizing gives (``opamp_load_ohm`` to 0.9 V and ``opamp_load_f``, read from the
generated ``build/size/benches.spice``), closes the differential
loop at DC through large inductors from each output to the opposite input, and
drives the inputs through large capacitors. The open-loop gain is the ratio of
the output and input differences, so it does not depend on the DC loop.
``benches/opamp_figures.py`` takes the DC gain at 1 kHz, the first unity-gain
crossing and the phase margin there, and the supply current (vdd plus the 20
uA of ibias). A crossing at which the unwrapped phase has risen above its
low-frequency value gives no phase margin, and the script fails there rather
than print one above 180 degrees. An extracted output common-mode loop with
400 kohm sense resistors on the first stage once read 431 degrees that way,
after a sharp resonance near 4 MHz swung its phase the other way round.

``benches/opamp_cm_loops.py`` copies the extracted netlist, breaks the
first-stage common-mode loop at the gates of m3 and m4 and the output loop at
the gates of m7 and m8, and measures each return ratio by double injection
(a probe voltage source in series and a probe current source into the gate
side, two AC runs), with the inputs held at AC ground through large
capacitors and the outputs fed back to the inputs at DC only, as in the
open-loop bench. The probes are test equipment in the copy only.

``benches/opamp_offset.sp`` ties each output to the opposite input through a
0 V source, which is unity feedback at DC, and loads each output with the
same load resistance to 0.9 V. The input common mode therefore settles
at the output common mode. Two operating points are solved, the second with a
10 mV differential step split between the two feedback sources, so that the
input common mode stays where it was. Mismatch would otherwise turn a
common-mode step into a differential output. ``benches/opamp_offset.py`` reads
both points from ``opamp_offset.txt`` and prints ``offset_mv``, the
differential input v(inp) - v(inn) at which the differential output v(outp) -
v(outn) is zero. The figure is positive when a positive differential input is
needed to bring the output to zero. It is the zero crossing of the line
through the two points, so the finite DC gain is corrected for. Without the
correction the first point alone reads low by one part in the DC gain, which
is under 0.1 % at tt. The script fails on a missing, empty or garbled file,
on other columns or more than one row, and on a gain below 10 between the two
points, where no working amplifier closes the loop. The row opamp_offset takes
the sigma of offset_mv over 30 mismatch samples at tt.

The open-loop and offset decks and the common-mode loop bench take the bias
current from the parameter ``ibias_ua`` in uA, which is 20 unless a row sets
it, for example with ``at = {ibias_ua = [19]}``. Each deck defines its
default with ``.param`` at its top. signoff writes a row's value as a
``.param`` line before the deck and again after it, and ngspice takes the last
definition, so the row's value wins. A command bench gets the value in the
environment variable ``SIGNOFF_IBIAS_UA``, written as in the row (``19``)
or as a float where ``signoff sim --at ibias_ua=19`` sets it (``19.0``).
``benches/opamp_cm_loops.py`` uses 20 uA when that variable is not set, and
stops with a message when it holds anything but a plain decimal number above
zero.

The rows opamp_gain, opamp_ugf, opamp_pm, opamp_cm_first_pm,
opamp_cm_output_pm and opamp_supply run at tt, ss_hot and ff_cold, each at
-40, 27 and 125 °C (``at = {temp = [-40, 27, 125]}``). These nine points
contain ss_cold and ff_hot, which share process and supply with ss_hot and
ff_cold, and add the points between the corners, such as ss at 1.62 V and 27
°C, where the op-amp as first signed off missed its phase margin (design
review of the architecture, second review, finding R5). The same points at
all five corners would run six of the fifteen twice. The rows
opamp_gain_low_bias, opamp_ugf_low_bias and opamp_pm_low_bias hold the limits
of the nominal rows with ibias 5 % low (19 uA) at the five corners (design
review findings, review of the op-amp as built, finding A2).

Results
-------

The figures below come from ``signoff run signoff/stage1.toml`` at commit
17ee8a3, on the extracted netlist with RC parasitics and typical R and C, with
the load of the first biquad op-amp (13.7 kohm and 0.67 pF per side). The rows
run at tt, ss_hot and ff_cold, each at -40, 27 and 125 °C, so ss at -40 °C is
ss_cold and ff at 125 °C is ff_hot.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt -40, 27, 125 °C
     - ss 1.62 V -40, 27, 125 °C
     - ff 1.98 V -40, 27, 125 °C
   * - DC gain (dB)
     - at least 60
     - 66.10, 64.65, 62.51
     - 63.45, 63.02, 61.49
     - 66.55, 65.07, 62.89
   * - Unity-gain frequency (MHz)
     - at least 200
     - 391.6, 314.3, 243.5
     - 321.2, 274.4, 221.9
     - 430.3, 342.5, 261.3
   * - Phase margin (degrees)
     - at least 60
     - 64.47, 70.74, 76.03
     - 70.41, 72.73, 75.70
     - 62.02, 69.79, 76.55
   * - First-stage common-mode loop margin (degrees)
     - at least 45
     - 47.66, 46.98, 46.73
     - 46.76, 46.22, 46.06
     - 48.52, 47.76, 47.47
   * - Output common-mode loop margin (degrees)
     - at least 45
     - 49.18, 48.36, 47.80
     - 48.29, 47.66, 47.24
     - 50.03, 49.09, 48.45
   * - Supply current (mA)
     - at most 0.8
     - 0.685, 0.721, 0.767
     - 0.662, 0.702, 0.749
     - 0.703, 0.737, 0.784

With ibias 5 % low (19 uA), at the five corners:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
     - ff_hot
   * - DC gain (dB)
     - at least 60
     - 64.38
     - 61.27
     - 66.28
     - 63.58
     - 62.61
   * - Unity-gain frequency (MHz)
     - at least 200
     - 289.6
     - 207.2
     - 397.2
     - 303.9
     - 239.6
   * - Phase margin (degrees)
     - at least 60
     - 72.35
     - 75.87
     - 65.03
     - 71.21
     - 77.59

Over 30 mismatch samples at tt the DC gain lies between 64.28 dB and 64.87
dB, the unity-gain frequency between 291.6 MHz and 327.2 MHz and the phase
margin between 69.65 and 72.19 degrees. The input offset sigma is 2.33 mV
against 1.5 mV (section Offset).

The cell measures 13608 um2, with 540 fF of extracted wiring capacitance. The
margins are thin at five points: 1.1 degrees of first-stage common-mode loop
margin at ss_hot, 2.0 degrees of phase margin at ff, -40 °C, 3.6 % of
unity-gain frequency at ss_hot with the low bias current, 2.0 % of supply
current at ff_hot, and 2.1 % of DC gain at ss_hot with the low bias current.
The unity-gain frequency at ss_hot and the phase margin at ff, -40 °C trade
against each other through ``ugf_margin`` and ``zero_ratio``, and both against
the supply through ``pole_ratio`` and ``output_pf``. The extraction costs about
4.5 % of unity-gain frequency at ss_hot and 4 degrees of phase margin at ff,
-40 °C against the schematic.

Load of the first biquad op-amp
-------------------------------

Until the residue filter was sized, the open-loop bench loaded the op-amp as
the second biquad op-amp is loaded (36 kohm and 0.94 pF). The first one drives
R_q in parallel with R_2, 13.5 to 13.7 kohm per side as the filter's sizing
settled. With that load the op-amp as then signed off gave 59.19 dB at tt, 125
°C on the schematic, so it was resized. Each sizing below was made by the
sizing of commit 1d7c050 with the ``plan`` values changed and simulated with
``signoff sim --schematic`` on the open-loop bench at tt, ss_hot and ff_cold
at -40, 27 and 125 °C and at the five corners with 19 uA. Each figure is the
worst point of its row.

.. list-table::
   :header-rows: 1

   * - Change against the op-amp as then signed off
     - Gain (dB)
     - UGF (MHz)
     - PM (degrees)
     - Supply (mA)
   * - none, with the new load
     - 57.45
     - 204.0
     - 69.7
     - 0.65
   * - loads and drivers at L 0.35 um
     - 60.08
     - 219.3
     - 54.6
     - 0.69
   * - the same with the output pole at 1.3 times the target
     - 61.16
     - 210.7
     - 60.5
     - 0.81
   * - loads and drivers at L 0.5 um, output pole at 1.1
     - 64.59
     - 247.2
     - 35.4
     - 0.80
   * - loads and drivers at L 0.35 um, pair at gm/ID 19, sinks at L 1 um,
       output pole 1.25, zero 0.7, ``ugf_margin`` 1.3
     - 60.24
     - 207.4
     - 71.0
     - 0.77
   * - as signed off, extracted (commit 17ee8a3): L 0.38 um, gm/ID 19,
       sinks 1 um, output pole 1.25, zero 0.7, ``ugf_margin`` 1.38,
       ``output_pf`` 0.06, common-mode loop at 1.25 times ibias
     - 61.27
     - 207.2
     - 62.0
     - 0.78

Longer loads raise the first stage's gain, and the drivers, which share their
length and density, add gate capacitance on x1p and x1n that the second stage
pays for in current. The pair at gm/ID 19 instead of 21.6 makes its
transconductance less dependent on temperature, which narrows the spread of
the unity-gain frequency between ss_hot and ff, -40 °C and so buys phase
margin at the cold corners, at the cost of input offset.

Predictions
-----------

``bin/warpipe size`` prints its predictions at tt from the tables. Against the
extracted op-amp at tt in the run of commit 17ee8a3:

.. list-table::
   :header-rows: 1

   * - Figure
     - Predicted
     - Extracted, tt
     - Ratio
   * - DC gain
     - 65.8 dB
     - 64.65 dB
     - 0.98
   * - Unity-gain frequency
     - 281 MHz
     - 314.3 MHz
     - 1.12
   * - Phase margin
     - 68.7 degrees
     - 70.7 degrees
     - 1.03
   * - Supply current
     - 0.811 mA
     - 0.721 mA
     - 0.89
   * - Input offset sigma
     - 2.94 mV
     - 2.33 mV
     - 0.79

The supply prediction sums the nominal branch currents; the second-stage
pfets run at a lower V_SD than their loads and carry less. The offset
prediction uses the mismatch coefficients fitted at the earlier sizing, whose
pair was wider and whose loads were shorter. The noise prediction (59.7
uVrms from 1 kHz to 10 MHz) adds the thermal and flicker noise of the pair
and the loads; the op-amp has no noise row of its own, and the residue
filter's noise bench compares it (Residue filter, section Predictions).

Offset
------

The first biquad op-amp must hold an input offset sigma of at most 1.5 mV,
because its offset reaches the stage output about 14 times amplified. The row
opamp_offset is not met. Its best figure is 2.33 mV sigma over 30 samples of
the extracted netlist at tt, both for the op-amp as first signed off (commit
62a294a) and as resized for the first biquad op-amp's load (2.325 mV, commit
17ee8a3). The second stage, cascodes and sinks add next to nothing.

Four other sizings were tried. Each was sized by ``bin/warpipe size`` from
commit d1fd969 with the ``plan`` values below changed, its schematic was
simulated with ``signoff sim`` on the open-loop bench at the corners and
temperature points, and its offset with the offset bench over the same 30
samples.

.. list-table::
   :header-rows: 1

   * - Sizing
     - Offset sigma, schematic
     - What broke
   * - Loads at L 0.5 um and gm/ID 12.3 (the drivers' V_SG), drivers at L
       0.25 um, tail 7 times ibias, pair at gm/ID 22
     - 1.29 mV
     - The threshold of a 0.5 um pfet moves against that of a 0.25 um one
       with process, so the drivers' current follows the process: phase
       margin 49 to 55 degrees at ff, -40 °C with 206 to 215 MHz at ss_hot,
       or 181 MHz at ss_hot with 70 degrees, and 0.80 to 0.86 mA at ff, 125
       °C.
   * - Loads and drivers both at L 0.5 um, tail 7
     - 1.29 mV
     - The drivers' gate capacitance on x1p and x1n grows fourfold: phase
       margin 18 to 42 degrees.
   * - Loads and drivers both at L 0.35 um, tail 7
     - 1.73 mV
     - Phase margin 41 to 53 degrees at ff, -40 °C with the second stage at
       0.9 times its pole target, or 0.94 to 1.08 mA at ff, 125 °C at 1.3 to
       1.5 times.
   * - Loads and drivers at L 0.25 um and gm/ID 15, tail 8
     - 1.38 mV
     - Phase margin 31 degrees at ff, -40 °C and 36 degrees at ss, -40 °C.

Three more sizings were tried on the op-amp as resized, each made by the
sizing of commit 53746d0 with loads and drivers at L 0.38 um, ``output_pf``
0.09 and the ``plan`` values below changed, and simulated as above on the
open-loop bench; their offset is the sizing's prediction.

.. list-table::
   :header-rows: 1

   * - Sizing
     - Offset sigma, predicted
     - What broke
   * - Pair at L 0.5 um
     - 1.89 mV
     - Phase margin 57.5 degrees on the schematic, against 67.6 at L 0.25
       um.
   * - Pair at L 0.5 um and gm/ID 21.6
     - 1.44 mV
     - Phase margin 32.5 degrees and DC gain 54.4 dB.
   * - Pair at L 0.75 um
     - 1.67 mV
     - Phase margin 43.6 degrees and DC gain 58.5 dB.

Why the phase margin falls with a longer pair was not examined.

One op-amp serves both biquad positions. A variant for the first position
would have to hold the same open-loop rows, and every sizing above that came
near 1.5 mV cost 5 to 40 degrees of phase margin at the cold corners, so a
variant would add a cell without meeting the row. The offset row stays in
signoff/pending with its best figure.

Limits of this sign-off
-----------------------

Resistors and capacitors are at their typical models; the RC process spread is
not signed off. The nulling zero depends on the nulling resistor, so a
resistor 15 % off would move the unity-gain frequency by about a quarter. The
open-loop bench breaks the loop with unity feedback; in the biquad both op-amps
see a smaller feedback factor, and the residue filter's own bench must cover
it, with its in-situ loop margin. The common-mode loop margins hold with the
inputs held at AC ground. With the outputs fed back to the inputs at all
frequencies, the op-amp alone falls below 45 degrees at every corner, and the
common-mode loops of the op-amps in the stage are not signed off. The offset
row is not met.
