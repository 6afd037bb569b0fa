Residue filter
==============

The cell ``residue_filter`` is the fully differential Tow-Thomas biquad that
amplifies and filters the residue of the first stage. It has a DC gain of 8
from the 50 ohm source through the lattice's DC arm and a Butterworth
response with its -3 dB point at the band edge. It holds two instances of the
op-amp (xa1, xa2), the bias cell (xbias) that feeds both, and arrays of
res_high_po unit strips and cap_mim_m3_1 unit squares. ``bin/warpipe size``
sizes it from the specification, together with the op-amp, whose load and
unity-gain frequency follow from the filter. It is signed off on its
extracted netlist at the five corners of the specification and over 30
mismatch samples.

Circuit
-------

The first op-amp xa1 is a lossy integrator. Its virtual grounds sump and sumn
sum the input current through R_in, the DAC units (outside the cell) and the
feedback current through R_fb, against C_1 in parallel with R_q. The second
op-amp xa2 integrates the first one's output (o1p, o1n) through R_2 into C_2
and drives the outputs. Inversions are made by crossing wires: inp feeds sumn,
o1p feeds s2n, and outp feeds back into sump. With R_s the source resistance
and R_L the lattice's series arm,

.. code-block:: text

   H(s) = (R_fb / (R_s + R_L + R_in)) w0^2 / (s^2 + s w0 / Q + w0^2)
   w0^2 = 1 / (R_fb R_2 C_1 C_2),  w0 / Q = 1 / (R_q C_1)

so outp follows inp at DC. The bias cell takes the stage's ibias into its
nfet diode and returns 20 uA into the ibias port of each op-amp (ib1, ib2).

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
     - into R_in, from the lattice outputs, common mode 0.9 V
   * - sump, sumn
     - inout
     - the first op-amp's virtual grounds, where the DAC units connect
   * - outp, outn
     - output
     - amplified residue, 1 Vppd full scale about vcm
   * - vcm
     - input
     - output common-mode reference of both op-amps, 0.9 V
   * - ibias
     - input
     - 20 uA sunk into the cell

Sizing
------

Resistors of the signal path. R_fb is the gain times R_s + R_L + R_in, 36.4
kohm, because the gain of 8 is taken from the source. The DAC unit R_u is 2
(vrefp - vrefn) (R_s + R_L + R_in) / LSB, 145.6 kohm, so that one unit
switching on each side moves the output by one LSB times the gain.

Capacitors. C_1 is chosen for a noise gain of the first integrator of 10 at
f0, where R_in + R_L + R_s, R_fb and the fifteen DAC units in parallel (2.63
kohm) stand against R_q in parallel with C_1. The op-amp must then give a loop
gain of 2 at f0, so its unity-gain requirement is 2 times 10 times f0, 200 MHz.
A smaller C_1 raises R_q and lightens the first op-amp's load, but raises its
noise gain and with it the unity-gain frequency the op-amp needs. C_2 is half
of C_1, which doubles R_2 against equal capacitors. That halves the share of
R_2 in the first op-amp's load and cuts the second op-amp's capacitive load,
and it leaves the second op-amp a noise gain near 1.2 at f0. C_2 is four unit
squares and C_1 eight, so their ratio is exact.

Predistortion. Each op-amp is modelled with one pole, from its predicted DC
gain and unity-gain frequency, and its input capacitance on each virtual
ground. The tool solves the two-node half circuit at a frequency and takes the
modelled f0 where the phase has turned by 90 degrees from DC, and the modelled
Q as the magnitude there over the DC gain. The design f0 and Q are each
multiplied by their target over the modelled value until both agree to 1e-7.
R_2 and R_q follow from the design f0 and Q and the capacitors. A design that
has not converged after 100 steps, or whose design Q falls below 0.05, stops
the sizing with a message. With the predicted op-amp (281 MHz and 65.8 dB at
tt, 0.049 pF of input capacitance) the design f0 is 13.7 MHz and the design Q
0.522. Without predistortion the same model gives an f0 of 7.5 MHz, a Q of
0.95 and 0.8 dB of peaking.

Op-amp requirements. The op-amp is sized for the least load resistance and
the largest load capacitance of either position: R_q in parallel with R_2 for
the first op-amp (13.7 kohm), R_fb for the second, C_1 for the first and C_2
plus the 0.5 pF bench load for the second (0.67 pF). The filter is sized
twice, because the op-amp's predictions enter the predistortion and the
predistorted R_q and R_2 set the op-amp's load. The open-loop and offset
benches of the op-amp read this load from the bench parameter file.

Unit strip. Every ratioed resistor (R_in, R_fb, R_q, R_2, and the lattice's
R_L and the DAC's R_u) is made of one unit strip of
res_high_po_1p41, so that contact heads and bodies keep the same share in
every ratio over temperature. A composition is segments in series, each of
one or more strips in parallel, with at least two segments so that the layout
can split it into halves. The mismatch of one strip comes from the kit's
combined res_high_po model, which the simulations load: the head varies by
6.3 % over the square root of its effective width (1.565 um) and the body by
2.06 % over the square root of its effective area, each on a resistance from
the head and sheet resistances of the same model. A composition of n_j
segments of k_j strips in parallel has a relative sigma of the strip's times
sqrt(sum n_j / k_j^3) / sum n_j / k_j.

The targets come from the two matching budgets of the stage. The DAC ratio
(0.21 % sigma) is split evenly between the fifteen DAC units and the signal
path, each side, so R_in and R_L hold 0.21 % each and one DAC unit 0.81 %.
The gain ratio (1 % at 3 sigma) leaves R_fb 0.42 % after the path's share.
The two sides of the differential path average.

R_L and R_in are composed first, R_L within 5 % of its value, because the
lattice's C_L is sized from the realised R_L (Stage 1, section Lattice), and
R_in within 0.1 %. R_fb and R_u then follow the realised R_s + R_L + R_in, so
that the gain and the DAC's cancellation hold the ratios of the strips as
built: R_fb is composed within 0.3 % of 8 times that sum, and R_u within
0.05 % of 2 (vrefp - vrefn) times it over the LSB, less the nominal
resistance of the DAC unit's switch (233 ohm). R_q and R_2 must lie within
0.5 %.

The tool tries unit lengths from 2 um to 40 um in 0.25 um steps, and the
lengths on a 0.01 um grid that make R_u a whole number of strips in series.
For each length it takes for each resistor the composition of fewest strips
that meets its tolerance and target, and sums the footprint, each strip
counted with 1.2 um of spacing and 3 um of heads. Of the lengths within 2 %
of the least footprint it keeps the one of fewest strips in all, because
every strip brings its own contacts and wiring, and the thirty DAC units
weigh most in that count. The unit is 20.59 um long (5.01 kohm, 0.43 % sigma),
0.7 % above the least footprint, with 1120 strips in the stage against 1912
for the least footprint.

.. list-table::
   :header-rows: 1

   * - Resistor
     - Composition
     - Strips per side
     - Error
     - Sigma
   * - R_in
     - 5 x (7 in parallel) + 1 x (12 in parallel)
     - 47
     - -0.024 %
     - 0.066 %
   * - R_fb
     - 7 in series + 1 x (4 in parallel)
     - 11
     - -0.148 %
     - 0.155 %
   * - R_q
     - 3 in series + 1 x (2 in parallel)
     - 5
     - -0.120 %
     - 0.215 %
   * - R_2
     - 12 in series + 1 x (3 in parallel)
     - 15
     - -0.488 %
     - 0.120 %
   * - R_L (lattice)
     - 2 x (20 in parallel)
     - 40
     - +0.274 %
     - 0.067 %
   * - R_u (DAC unit)
     - 29 in series
     - 29
     - +0.012 %
     - 0.079 %

The errors of R_fb and R_u are against the values that follow the realised
path. The predicted gain spread is 0.35 % at 3 sigma and the DAC ratio 0.044
% sigma. ``bin/warpipe size`` prints the compositions and writes
``build/size/benches.spice``, the bench parameters (source and lattice
resistance, DAC unit, references, loads and the strips' temperature drift).

Layout
------

``lib/warpipe/residue_filter_layout.tcl`` places the cell as an assembly of
signed-off cells over a routing channel and a bottom row. The top row holds
xa1 (mirrored), xbias and xa2, each read from its own GDS and placed as it was
signed off, so that the ibias and vcm ports of both op-amps lie next to the
bias cell. A metal3 vdd rail runs above the row and a vss rail below it. Each
port of a subcell is reached in metal4 down through that cell's own bottom
row, and the channel carries metal3 tracks with metal4 straps. The nets
sump, sumn, s2p and s2n run between vss shield tracks, so that they couple to
neither op-amp's output along the channel.

The bottom row holds the C_1 array under the inputs of xa1, one line of all
resistor strips in the middle and the C_2 array under the inputs of xa2. The
resistor line is one kit device of equal res_high_po_1p41 strips inside a p+
ring on vss, with a dummy strip at each end. Each composed resistor is split
into two halves between its groups, placed at mirrored places along the line,
with the two sides of each resistor next to each other; metal1 head bars join
the strips of a group and the groups in series. The capacitor arrays are
unit squares in columns of two, placed as facing pairs (A B, then B A) with a
dummy column at each end, which brought the coupling of sump to o1n and of
sumn to o1p within 0.04 fF of each other (11.54 and 11.50 fF). Every port is
labelled in the top cell, and LVS runs on the whole layout with no black box.

Stage1 places the filter whole and reaches it from below. Each port has a
metal4 pin from its track down to the bottom edge of the cell, in the free
column nearest the track's left end for sump and sumn, which face the DAC,
and nearest its right end for the other ports, which face the lattice. A pin
that finds no free column within its track takes the track on along its
row. The pins of the resistor terminal nets are 1.2 um wide and the others
0.4 um. The vss rail reaches the bottom edge through two legs 3 um wide near
its ends, outside the channel and the bottom row. Each signal port is
labelled at the lower end of its pin.

The gain is a ratio of strips, so the wiring in series with them is held to a
few ohms. Each end of a composed resistor leaves its outer strip from
whichever head it lies on through arrays of 12 via1, 12 via2 and 12 via3 cuts,
rises in a metal4 strap 1.2 um wide and lands on its track through an array of
via3 cuts. The nets of the resistor terminals run on metal3 tracks 2 um wide,
and the head bars are 2 um high, as high as the kit's own metal over each
head.

The table gives the resistance from each net to the strip terminals it
reaches, along the shortest path over the wire resistors of an extraction with
parasitics = "rc", before this wiring (commit 896d094) and with it (commit
caa8d1b). For a net between the two halves of a composed resistor it is the
largest between two of its terminals. Every figure includes about 10.6 ohm of
the strip's own head, between the end of its body and its contact, which the
wiring does not change. The DC gain at tt of that extraction rose from 7.81 to
7.94, against 7.97 with capacitances only, and the cell grew from 65606 um2 to
78671 um2.

.. list-table::
   :header-rows: 1

   * - Nets
     - Before (ohm)
     - After (ohm)
   * - inp, inn
     - 33.4 to 33.6
     - 13.0
   * - sump, sumn
     - 35.2 to 46.0
     - 14.2 to 16.8
   * - s2p, s2n
     - 34.5 to 35.2
     - 13.8 to 14.2
   * - o1p, o1n
     - 46.8 to 59.1
     - 16.7 to 19.1
   * - outp, outn
     - 34.2 to 34.9
     - 13.6 to 13.8
   * - nodes between the halves
     - 55 to 88
     - 27 to 31

Benches
-------

Every bench drives the cell from a differential source about 0.9 V through
50 ohm per side and then a bench resistor equal to the lattice's DC series
arm, loads the virtual grounds with the DAC at code 8 (sump through R_u / 8 to
vrefp and R_u / 7 to vrefn, sumn the other way round) and each output with
0.5 pF. The input sits at +LSB/2 (31.25 mV differential at the source), which
the DAC at code 8 cancels, so the output is zero at DC. The lattice arm and
the DAC resistors are test equipment with the temperature drift of the unit
strips (tc1 and tc2 of the body times its share of a strip), because in the
stage they are made of the same strips and track R_in. The values come from
the generated ``build/size/benches.spice``. Both op-amps start from the common
mode (``.nodeset`` on the outputs and virtual grounds).

.. list-table::
   :header-rows: 1

   * - Bench
     - Stimulus
     - Figures
   * - ``benches/filter_ac.sp``
     - .ac from 1 kHz to 1 GHz, 100 points per decade
     - ``dc_gain`` at 1 kHz from the source, ``f3db_mhz`` where the magnitude
       falls to 1/sqrt(2) of it, ``peaking_db`` above it
   * - ``benches/filter_noise.sp``
     - .noise from 1 kHz to 10 MHz, the 50 ohm source noiseless
     - ``input_uvrms`` referred to the source
   * - ``benches/filter_thd.sp``
     - 1 MHz sine of 125 mVppd at the source on the +LSB/2 offset, 1 Vppd at
       the output, 2 ns steps, three periods after one of settling
     - ``thd_dbc``, nine harmonics from an FFT of the last three periods
   * - ``benches/filter_offset.sp``
     - operating point
     - ``offset_mv``, the differential output

``benches/filter_figures.py`` reads what each deck writes and fails on a
missing, empty, cut or garbled file. Its THD agreed with ngspice's own
``fourier`` within 0.01 dB on the first schematic of the cell (-103.48 dBc at
tt), and the method's floor on a linear stand-in is -161.5 dBc.

The cell is extracted with capacitances only (``parasitics = "c"``). With
wire resistance (``"rc"``) one THD run of the extracted cell of commit
17ee8a3 had not finished after 30 minutes against 25 seconds with
capacitances, and one .ac run took 77 seconds, while the filter's rows and
faults hold 90 runs. The op-amp
and the bias cell are signed off with wire resistance on their own. At tt the
two extractions of commit aea1fe4 compare as below (``signoff sim`` of each
bench at tt, the ``"rc"`` one from a copy of the configuration that differs
only in that key). The wire resistance left in series with the strips, about
13 ohm per terminal of which 10.6 ohm lie inside the kit's strip heads (section
Layout), lowers the gain by 0.27 % and moves the output by 2.3 mV.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - ``"c"``
     - ``"rc"``
   * - dc_gain
     - 7.966
     - 7.945
   * - f3db_mhz
     - 10.57
     - 10.52
   * - peaking_db
     - 0.087
     - 0.109
   * - input_uvrms
     - 132.9
     - 133.9
   * - offset_mv
     - -0.40
     - -2.66

Results
-------

The figures below come from ``signoff run signoff/stage1.toml`` at commit
a12b125, on the cell extracted with capacitances and typical R and C, at the
five corners of the specification (tt 1.8 V 27 °C, ss_hot 1.62 V 125 °C,
ff_cold 1.98 V -40 °C, ss_cold 1.62 V -40 °C, ff_hot 1.98 V 125 °C).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
     - ff_hot
   * - filter_gain (V/V)
     - 7.76 to 8.24
     - 7.983
     - 7.978
     - 7.989
     - 7.972
     - 7.994
   * - filter_f3db (MHz)
     - 8.5 to 11.5
     - 10.52
     - 9.95
     - 10.75
     - 10.90
     - 9.81
   * - filter_peaking (dB)
     - at most 0.5
     - 0.076
     - 0.172
     - 0.024
     - 0.083
     - 0.115
   * - filter_thd (dBc)
     - at most -55, stretch -65
     - -107.8
     - -97.1
     - -114.9
     - -103.8
     - -106.8
   * - filter_noise (uVrms)
     - at most 200
     - 132.7
     - 147.7
     - 125.4
     - 120.5
     - 150.7

Over 30 mismatch samples at tt the gain lies between 7.962 and 8.002 and
f3db between 10.48 and 10.55 MHz. The output offset is 152 mV at 3 sigma
about the mean against 64 mV (section Offset). The cell measures 79065 um2,
with 2382 fF of extracted wiring capacitance. The run of commit aea1fe4,
with the 22 um unit strip, gave the same figures within 0.02 V/V, 0.05 MHz, 0.2 uVrms
and 0.1 dB, and an offset of 118 mV.

The gain sits 0.2 % below 8, which the op-amps' finite gain takes. f3db rises
at the cold corners, where the op-amps are fastest, and falls at the hot
ones, within +4 % and -7 % of the tt figure. THD has more than 40 dB of
margin, so the stretch row is met too.

Predictions
-----------

``bin/warpipe size`` prints its predictions at tt. Against the extracted
cell at tt in the run of commit a12b125:

.. list-table::
   :header-rows: 1

   * - Figure
     - Predicted
     - Extracted, tt
     - Ratio
   * - DC gain
     - 7.980 V/V
     - 7.983 V/V
     - 1.00
   * - f3db
     - 10.05 MHz
     - 10.52 MHz
     - 1.05
   * - Peaking
     - 0 dB
     - 0.076 dB
     - n/a
   * - Input-referred noise
     - 129.8 uVrms
     - 132.7 uVrms
     - 1.02

The noise prediction integrates the modelled half circuit's noise from 1 kHz
to 10 MHz: 4kT/R of each resistor into its node, R_L and R_in in series with
the source, and each op-amp's input noise split between its inputs. The
op-amp's input noise is the thermal noise of its pair and loads and their
flicker noise, the loads' referred through gm3/gm1. The flicker density of a
device referred to its gate is a density at 1 kHz per gate area and a slope,
read off ngspice .noise of the pair device and the load as sized
(``scripts/flicker_noise.tcl``): 5.43e-13 V^2 um^2/Hz falling as f^-0.84 for
nfet_01v8, 1.13e-13 V^2 um^2/Hz falling as f^-0.99 for pfet_01v8. With
thermal noise alone the prediction was 72.7 uVrms (design review findings,
F2). The filter's modelled f0 and Q are 10.0
MHz and 0.706; the bench measures f3db and peaking, not f0 and Q.

Offset
------

The first op-amp's input offset reaches the output through the noise gain of
the first integrator at DC, about 15 including the DAC units' load on the
virtual ground. Over 30 samples at tt the op-amp's offset sigma is 2.33 mV
(row opamp_offset, 1.5 mV), and the filter's output offset is 118 mV at 3
sigma about the mean against 64 mV in the run of commit aea1fe4, two of the
30 samples beyond it (-113 and +118 mV at their extremes), and 152 mV in the
run of commit a12b125 with the present unit strip. Both rows stand in
signoff/pending with their figures.
The sizings tried for a lower offset are in the op-amp's document (Op-amp,
section Offset).

Faults
------

The faults of the filter's sizing (double_feedback_resistor,
quarter_input_pair_noise and quarter_input_pair_thd) are judged on the
stage's gain, noise and thd rows since the stage was built (Stage 1, section
Faults). open_biquad_resistor leaves the end of R_2 at s2n unconnected in the
layout, and LVS of residue_filter catches it.

Before the stage existed, in the run of commit aea1fe4, the same patches
failed the filter's own rows: filter_gain at 15.98 to 16.02 V/V, filter_noise
at 205 to 241 uVrms, and filter_thd at ss_cold only (-45.4 dBc).

Limits of this sign-off
-----------------------

Resistors and capacitors are at their typical models, so the RC process
spread, which moves f0 by about -25 % to +27 %, is not signed off; it needs
the capacitor trim of the later RC spread study. The cell is signed off with
its wiring capacitance but without its wiring resistance, which lowers the
gain by 0.27 % at tt (section Benches). No bench measures the loop gain of
either op-amp inside the biquad; its effect shows only in the f3db and
peaking rows (design review findings, F5). The output offset row is not met.
