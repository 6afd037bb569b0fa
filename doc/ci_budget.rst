CI budget
=========

CI runs ``.ci/run``, which installs numpy, scipy and pytest into build/venv,
runs ``make test`` and prints signoff/pending. The machine has 8 cores. The
times below were measured on commit 285932a in fresh clones with an empty
HOME, once on all 8 cores and once restricted to 2 cores with ``taskset -c
0,1``. The single steps were timed with ``/usr/bin/time`` on cores 2 to 7
while the 2-core run used cores 0 and 1.

Whole run
---------

.. list-table::
   :header-rows: 1

   * - Cores
     - Wall time
     - CPU time (user and system)
     - Verdict
   * - 8
     - 2 min 59 s
     - 726 s
     - SIGNOFF OPEN, exit 0
   * - 2
     - 7 min 05 s
     - 753 s
     - SIGNOFF OPEN, exit 0

Both lines are well inside the 60-minute limit. Only the op-amp is built; the
stage-level transients that the plan expects to dominate are not in the run
yet.

Steps
-----

.. list-table::
   :header-rows: 1

   * - Step
     - Command
     - Wall time
     - CPU time
   * - Tcl tests (334)
     - ``make test-tcl``
     - 46.9 s
     - 46.9 s
   * - Python tests (62)
     - ``make test-python``
     - 3.1 s
     - 7.8 s
   * - gm/ID tables
     - ``make tables``
     - 10.1 s
     - 10.1 s
   * - sizing
     - ``make size``
     - 0.2 s
     - 0.2 s
   * - schematic and netlist
     - ``make schematic netlist``
     - 0.2 s
     - 0.2 s
   * - layout script and GDS
     - ``make gds``
     - 2.1 s
     - 2.1 s
   * - guard-ring check
     - ``make check-guard-ring``
     - 1.9 s
     - 1.9 s
   * - sign-off
     - ``signoff run signoff/stage1.toml`` (6 cores)
     - 141.9 s
     - 746 s

Inside the sign-off run, signoff reported these wall times per check:

.. list-table::
   :header-rows: 1

   * - Check
     - 8 cores
     - 2 cores
   * - drc
     - 7 s
     - 12 s
   * - lvs
     - 2 s
     - 3 s
   * - pex
     - 7 s
     - 10 s
   * - spec (two benches, 3 corners and 30 samples)
     - 92 s
     - 332 s
   * - faults (removed_guard_ring)
     - 7 s
     - 7 s

The spec check holds almost all of the CPU time. The Tcl tests are the
longest serial step, and most of that is their own ngspice, xschem and Magic
runs.
