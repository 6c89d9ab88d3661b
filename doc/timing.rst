Run times
=========

The times below were taken on 2026-12-20 at commit df7c404 with signoff 1.6c, each command
confined to two cores with ``taskset -c 0,1``, one after the other, in a fresh clone. A clean-clone
run of ``.ci/run`` on the other six cores went on at the same time.

.. list-table::
   :header-rows: 1

   * - command
     - wall time
     - last line
   * - ``make all``
     - 8.5 s
     - both layout scripts finished
   * - ``make test``
     - 62.7 s
     - ``573 passed, 0 failed``
   * - ``signoff run signoff/primitives.toml``
     - 50.1 s
     - ``SIGNOFF PASS``
   * - ``signoff run signoff/ttd.toml``
     - 293.8 s
     - ``SIGNOFF OPEN``

The primitives run holds 19 smoke cells, and its DRC, LVS and extraction take 34 s, 28 s and 47 s
of it (the checks of one run overlap). The unit tests take most of their minute in the Magic
suites of the five generators, which draw some hundred cells. The TTD run holds the capacitor bank,
the three pairs and the bias as layouts (DRC 27 s), the TTD schematic with all its benches, and the
guard-ring fault, which redraws the TTD cells and runs ``make check-guard`` (7 s). Its spec check
took 285 s, most of it in the ripple bench, as before. At commit 46d21ae the same TTD run took
325.3 s with the schematic alone.

The TTD layout will add DRC, LVS and RC extraction of the whole cell, simulation on the extracted
netlist, and three more faults, each pinned to one row. CI must stay within 60 minutes on two
cores, and the whole of ``.ci/run`` takes about 7 minutes there now.
