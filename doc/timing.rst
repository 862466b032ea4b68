======
Timing
======

1 Sign-off on two cores
=======================

CI must end within 60 minutes on a machine with two cores. The whole CI job and a
whole sign-off run were timed on this machine, held to two cores with taskset, on
a fresh clone of commit 4fa352d with an empty HOME.

.. list-table::
   :header-rows: 1

   * - command
     - wall time
   * - ``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run``
     - 56 s
   * - ``taskset -c 0,1 signoff run signoff/lna.toml`` (after the build)
     - 24 to 25 s

The CI job holds the virtual environment's install, the tests, the build of the
three central cells and the whole sign-off run. Of the sign-off run, DRC took
11 s and the planted fault 12 s. The block and its benches are not built yet, and
they are timed again as they are added.
