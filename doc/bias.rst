Bias
====

The cell ``bias`` takes the stage's one bias current, 20 uA sunk into its
ibias port, and returns it as a plain pfet mirror output of 20 uA for each
op-amp's ibias port. It is sized by ``bin/warpipe size`` from the
specification's ibias_ua and an output count (two now), drawn by the generated
Magic script ``layout/bias.tcl`` and checked on its extracted netlist at the
five corners and over 30 mismatch samples.

Circuit
-------

The input current flows into the nfet diode m1. The nfet m2 mirrors it and
pulls it from the pfet diode m3, whose gate net pgate drives one pfet output
for each port (m4 for ib1, m5 for ib2). Both mirrors are 1:1. The dummies md1
and md2 close the ends of the nfet array and have every terminal on vss.

Cascoded pfet outputs do not fit the headroom at 1.62 V, so the outputs are
plain. Each op-amp's ibias port is an nfet diode at about 0.61 V to 0.72 V,
which leaves a pfet output at least 0.9 V of V_SD.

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
   * - ibias
     - input
     - 20 uA sunk into the cell from outside, port voltage about 0.62 V to 0.72 V
   * - ib1, ib2
     - output
     - 20 uA each, sourced into an op-amp's ibias port

Sizing
------

The output current follows the input current only as well as each mirror
device sees the V_DS of its diode. The second nfet (m2) sits at vdd less the
pfet diode's V_SG, which is 0.36 V at ss_cold against 0.72 V on m1, and 0.98 V
against 0.62 V at ff_hot. This step in V_DS sets most of the systematic error.
Each output sees a step of about the same size from the pfet diode, but the
pfets' output conductance is far lower. In a probe of the kit's models,
lengthening the nfets from 3 um to 6 um moved the nfet mirror's current at
ss_cold from -2.5 % to -1.6 %, and 8 um gained only 0.1 % more. The pfets gave
less error at 3 um and 4 um than at 8 um (-0.4 % and -0.3 % against -1.5 % at
ss_cold), so the nfets are at least 6 um long and the pfets at least 3 um.

Within those floors the sizing follows the gm/ID tables. The current of one
square at the chosen gm/ID (13 for the nfets, 12 for the pfets) is read at the
longest tabled length, 2 um, and scaled by the ratio of lengths, as for a long
channel. That gives W/L. The area W L follows from the mismatch target, a
sigma of 1 % of the output current, shared equally by the two mirrors, with
the threshold mismatch of a device pair that the op-amp's sizing uses (6.8 mV
um for nfet_01v8 and 7.8 mV um for pfet_01v8, divided by the square root of W
L). L is the square
root of the area over W/L, raised to its floor. With 20 uA both floors apply,
so the devices are larger than the target needs (44.22/6 um and 87.6/3 um,
about 265 um2 and 263 um2 against 156 um2 and 175 um2). The pfet gm/ID is
chosen high enough that m3's V_SG leaves m2 out of the triode region at
ss_cold. Fingers are at most 10 um wide and come in even counts, so that the
nfet array splits into equal halves.

``bin/warpipe size`` prints three predictions. The output current at tt comes
from the tables' V_GS and output conductance. The mismatch sigma is the sum in
quadrature of gm/ID times the threshold mismatch of each mirror. The worst
systematic error is estimated at a slow corner (vdd_min, thresholds raised as
at ss_cold) and a fast one (vdd_max, as at ff_hot) from the tt Early voltages
at 2 um, which fall less than in proportion to length past it, so the estimate
is on the high side.

Layout
------

The bottom row holds the nfet mirror as one common-centroid line (md1, half of
m1, m2, m2, half of m1, md2) inside a p+ tap ring on vss. The top row holds
the pfet diode m3 in the middle and the outputs m4 and m5 either side, each in
an n+ tap ring of its own, because an array line of the shared layout
procedures holds two devices. Both rows reach their metal3 rails through
plates, and ibias, pgate, ib1 and ib2 run on metal2 tracks in the channel.
vdd and vss are labelled on their rails and the other ports on their tracks.
Source and drain columns carry metal1 along their whole length. The cell measures 3388 um2 with 326 fF of extracted wiring
capacitance.

The placement names the two outputs built now. A cell with another output
count needs its own places in ``lib/warpipe/bias_layout.tcl``, and the layout
generator stops on a device that has none.

Bench
-----

``benches/bias_current.sp`` drives 20 uA from vdd into ibias and feeds each
output into the ibias port of an op-amp cell through a 0 V ammeter. Both
op-amps have their inputs at 0.9 V and vcm at 0.9 V, so each port sits at its
operating point. The deck writes the ammeter currents at the operating point,
and ``benches/bias_figures.py`` prints ``current_ua`` once for each output, so
both are judged. A missing, empty or garbled file, or one with other ammeter
columns, fails with a message.

Run on stand-ins whose outputs are 1.02 and 0.97 times the input current and
whose op-amp ports are resistors (``tests/test_bias_figures.py``), the bench
gives 20.4 uA and 19.4 uA, as the hand calculation does.

Results
-------

The figures below come from ``signoff run signoff/stage1.toml`` at commit
62a294a (rows bias_current and bias_current_mc, extracted netlists with RC
parasitics). The schematic column comes from ``signoff sim
signoff/stage1.toml bias_current --schematic`` at the five corners and over
30 samples at commit 005b0d6, whose bias sizes are the same.

.. list-table::
   :header-rows: 1

   * - Corner
     - Schematic, ib1 and ib2 (uA)
     - Extracted, ib1 and ib2 (uA)
   * - tt
     - 19.970
     - 19.985, 19.987
   * - ss_hot
     - 19.955
     - 19.967, 19.968
   * - ff_cold
     - 20.047
     - 20.066, 20.068
   * - ss_cold
     - 19.586
     - 19.604, 19.606
   * - ff_hot
     - 20.262
     - 20.276, 20.277
   * - 30 samples at tt
     - 19.550 to 20.282, sigma 0.83 %
     - 19.524 to 20.212, sigma 0.79 %

Against the predictions of the same commit:

.. list-table::
   :header-rows: 1

   * - Figure
     - Predicted
     - Extracted
   * - Output current at tt
     - 19.94 uA
     - 19.99 uA
   * - Mismatch sigma
     - 0.79 %
     - 0.79 %
   * - Worst systematic error
     - 3.2 %
     - 2.0 % (ss_cold)

Both rows also passed in ``signoff run signoff/stage1.toml --only spec -j 3``
at the same commit, with the same extracted figures.

The low side is the tighter one. At ss_cold the output lies 0.6 uA above the
limit, and the 30 samples at tt reach 0.52 uA above it. The rows draw their
samples at tt only. The same 30 samples at ss_cold (``--corner ss_cold
--samples 30``) reached 19.10 uA on the schematic and 19.07 uA extracted,
which holds the limit with little to spare.
