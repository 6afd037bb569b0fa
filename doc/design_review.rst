Design review findings
======================

This document lists the findings of the design review of the stage-1 plan, with
the failing case behind each, its severity, the change it made to the design and
the test or run that covers it. The design as it stands after these changes is
described in the architecture of the stage.

The op-amp, the bias cell, the residue filter, the lattice, the DAC and the
stage without its flash are built and signed off with their own benches, the
op-amp's guard-ring check and the specification reader. L2 and L4 are covered
by the op-amp's rows and tests, L3, B3 and A8 by the residue filter's faults,
and R2, R3, L1, P1 and F4 in part by the stage (section Stage 1). No bench,
fault or run that covers any other finding of the plan has run yet. The findings of a review of
the op-amp as built, and of a second reading of the plan, follow the plan's
findings.

Ordinary operation
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 16 7 31 24 18

   * - ID
     - Finding
     - Severity
     - Failing case
     - Fix in the design
     - Covered by
   * - O1
     - The reconstruction filter was fitted to the wrong path.
     - high
     - H(s) was fitted to an .ac driven at the stage input, so it contained the
       6.75 ns delay of the lattice, which the DAC current never passes through.
       A behavioural model reached 13.7 dB of suppression against the 30 dB row,
       and a hand estimate put the leak at -13.6 dB.
     - H_F(s) is fitted to an .ac whose only source is an AC voltage on vrefp
       with the DAC held at code 8, and it is normalised to unity at DC.
     - The reconstruct bench at three corners, and a transient of a single DAC
       pulse compared with the impulse response of H_d(z). Not run yet.
   * - O2
     - The suppression figure included DC and the signal bin.
     - high
     - With O1 fixed, the model gave 26.1 dB with the delay matched exactly and
       11.6 dB at the 0.55 ns delay allowance, because the signal path and the
       DAC path differ at the input tone. With bins 0 and 3 left out it gave 40
       to 43 dB.
     - Bins 0 and 3 are excluded from suppression_db.
     - A test that plants a 0.3 ns delay error, which must move suppression_db by
       no more than 1 dB. Not run yet.
   * - O3
     - Two clock cycles of transient do not leave the latch state in place for
       .ac and .noise.
     - medium, high as part of L1
     - ngspice solves a new operating point for .ac and .noise. In a probe, a
       NAND SR latch ended its transient at 1.79 V and the .ac that followed
       used 0.88 V, so the DAC unit injected 0.23 uA instead of 3.46 uA.
     - As for L1.
     - As for L1.
   * - O4
     - The prediction of t_d left out the bench load on d[14:0], and the
       overrange budget had no margin.
     - medium
     - With 0.5 pF on its output a NAND SR latch slowed from 63 ps to 1.40 ns,
       which is 9.6 mV of residue error against 4 mV allowed. The Butterworth
       filter raises a held staircase by 1.09 rather than 1.04, and with that
       factor the errors summed to 57.9 mV against 56.25 mV.
     - Each latch drives its DAC unit directly and d[k] leaves through its own
       buffer. t_d is predicted with the bench load on d[k]. Every held error
       counts 1.09 times in the budget, the offset row is tightened to 10 mV at
       3 sigma with a sizing target of LSB/25, and kickback is allowed 2 mV.
     - The residue bench at three corners and over 30 samples, and the
       predicted t_d compared with the DAC timing measured in the residue bench.
       Not run yet.
   * - O5
     - The kickback bench sampled 50 ps before the clock edge, where no kick is
       left.
     - medium
     - The last clock transition comes 6.2 ns before that sample point and the
       taps settle in about 0.4 ns, so kick_mv would read about 0 for any
       comparator size.
     - kick_mv is the difference between a run with the clock running and a run
       with it held low, within the 300 ps after each internal clock edge.
     - The kickback bench, and the fault clock_onto_tap, which must fail the
       kickback row. Not run yet.

Limits, errors and mode changes
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 16 7 31 24 18

   * - ID
     - Finding
     - Severity
     - Failing case
     - Fix in the design
     - Covered by
   * - L1
     - The ac, noise and reconstruct benches did not see the intended latch
       state.
     - high
     - In a probe of a NAND SR latch driving a DAC unit, op and .ac both solved
       to the metastable point q = qb = 0.84 V. The DAC then supplied almost no
       current instead of code 8, and the output carried an offset of 250 mV.
       An extracted netlist that is not symmetric could settle at another code
       and saturate the op-amps.
     - A .nodeset sets code 8 on the latch outputs, which are labelled in the
       top cell. The benches print code_ok, and a run taken in any other state
       is void.
     - The ac, noise, thd and reconstruct benches, and a test deck without the
       .nodeset, which must report code_ok = 0. Not run yet.
   * - L2
     - The common mode of the op-amp's first stage was not controlled.
     - high
     - With mirrored pfet loads and a mirrored tail, a probe put the first-stage
       output at 1.00, 1.05 and 1.11 V over the corners, where the second stage
       needs 0.53, 0.46 and 0.65 V. Each 1 % of mirror error moved it by 0.2 V.
     - The first-stage pfet loads take their gates from a resistive sense of
       their own drains, which holds the first-stage common mode one V_SG below
       vdd.
     - The rows opamp_cm_first_pm and opamp_cm_output_pm at tt, ss_hot and
       ff_cold on the extracted netlist (figures in the op-amp document). For
       mismatch, only the differential rows run over 30 samples.
   * - L3
     - The quartered input pair does not fail the THD row through THD.
     - medium
     - Dividing the input pair W by 4 cost 4.6 dB of gm and of loop gain, which
       moves THD by about 5 dB against a planned margin of 10 dB.
     - None. The design is not weakened to catch a fault. The fault stays in the
       list, and if its run does not fail the row it is recorded as a miss with
       the figure reached.
     - The fault quarter_input_pair_thd on the residue filter's row
       filter_thd: caught at ss_cold only (-45.4 dBc), -95.3 dBc or better
       at the other corners (commit aea1fe4).
   * - L4
     - Tcl 8.6's own number tests accept bad values.
     - medium
     - ``string is double -strict 010`` is true and expr reads the value as
       octal 8. NaN passes and then fails every comparison, Inf passes a lower
       bound, and the empty string passes when -strict is left out.
     - Values must match a decimal-only pattern and are converted once with
       scan. NaN and Inf are rejected explicitly, and OSR is compared with a
       relative tolerance.
     - The specification reader tests in tests/spec.test, with cases for 010,
       NaN, Inf, the empty string and a value just past each limit. Each case
       must stop the tool with a message that names the key.
   * - L5
     - The zero-delay fault is caught only narrowly.
     - medium
     - A behavioural model gave a peak_fraction of 0.371 with the nominal delay
       and 0.883 with zero delay at tt, which passes the 0.90 row. It failed
       with the 0.9 ns t_d of ss_hot (0.917) and in 9 of 30 offset samples.
     - None. The fault is watched, and a miss is listed with its figure.
     - The fault zero_delay. Not run yet.

Budgets
-------

.. list-table::
   :header-rows: 1
   :widths: 4 16 7 31 24 18

   * - ID
     - Finding
     - Severity
     - Failing case
     - Fix in the design
     - Covered by
   * - B1
     - Kickback from dynamic latches is about 100 times its allowance, and the
       planned bench measured after it had gone.
     - high
     - A probe flash of 15 StrongARM latches with 10 um^2 input devices, an
       8 kohm ladder and a 50 ohm source was run. 200 ps after the edge the taps
       of comparator 1 were 103 and 281 mV low and the inputs 77 and 192 mV
       low. On a slow ramp comparators 1 to 4 never flipped. 50 ps before the
       edge every node was within 2 mV, so the planned row would have passed.
     - A static preamplifier with a gain of about 4 is placed in front of every
       latch, about 0.75 mA for all fifteen. kick_mv is the change of input
       minus reference between a clocked and an unclocked run, within the
       300 ps after each edge.
     - The kickback bench at three corners, and the fault clock_onto_tap. Not
       run yet.
   * - B2
     - CI cannot end within 60 minutes on 2 cores, and had little margin on 8.
     - high
     - The bare flash took 2.1 CPU-minutes for 500 ns of transient, so a
       residue run takes about 2.7 CPU-minutes rather than the planned 1. The
       plan came to about 310 CPU-minutes, which is 155 minutes on 2 cores and
       52 on 8.
     - The budget is counted in CPU-minutes with a target of about 225.
       Residue settling is cut to 100 ns, each fault re-runs its row at three
       corners only, and the benches use KLU and Gear integration. The CI
       budget document holds measured 8-core and 2-core lines and states the
       2-core shortfall plainly.
     - The CI budget document, filled in from the first stage-level CI run.
       Not run yet.
   * - B3
     - The quartered input pair cannot fail the THD row while the op-amp meets
       its own targets.
     - high
     - Quartering W at the same current took gm/ID from 14.4 to 7.9, a loss of
       5.2 dB of loop gain at 1 MHz. THD comes from the output stages divided
       by the loop gain, so about -68 dBc becomes about -63 dBc, still 8 dB
       inside the -55 dBc row. The same patch does fail noise, which rises from
       51 to 106 uVrms for one device.
     - None, as for L3. The fault stays and a miss is listed with its figure.
     - The fault quarter_input_pair_thd on filter_thd: caught at one corner
       of five (commit aea1fe4, as for L3).
   * - B4
     - The zero-delay fault is caught only through mismatch draws.
     - medium
     - An ideal-stage model gave 0.371 with the delay matched and 0.882 with
       zero delay at input phase 0. Over input phase it ranged from 0.82 to
       0.98 and stayed below 0.90 in 18 of 36 phases. With an offset sigma of
       3.1 mV, 16 of 30 seeds went above 0.90.
     - None to the design or to the CI budget for now. The fault runs the
       residue row at three corners, where the longer t_d of ss_hot helps, and
       a miss is listed with its figure.
     - The fault zero_delay. Not run yet.

The review also showed estimates that hold without change. The supply current
closes at about 3.2 mA with the preamplifiers included. Input-referred noise
comes to about 147 uVrms against 200 uVrms, with the op-amp noise raised 1.78
times at its virtual ground. Two input pairs of 10/1 or 20/0.5 give an offset
sigma of 2.2 to 2.4 mV, and the bandwidth stays within 6 % over the corners.
The op-amp needs 0.69 to 0.80 mA for 200 MHz and 60 ° at ss_hot, so its own row
allows 0.8 mA. The kit gives the contact heads of res_high_po no temperature
coefficient, which moves the ratio of DAC to input resistance by 0.6 % at
125 °C, so every ratioed resistor is built from one unit strip.

Found while checking the findings
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 16 7 31 24 18

   * - ID
     - Finding
     - Severity
     - Failing case
     - Fix in the design
     - Covered by
   * - S1
     - A row with samples is run only at the typical corner.
     - high
     - The spec check of signoff judges a row that has samples and no corner
       list at the typical corner alone, so the six rows as first written would
       never have been judged at ss_hot or ff_cold.
     - Each of the six rows is split into a corner row and a twin with the
       suffix _mc that holds the same limit over 30 samples at tt.
     - The locked limits file, which holds the split rows, and a report.json
       that shows three corners for every corner row. No sign-off run has
       produced that report yet.
   * - S2
     - The RC process spread cannot be trimmed in the lattice at 1.62 V.
     - medium
     - The lattice nodes swing 0.9 V +/- 0.22 V, and an nfet_01v8 switch with
       its gate at 1.62 V is off at the top of that swing.
     - The sign-off corners take typical R and C, as the specification names
       them. The RC spread study, with filter trim and a calibrated DAC timing
       delay, is a later step, and the datasheet says so plainly.
     - The RC spread study, a later step. Not run yet.

Review of the op-amp as built
-----------------------------

A reviewer who saw only the plan, the specification and the op-amp change
simulated the schematic netlist. The findings and what was done about them:

.. list-table::
   :header-rows: 1
   :widths: 4 16 7 31 24 18

   * - ID
     - Finding
     - Severity
     - Failing case
     - Fix in the design
     - Covered by
   * - A1
     - The differential phase margin had about 1 degree to spare.
     - high
     - With 20 fF added on x1p and x1n and 50 fF on each output, the
       schematic gave 59.2 degrees at ss_hot and 59.8 at tt. The extracted
       netlist of the first layout gave 55.3 degrees.
     - The sizing was retuned against the extracted netlist (second-stage
       pfets at gm/ID 9 and L 0.25, smaller c3 and c4, a higher unity-gain
       target), and the layout places the cascodes beside the input pair and
       keeps the first-stage outputs short.
     - The rows opamp_pm and opamp_pm_mc on the extracted netlist.
   * - A2
     - The unity-gain frequency had 4.8 % margin at ss_hot and follows the
       bias current.
     - medium
     - With ibias at 19.2 uA the schematic gave 198.7 MHz at ss_hot.
     - The unity-gain target was raised; the extracted op-amp gives about
       7 % margin at ss_hot. The open-loop bench takes the bias current as a
       parameter, so own rows hold the op-amp at a bias current 5 % low.
     - The rows opamp_ugf and opamp_ugf_mc, and opamp_gain_low_bias,
       opamp_ugf_low_bias and opamp_pm_low_bias at 19 uA. On the extracted
       op-amp as first signed off, opamp_ugf_low_bias gave 201.7 MHz at
       ss_hot.
   * - A3
     - The input common-mode range at ss_hot was 0.79 V to 0.94 V.
     - medium
     - At 0.968 V input common mode the schematic gave 189.6 MHz and 61.0 dB,
       because the cascode gate left the input pair 0.148 V of V_DS.
     - The cascode gate target was raised by 0.08 V (rb longer).
     - The op-amp rows at 0.9 V input common mode. No bench sweeps the input
       common mode yet.
   * - A4
     - The ibias port leaves about 0.48 V for its source at ss_hot.
     - low
     - At 1.62 V the port sits near 1.14 V, so a cascoded pfet source does not
       fit. A plain pfet mirror of W/L 20/1 delivers the current within a few
       percent.
     - None in the op-amp. The op-amp document states the port voltage, and
       the bias source of the stage must be a plain pfet mirror.
     - Not run; the bias source is not built.
   * - A5
     - The open-loop bench loads the op-amp as the second biquad op-amp is
       loaded, not the first.
     - medium
     - With R_q parallel to R_2 (about 15 kohm per side) as the load, the
       schematic gain at ss_hot was 60.6 dB.
     - The op-amp's load is now an output of the residue filter's sizing:
       the least resistance and the largest capacitance of the two biquad
       positions (13.7 kohm and 0.67 pF), read by the open-loop and offset
       benches. The op-amp was resized for it (Op-amp, section Load of the
       first biquad op-amp).
     - The op-amp's rows at commit 17ee8a3: 61.27 dB at ss_hot with 19 uA,
       extracted, the worst point.
   * - A6
     - The op-amp offset is missing from the overrange budget.
     - medium
     - Over 30 mismatch samples at tt the input offset sigma was 2.49 mV, and
       the biquad multiplies it by about 14 at the output, so 3 sigma is
       about 105 mV of output, or 0.21 of the back end's range.
     - None yet. The pending row of the residue filter carries it; enlarging
       m3 and m4, the main source, costs phase margin.
     - The op-amp's own row opamp_offset over 30 samples at tt, which the
       extracted op-amp as first signed off misses with a sigma of 2.80 mV,
       then the rows residue and residue_mc, not run yet.
   * - A7
     - The output common mode sat 14 to 34 mV below vcm.
     - low
     - The common-mode loop gain was 26 to 27 dB, and the sinks were sized
       for 10 % more current than the second-stage pfets carry.
     - The nfet diode m14 is widened by the pfet's share (0.9), and the
       common-mode loop runs at twice the bias current.
     - The operating point of the open-loop bench; no row.
   * - A8
     - The quartered input pair will not fail the noise row.
     - low
     - The stage noise came to 115.6 uVrms at ss_hot, and 167.6 uVrms with
       the pair at a quarter of its width, both under 200 uVrms.
     - None. The design is not weakened to catch a fault; the fault will be
       listed as a miss with its figure.
     - The fault quarter_input_pair_noise on the residue filter's row
       filter_noise: caught at all five corners, 205 to 241 uVrms against
       150.8 uVrms at most without it (commit aea1fe4). The finding's
       figures came from a stage noise estimate with a wider pair.

Second review of the plan: the residue path and the op-amp as built
-------------------------------------------------------------------

The plan's second review (design review of the architecture, section "Second
review") found R1 to R6. R4 to R6 concern the op-amp and are taken up here; R1
to R3 belong to the residue filter and follow in its own section.

.. list-table::
   :header-rows: 1
   :widths: 4 16 7 31 24 18

   * - ID
     - Finding
     - Severity
     - Failing case
     - Fix in the design
     - Covered by
   * - R4
     - The first op-amp's input offset breaks the overrange budget.
     - medium-high
     - An input offset sigma of 2.5 mV reaches the output about 14 times
       amplified; the first biquad op-amp must hold 1.5 mV.
     - The tail current was raised to 6.5 times ibias and the input pair
       widened (gm/ID 21.6), which brought the extracted sigma from 2.80 mV
       to 2.33 mV. Four sizings that reached 1.29 to 1.73 mV on the schematic
       each broke the phase margin, the unity-gain frequency or the supply
       row (Op-amp, section Offset). Not met; the row stays pending with its
       best figure.
     - The row opamp_offset (sigma of 30 samples at tt, extracted), then the
       rows residue and residue_mc, not run yet.
   * - R5
     - The op-amp failed its gain and phase margin at ss, 1.62 V, -40 °C.
     - high
     - The cascode V_DS fell to 0.030 V at -40 °C because the cascode gate
       (the ibias port) barely moves while x1p and x1n sit one load V_SG
       below vdd: 57.9 dB and 56.8 degrees at -40 °C, 59.1 degrees at 27 °C.
     - The cascode gate comes from a replica of the load (mr3, rr, mrc, mrp,
       mrs), which holds the cascode V_DS at 0.15 to 0.20 V over the corners
       (schematic). The nulling zero sits at 0.72 of the output pole with a
       larger Miller capacitor, which holds the phase margin at the cold
       corners.
     - The op-amp's own rows at the five corners, at -40, 27 and 125 °C at
       tt, ss_hot and ff_cold, with ibias 5 % low, and over 30 samples.
   * - R6
     - The pfet loads, the largest offset source, were 34 um apart with no
       common centroid.
     - medium
     - No mismatch sample shows a gradient, so no figure failed.
     - The loads m3, m4 and the drivers m5, m6 are common-centroid arrays in
       one stack with one-finger dummies (md3 to md6) at the ends.
     - The Tcl tests of the layout generator that check the order of both
       arrays and their dummies (tests/magic.test); the offset row covers
       random mismatch only.

Review of the op-amp at five corners
------------------------------------

A reviewer who saw only the plan, the specification and the change (replica
cascode bias, ibias port on the bias diode, the nulling zero below the output
pole, the wider pair and larger tail) simulated the schematic netlist in
decks of its own. Those decks ran ngspice without the kit's compatibility
mode (hsa), which ``signoff`` sets, and the open-loop gain at ss_hot came out
2.6 dB lower than the same netlist in ``signoff sim`` (58.4 dB against 61.05
dB). The reviewer's figures below are therefore its own and were not taken
as sign-off figures; where a finding was re-run with ``signoff sim``, the
covering column says so.

.. list-table::
   :header-rows: 1
   :widths: 4 16 7 31 24 18

   * - ID
     - Finding
     - Severity
     - Failing case
     - Fix in the design
     - Covered by
   * - C1
     - The input pair leaves saturation at ss, -40 °C when the input common
       mode rises to 1.0 V.
     - high (reviewer), medium (here)
     - The reviewer's deck gave 58.3 dB with the inputs at 1.0 V; the pair
       kept 0.062 V of V_DS. The replica protects the cascode only, and x1p
       and x1n sit one load V_SG (1.19 V) below 1.62 V.
     - None. Both biquad op-amps hold their inputs at the virtual grounds,
       whose common mode the input, the DAC and the feedback resistors set
       to vcm, 0.9 V, where the pair keeps 0.15 V (kit's compatibility mode).
     - The open-loop rows at 0.9 V input common mode; the residue filter's
       rows, not built yet.
   * - C2
     - The tail leaves saturation at ss, -40 °C with the inputs at 0.8 V.
     - medium
     - The reviewer's deck gave 52 of 60 uA in the pair and 290 MHz.
     - None, for the reason of C1.
     - As C1.
   * - C3
     - The DC gain at ss_hot reads 58.4 dB.
     - medium (reviewer)
     - Without the kit's compatibility mode only. ``signoff sim`` gives
       61.05 dB on the same schematic and 61.18 dB extracted.
     - None needed.
     - The row opamp_gain at ss_hot.
   * - C4
     - The magnitude is flat near unity (-16 to -19 dB per decade), so the
       unity-gain frequency moves far for small gain changes, and the first
       op-amp's in-situ gain margin in the biquad is about 6 dB at ff, -40
       °C.
     - medium
     - A nulling resistor 15 % high moved ss_hot from 176 to 225 MHz in the
       reviewer's deck. In-situ loop gain of the first op-amp (double
       injection) kept between 0.5 and 2 from 17 MHz to 1.8 GHz at ff, -40
       °C.
     - None in this cell. The op-amp's rows keep their limits; the residue
       filter must size its loop for the first op-amp's load and carry an
       in-situ stability row.
     - The residue filter's rows, not built yet.
   * - C5
     - The offset reason was half right: the drivers add nothing to the
       offset; only the current tracking ties their length to the loads'.
     - high
     - Regression onto each pair's threshold: loads 1.6 to 2.1 mV, pair 1.05
       to 1.17 mV, every other device at most 0.03 mV. A first-op-amp
       variant with loads, drivers and replica at L 0.5 um, the pair twice
       as wide and a shorter nulling resistor reached 1.16 mV with a 10.9 dB
       in-situ gain margin.
     - Not taken: that variant fails the open-loop phase margin row, which a
       variant must hold too (Op-amp, section Offset). The row opamp_offset
       stays pending.
     - The row opamp_offset.
   * - C6
     - The pfet mirror output that feeds the ibias diode sees a wide V_SD
       spread.
     - low
     - A modelled 1 um pfet output gave 19.13 uA at ss_cold and 20.88 uA at
       ff_hot.
     - The bias cell uses 3 um pfets and 6 um nfets for this reason.
     - The rows bias_current and bias_current_mc: 19.60 to 20.28 uA at the
       corners and 19.52 to 20.21 uA over 30 samples, extracted.
   * - C7
     - The replica pfet mrp is near the triode edge at ff_hot, and the
       common-mode tail m11 has 30 to 38 mV to spare at ss_cold.
     - low
     - mrp: 0.014 V nominal, -0.016 V in mismatch samples; the cascode V_DS
       only rises (0.158 to 0.197 V).
     - None; both move the cascode and the output common mode by millivolts.
     - The operating points of the open-loop bench.

What held in the reviewer's decks: the cascode V_DS stayed between 0.109 V
and 0.197 V over five corners, 0.8 V to 1.0 V of input common mode, a bias
current 5 % either way, 0.3 V of output swing and mismatch; start-up from zero
with 10 ns and 1 us supply ramps and from a forced low casc settled in 46 to 80
ns with no second stable state; a planned biquad gave f3db of 9.82 to 9.93 MHz
with at most 0.08 dB of peaking and 3.4 % to 6.2 % step overshoot; THD was
-91.5 dBc or better at 1.2 Vppd.

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 16 7 31 24 18

   * - ID
     - Finding
     - Severity
     - Failing case
     - Fix in the design
     - Covered by
   * - P1
     - The lattice delay leaves out the lag of the comparator preamplifier,
       and no row sees the error.
     - medium
     - A preamplifier with 50 uA and a gain of 4 on about 60 fF lags by about
       1 ns, against a delay allowance of 0.55 ns. At 2.3 MHz this adds only
       7 mV, but a full-scale 10 MHz tone would raise the filtered error from
       about 11 to 27 mV. Nothing was simulated, because the comparator is
       not built.
     - The lattice's target is T/2 + t_d + the preamplifier lag, with the
       plan's provisional 1.1 ns until the comparator exists, and the row
       lattice_delay holds the lead of the input path over the DAC path
       within 0.55 ns at every corner. The comparator's lag, measured with a
       ramp, replaces the provisional figure when the comparator is built.
     - Row lattice_delay holds the lead over the net response of code 8, not
       over a unit, and gave -0.20 to +0.41 ns with the provisional lag (run
       of commit a12b125). The comparator bench is not built yet.

Residue filter
--------------

R1 to R3 come from the plan's second review (design review of the
architecture, section "Second review"). F1 to F6 come from a reviewer who saw
only the plan, the specification and the change that sized the filter and
resized the op-amp for it, and who simulated the schematic netlists of commit
8ea78ba with ``signoff sim`` and decks of its own in the kit's compatibility
mode. The figures under "Covered by" come from ``signoff run
signoff/stage1.toml`` at commit aea1fe4 on the cell extracted with
capacitances (Residue filter, section Results).

.. list-table::
   :header-rows: 1
   :widths: 4 16 7 31 24 18

   * - ID
     - Finding
     - Severity
     - Failing case
     - Fix in the design
     - Covered by
   * - R1
     - Predistorting Q alone fails the bandwidth row at every corner.
     - high
     - With the op-amp's extracted unity-gain frequency and no
       predistortion, f0 and Q came to 7.76 MHz and 0.95 at tt; with R_q
       alone set for a flat tt response, f3db was 7.7 to 8.4 MHz.
     - The sizing predistorts f0 and Q together for a one-pole model of the
       op-amp with its predicted DC gain, unity-gain frequency and input
       capacitance (design f0 13.7 MHz, design Q 0.52), and prints f0, Q
       and f3db.
     - filter_f3db: 9.86 to 10.95 MHz at the five corners, 10.53 to 10.59
       MHz over 30 samples; filter_peaking at most 0.19 dB. Tests filter-2.1
       to filter-2.4.
   * - R2
     - No matching requirement on the resistor unit strip.
     - high
     - 40 mismatch samples with the shortest 4 kohm strip gave a gain sigma
       of 2.25 %.
     - One unit strip of res_high_po_1p41 (22 um) for every ratioed
       resistor, composed in series and parallel, with each resistor's
       strip count set by the kit's mismatch model for the gain and DAC
       ratio targets (0.49 % gain at 3 sigma predicted).
     - filter_gain_mc: 7.937 to 7.993 over 30 samples. Tests filter-3.1 to
       filter-3.10.
   * - R3
     - The 50 ohm source was left out of R_fb and R_u.
     - medium-high
     - The gain from the source was 7.905 against 7.993 at the input pins.
     - R_fb is 8 (R_s + R_L + R_in) and R_u 2 (vrefp - vrefn) (R_s + R_L +
       R_in) / LSB; the benches drive through 50 ohm and the lattice arm.
     - filter_gain: 7.955 to 7.977 at the five corners. The output at code 8
       with the input at +LSB/2 is -0.40 mV at tt (``signoff sim
       signoff/stage1.toml filter_offset --corner tt --samples 0`` after the
       run of commit aea1fe4).
   * - F1
     - The first op-amp misses its 1.5 mV offset, so the filter misses its
       offset row; the pair is the larger part of the offset.
     - high
     - opamp_offset 2.66 mV sigma and filter_offset 129.8 mV at 3 sigma on
       the schematic at tt, 30 samples; about 16 mV input-referred against
       the 8 mV allowance.
     - Not fixed. Three more sizings with a longer pair (0.5 and 0.75 um)
       reached 1.44 to 1.89 mV predicted and broke the phase margin (Op-amp,
       section Offset). The sizing does not stop on the predicted offset,
       because it would then build nothing while the unmet rows stand in
       signoff/pending with their best figures.
     - opamp_offset 2.33 mV and filter_offset 118 mV, extracted, both
       pending.
   * - F2
     - The noise prediction leaves out flicker noise.
     - medium
     - Predicted 72.9 uVrms against 133 uVrms simulated at tt, outside 0.77
       to 1.3; 148 uVrms at ss_hot.
     - The op-amp's noise model adds the flicker noise of the pair and the
       loads, from gate-referred densities per gate area and their slopes
       read off ngspice .noise (Residue filter, section Predictions). The
       prediction is 129.9 uVrms against 132.9 uVrms extracted at tt.
     - filter_noise: at most 150.8 uVrms at ff_hot against 200. Tests
       opamp-7.1 to opamp-7.3.
   * - F3
     - The build did not follow the filter's sizing code.
     - medium
     - After ``touch lib/warpipe/filter.tcl``, ``make -n all`` ran neither
       the sizing nor the schematic, so a fault patch of filter.tcl could be
       simulated on the unpatched build.
     - filter.tcl is in the Makefile's sizing sources and residue_filter in
       its cells.
     - The fault double_feedback_resistor, caught at 15.98 to 16.02 V/V.
   * - F4
     - The strip mismatch was read from the model files that the
       simulations do not load, 1.5 times too pessimistic.
     - low
     - 400 samples of the composed resistors gave 0.417 % per strip against
       0.63 % claimed.
     - The sizing reads the head and body mismatch of the kit's combined
       models, which ``signoff`` loads: 0.41 % per strip.
     - Tests filter-3.7 and filter-4.3; filter_gain_mc.
   * - F5
     - The open-loop bench cannot show the first op-amp's gain margin in the
       biquad, where the loop gain falls only 1 to 2 dB per octave above
       50 MHz.
     - low
     - In-situ gain margin 11.4 dB at ff_cold, 13.1 dB at tt and 14.6 dB at
       ss_hot, phase margin at least 136 degrees (schematic).
     - None yet. No bench measures the in-situ loop gain; the filter's
       peaking and f3db rows at the five corners see only its effect on the
       response.
     - Not run on the extracted cell.
   * - F6
     - The sizing accepts an op-amp whose own predictions break its
       requirements, and the margins are thin.
     - low
     - Predicted supply 0.823 mA against 0.8 mA; gain 60.9 dB at ss_hot
       with 19 uA on the schematic.
     - None in the sizing: the supply prediction sums nominal branch
       currents and reads about 0.89 of it high, and the op-amp's rows
       judge the real figures. The margins are stated in the op-amp's
       document.
     - The op-amp's rows, all met: 61.27 dB, 207.2 MHz, 62.0 degrees and
       0.784 mA at their worst points.

Stage 1
-------

The stage as built in this step (lattice, residue filter and DAC, with the
DAC drives as ports) covers R2, R3 and L1 of the plan's review, P1 and F4
in part, and adds T1 to T4. T1 to T3 come from a reviewer who saw only the
plan, the specification and the change that sized the lattice, the DAC
switch and the unit strip, and who simulated the schematic netlists of
commit 7b76db7 in decks of its own. T4 came from the extraction of the
lattice as laid out.

.. list-table::
   :header-rows: 1
   :widths: 4 16 7 31 24 18

   * - ID
     - Finding
     - Severity
     - Failing case
     - Fix in the design
     - Covered by
   * - T1
     - The DAC unit's strips delay its current by about 2.4 ns, and the
       lattice did not count it.
     - high
     - Each res_high_po_1p41 strip carries 3.4 fF to the substrate in the
       kit's model, so the 29 strips of R_u (145 kohm, 98 fF) delay the
       unit's current by about R C / 6. With code 8 held and the references
       driven in opposite directions, the unit path lagged an ideal current
       by 2.32 to 2.54 ns over the five corners, and the input path led the
       DAC path by 1.75 to 2.66 ns too little, 12.6 to 19.2 mV against the
       4 mV line of the overrange budget.
     - C_L is sized for the lead of the input path's current into the
       virtual ground over one unit's current, with every strip modelled as
       the kit draws it (its resistance between halves of its substrate
       capacitance) in chains of two-ports, so C_L grew from 6.67 to 8.58
       pF. The extraction then showed 1.2 fF of wiring per strip more (T5).
     - Row lattice_delay, the ac bench's lead of the input path over the DAC
       references at the five corners. Tests stage-1.5 and stage-1.7 to
       stage-1.10.
   * - T2
     - The lattice was sized for the delay into the first op-amp's virtual
       ground as its model gives it, which is the wrong way round.
     - high
     - In operation the virtual ground carries only the residue, the
       difference of the input and DAC currents, so it loads both paths
       alike. The change took 0.12 ns off the input path that the DAC path
       does not lose, and the model left out another 0.17 ns of R_in's own
       capacitance; with T1 set aside the input path missed its target by
       +0.29 ns at tt and +0.78 ns at ff_hot.
     - Both paths are modelled into an ideal virtual ground, and R_in as a
       strip chain.
     - Row lattice_delay. A stand-in test of the ac bench in which the lead
       equals the lattice's own delay into a plain R_in.
   * - T3
     - The lattice's own delay row could see neither T1 nor T2.
     - medium
     - It compared the lattice alone, into an ideal R_in, with one target
       and reported the row met (0.36 ns at ss_hot, 0.45 ns at ff_hot) while
       the alignment was -1.75 to -2.66 ns.
     - The delay row is the stage's lead of the input path over the DAC
       path at 2.3 MHz, measured with the input and then the references
       driven, against T/2 + t_d + the lag. t_d and the lag are the plan's
       provisional 1.1 ns at every corner until the comparator exists; then
       the row takes the comparator's t_d at each corner, and the lattice is
       set at the centre of their spread (F4 of the plan's review).
     - Row lattice_delay. The per-corner t_d is not measured yet.
   * - T4
     - The lattice's wiring lengthens its delay by 0.33 ns, and the stage is
       extracted without wire resistance.
     - medium
     - In the extraction of the lattice with wire resistance, R_L between
       the pins is 516.6 and 515.1 ohm against 502 ohm of strips, from the
       metal1 bars over the heads, the via stacks and an 80 um link between
       the two halves of each arm, about 2 ohm of it the strip heads that
       Magic counts again. The delay at 2.3 MHz rose from 9.63 to 9.96 ns.
       The stage's rows run on its extraction with capacitances only, which
       cannot see it.
     - None yet. The lattice's own bench holds its wired delay to the
       sizing's prediction within 0.1 ns in row lattice_wiring, which fails
       and stands in signoff/pending with its figure.
     - Row lattice_wiring.
   * - T5
     - The layout's wiring capacitance on the unit strips delays the DAC
       path further.
     - high
     - The first extraction of the stage (commit c984795, C_L 8.58 pF) gave a
       lead 0.79 ns short of the model at tt and delay errors of -0.99 to
       -0.44 ns over the corners, against 0.55 ns. The DAC's extraction holds
       1.65 fF on each node between two strips: 0.88 fF to vss through the
       head bars and the ring, 0.56 fF to neighbouring strips, 0.11 fF to the
       sums.
     - The model adds 1.2 fF of wiring to every strip (``strip_wiring_ff``),
       fitted to that lead, and C_L grew to 9.30 pF. The fit holds while the
       generator draws the strips as now.
     - Row lattice_delay: +0.015 ns at tt and -0.20 to +0.41 ns over the
       five corners in the run of commit a12b125.

The other findings that this step covers:

- R2 (unit strip matching): the stage's gain over 30 samples lies between
  7.960 and 7.999 (row gain_mc, run of commit a12b125). The unit strip is now
  20.59 um (Residue filter, section Sizing).
- R3 (the source in R_fb and R_u): the gain from the source is 7.978 to 7.986
  at the five corners, and the ac bench's DC output at code 8 with the input
  at +LSB/2 is 0.006 mV at tt and at most 0.23 mV over the corners.
- L1 (the latch state in .ac and .noise): every stage bench prints code_ok
  and voids its figures unless every DAC unit output lies within 20 mV of the
  reference that code 8 asks for. The drives are ideal sources while the
  flash is missing, so no .nodeset on latch outputs is needed yet, and the
  test deck without the .nodeset waits for the flash. The tests plant a unit
  25 mV off, units at codes 0, 7, 9 and 15, and mid-rail units, each of which
  gives code_ok = 0.
- P1 and F4 of the plan's review (the preamplifier lag and the corner spread
  of t_d): the target holds the provisional lag and the row lattice_delay
  holds the lead at every corner. The comparator's own t_d and lag, measured
  with a ramp at each corner, and the setting of the lattice at the centre
  of their spread wait for the comparator.

