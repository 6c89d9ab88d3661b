Run times
=========

The times below were taken on 2026-12-19 at commit 361abf3 with signoff 1.6c, each command
confined to two cores with ``taskset -c 0,1``, starting from ``make clean``.

.. list-table::
   :header-rows: 1

   * - command
     - wall time
     - last line
   * - ``make all``
     - 1.6 s
     - both layout scripts finished
   * - ``make test``
     - 2.1 s
     - ``127 passed, 0 failed``
   * - ``signoff run signoff/primitives.toml``
     - 18.0 s
     - ``SIGNOFF PASS``
   * - ``signoff run signoff/ttd.toml``
     - 14.6 s
     - ``SIGNOFF OPEN``

The checks run side by side. The KLayout DRC deck is the longest of them (17 s of the 18.0 s for
the six smoke cells, 13 s of the 14.6 s for the bank), and the benches take about as long. The TTD run
holds only the capacitor bank so far. The whole-TTD figure of the plan (about 62 simulations, 40 of
them Monte Carlo, and four faults) must be timed once the TTD cell and its benches exist, and CI
must stay within 60 minutes on two cores.
