======
Timing
======

1 Sign-off on two cores
=======================

CI must end within 60 minutes on a machine with two cores. The whole CI job and a
whole sign-off run were timed on this machine, held to two cores with taskset, on
a fresh clone with an empty HOME.

.. list-table::
   :header-rows: 1

   * - command
     - commit
     - wall time
   * - ``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run``
     - 4fa352d
     - 56 s
   * - ``taskset -c 0,1 signoff run signoff/lna.toml`` (after the build)
     - 4fa352d
     - 24 to 25 s
   * - ``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run``
     - f7f4456
     - 41 s
   * - ``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run``
     - 929278b
     - 43 s
   * - ``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run``
     - 758fc83
     - 47 s
   * - ``taskset -c 0,1 signoff run signoff/lna.toml`` (after the build)
     - 2878f23
     - 74 s
   * - ``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run``
     - 176576c
     - 108 s
   * - ``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run``
     - 26431f5
     - 115 s
   * - ``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run``
     - 4e455bf
     - 103 s
   * - ``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run``
     - fed0042
     - 178 s
   * - ``HOME=$(mktemp -d) taskset -c 6,7 bash .ci/run`` (the fault draw's repair)
     - d4e30ed
     - 170 s
   * - ``HOME=$(mktemp -d) taskset -c 6,7 bash .ci/run`` (every device cell signed off)
     - b5b3ce0
     - 214 s

The CI job holds the virtual environment's install, the tests, the build of the
central cells, of every device cell of the block and of the block's schematic,
and the whole sign-off run. The full extraction does not run in CI.

At b5b3ce0 the tests (723 of them, with the drawing tests of every generator
through the tiler and two extractions of a transistor array) took 96 s, and the
sign-off run over 32 cells took drc 13 s, lvs 16 s, pex 17 s, the benches of the
schematic 77 s and the three faults 20 s, on two cores.

The steps of the sign-off run at 176576c, held to two cores, are listed below.

.. list-table::
   :header-rows: 1

   * - step
     - wall time
   * - lvs and pex of the three central cells
     - 2 s each
   * - drc of the three central cells
     - 10 s
   * - spec: op, sp and noise at five corners, 30 mismatch samples of op and sp,
       ip3 at five corners (three pairs at two levels, 12,500 points a run) and
       p1db at tt, all on the schematic
     - 60 s
   * - faults: cmim_spacing, fingers_halved and reducer_min_max
     - 17 s

The tests at 176576c (383 of them, the benches on their stand-ins and the noise
routes on the block included) took 7.8 s, at 26431f5 (431) 10.1 s, and at
fed0042 (502, with one trial of copse size on the block) 35 s. The study benches
of signoff/study.toml and ``make study`` do not run in CI; one candidate's study
takes about 2 minutes on 4 cores. A search of copse size takes 15 to 25 minutes
for 180 trials in batches of four on four cores, and does not run in CI. One ip3 run at one corner takes about
8 s on one core with the 40 ns settle. The block has no layout yet, so every bench
runs on the schematic. The RC-extracted block, its DRC, LVS and extraction, and
the faults that need a whole drc, lvs and rc pass are still to be timed, and the
plan's budget of Section 7.4 stands until then.
