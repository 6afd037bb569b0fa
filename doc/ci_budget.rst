CI budget
=========

CI runs ``.ci/run``, which installs numpy, scipy and pytest into build/venv,
runs ``make test`` and prints signoff/pending. The machine has 8 cores. The
whole-run lines below were measured in fresh clones with an empty HOME, the
8-core run on commit 307b84f and the 2-core run, restricted with ``taskset -c
0,1``, on commit f534905, which adds seven Tcl tests. The single steps were
timed with ``/usr/bin/time`` on cores 4 to 7 of a clone of commit f534905
while the 2-core run used cores 0 and 1, and each bench's run was repeated
alone on core 2 from the run folders of the 8-core run.

Whole run
---------

.. list-table::
   :header-rows: 1

   * - Cores
     - Wall time
     - CPU time (user and system)
     - Verdict
   * - 8
     - 9 min 40 s
     - 2832 s
     - SIGNOFF OPEN, exit 0
   * - 2
     - 22 min 21 s
     - 2445 s
     - SIGNOFF OPEN, exit 0

Both lines are inside the 60-minute limit. The op-amp, the bias cell and the
residue filter are built; the stage-level transients that the plan expects to
dominate are not in the run yet. The residue filter is extracted with
capacitances only, because with wire resistance one of its THD runs did not
finish in 30 minutes (Residue filter, section Benches).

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

The count is the number of runs in one sign-off; the faults add five runs
each of filter_ac, filter_noise and filter_thd on their patched copies.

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

The spec check holds almost all of the CPU time. The open-loop bench of the
op-amp is the largest share, and the residue filter's benches together take
about a quarter of it.
