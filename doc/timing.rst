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

The CI job holds the virtual environment's install, the tests, the build of the
three central cells and the whole sign-off run. Of the sign-off run at 4fa352d,
DRC took 11 s and the planted fault 12 s. The tests at 758fc83 include the quick
form of ``copse extract`` (three ngspice runs at one corner), the bound's and the
fit's cases and the Fig. 1(b) deck in ngspice, and all 227 took 4.1 s. The full
extraction does not run in CI. The block
and its benches are not built yet, and they are timed again as they are added.
