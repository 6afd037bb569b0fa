CI budget
=========

CI runs ``.ci/run``, which installs numpy, scipy and pytest into build/venv,
runs ``make test`` and prints signoff/pending. The machine has 8 cores. The
whole-run lines below were measured with ``/usr/bin/time`` in fresh clones
with an empty HOME: the 8-core run on commit 454ce08 and the 2-core run,
restricted with ``taskset -c 0,1``, on commit cebcdfd, which changes only
documents. The runs of each stage bench were repeated alone on core 3 with
ngspice from the run folders of ``signoff run`` at commit a12b125; the other
benches' figures and the single steps come from commit f534905, before the
stage was built.

Whole run
---------

.. list-table::
   :header-rows: 1

   * - Cores
     - Wall time
     - CPU time (user and system)
     - Verdict
   * - 8
     - 18 min 33 s
     - 5683 s
     - SIGNOFF OPEN, exit 0
   * - 2
     - 47 min 57 s
     - 5403 s
     - SIGNOFF OPEN, exit 0

Both lines are inside the 60-minute limit, the 2-core one by 12 minutes.
Inside the 8-core run signoff reported 78 s for drc, 21 s for lvs, 21 s for
pex, 605 s for the spec check and 295 s for the faults, and inside the 2-core
run 83 s, 96 s, 104 s, 2254 s and 439 s. The stage's benches
hold most of the added time. Each of their runs also spends about 12 s
reading the kit's models and the extracted stage before its analysis starts,
and signoff adds some 15 s of its own to each run of the stage.

Steps
-----

.. list-table::
   :header-rows: 1

   * - Step
     - Command
     - Wall time
     - CPU time
   * - Tcl tests (419)
     - ``make test-tcl``
     - 74.5 s
     - 74.5 s
   * - Python tests (211)
     - ``make test-python``
     - 10.4 s
     - 14.0 s
   * - gm/ID tables
     - ``make tables``
     - 7.8 s
     - 7.8 s
   * - sizing
     - ``make size``
     - 1.3 s
     - 1.3 s
   * - schematics and netlists
     - ``make schematic netlist``
     - 0.9 s
     - 0.9 s
   * - layout scripts and GDS
     - ``make gds``
     - 6.1 s
     - 6.1 s
   * - guard-ring check
     - ``make check-guard-ring``
     - 1.9 s
     - 1.9 s

Inside the sign-off run, signoff reported these wall times per check:

.. list-table::
   :header-rows: 1

   * - Check
     - 8 cores
     - 2 cores
   * - drc (opamp, bias and residue_filter)
     - 19 s
     - 21 s
   * - lvs
     - 8 s
     - 26 s
   * - pex
     - 12 s
     - 31 s
   * - spec
     - 317 s
     - 1057 s
   * - faults (five)
     - 117 s
     - 138 s

Benches
-------

The count is the number of runs in one sign-off, the faults' runs on their
patched copies included. The CPU time of one run is that of ngspice alone.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU time of one run
     - CPU time in all
   * - opamp_open_loop (9 temperature points, 5 low-bias points, 30 samples)
     - 44
     - 16.3 s
     - 717 s
   * - opamp_offset (30 samples)
     - 30
     - 11.2 s
     - 336 s
   * - opamp_cm_loops (9 temperature points)
     - 9
     - 53.9 s
     - 485 s
   * - bias_current (5 corners, 30 samples; two extracted op-amps as load)
     - 35
     - 6.9 s
     - 242 s
   * - filter_ac (5 corners, 30 samples)
     - 35
     - 7.3 s
     - 256 s
   * - filter_noise (5 corners)
     - 5
     - 7.2 s
     - 36 s
   * - filter_thd (5 corners)
     - 5
     - 15.8 s
     - 79 s
   * - filter_offset (30 samples)
     - 30
     - 5.9 s
     - 177 s
   * - ac (5 corners, 30 samples, 5 of the fault double_feedback_resistor)
     - 40
     - 23.3 s
     - 932 s
   * - noise (5 corners, 30 samples, 5 of the fault quarter_input_pair_noise)
     - 40
     - 21.9 s
     - 876 s
   * - thd (5 corners, 30 samples, 5 of the fault quarter_input_pair_thd)
     - 40
     - 46.5 s
     - 1860 s
   * - lattice_delay (tt)
     - 1
     - 0.9 s
     - 1 s
   * - dac_switch (5 corners)
     - 5
     - 0.7 s
     - 3 s

The spec check holds almost all of the CPU time, and the stage's three
benches are now its largest share, thd the largest of them.
