CI budget
=========

CI runs ``.ci/run``, which installs numpy, scipy and pytest into build/venv,
runs ``make test`` and prints signoff/pending. The machine has 8 cores. The
whole-run lines below were measured on commit e08a02b in fresh clones with an
empty HOME, once on all 8 cores and once restricted to 2 cores with ``taskset
-c 0,1``, one after the other. The single steps were timed with
``/usr/bin/time`` on cores 2 to 7 of a clone of commit a40f18c, which differs
only in a document, while the 2-core run used cores 0 and 1,
and each bench's run on core 2 alone.

Whole run
---------

.. list-table::
   :header-rows: 1

   * - Cores
     - Wall time
     - CPU time (user and system)
     - Verdict
   * - 8
     - 8 min 00 s
     - 2837 s
     - SIGNOFF OPEN, exit 0
   * - 2
     - 22 min 16 s
     - 2526 s
     - SIGNOFF OPEN, exit 0

Both lines are inside the 60-minute limit. The op-amp and the bias cell are
built; the stage-level transients that the plan expects to dominate are not in
the run yet.

Steps
-----

.. list-table::
   :header-rows: 1

   * - Step
     - Command
     - Wall time
     - CPU time
   * - Tcl tests (386)
     - ``make test-tcl``
     - 70.7 s
     - 70.6 s
   * - Python tests (121)
     - ``make test-python``
     - 4.6 s
     - 10.6 s
   * - gm/ID tables
     - ``make tables``
     - 10.4 s
     - 10.4 s
   * - sizing
     - ``make size``
     - 0.2 s
     - 0.2 s
   * - schematics and netlists
     - ``make schematic netlist``
     - 0.4 s
     - 0.4 s
   * - layout scripts and GDS
     - ``make gds``
     - 4.2 s
     - 4.2 s
   * - guard-ring check
     - ``make check-guard-ring``
     - 2.2 s
     - 2.2 s

Inside the sign-off run, signoff reported these wall times per check:

.. list-table::
   :header-rows: 1

   * - Check
     - 8 cores
     - 2 cores
   * - drc (opamp and bias)
     - 11 s
     - 13 s
   * - lvs
     - 3 s
     - 3 s
   * - pex
     - 9 s
     - 16 s
   * - spec
     - 353 s
     - 1209 s
   * - faults (removed_guard_ring)
     - 8 s
     - 9 s

Benches
-------

Each run of a bench was repeated alone on one core from the run folders of
the 8-core run. The count is the number of runs in one sign-off.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU time of one run
     - CPU time in all
   * - opamp_open_loop (9 temperature points, 5 low-bias points, 30 samples)
     - 44
     - 14.3 s
     - 630 s
   * - opamp_offset (30 samples)
     - 30
     - 15.7 s
     - 471 s
   * - opamp_cm_loops (9 temperature points)
     - 9
     - 63.8 s
     - 574 s
   * - bias_current (5 corners, 30 samples; two extracted op-amps as load)
     - 35
     - 21.2 s
     - 742 s

The spec check holds almost all of the CPU time, and the bias bench, which
simulates two extracted op-amps as its load, is the largest share of it.
