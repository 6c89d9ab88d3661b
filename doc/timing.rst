Run times
=========

The times below were taken on 2026-12-19 at commit 46d21ae with signoff 1.6c, each command
confined to two cores with ``taskset -c 0,1``, one after the other, starting from ``make clean``.

.. list-table::
   :header-rows: 1

   * - command
     - wall time
     - last line
   * - ``make all``
     - 1.6 s
     - both layout scripts finished
   * - ``make test``
     - 7.4 s
     - ``252 passed, 0 failed``
   * - ``signoff run signoff/primitives.toml``
     - 17.1 s
     - ``SIGNOFF PASS``
   * - ``signoff run signoff/ttd.toml``
     - 325.3 s
     - ``SIGNOFF OPEN``

The TTD run holds the capacitor bank (DRC, LVS and extraction, 18 s for DRC) and the TTD schematic
with all its benches. Its spec check took 324 s. It runs 76 simulations: the ac, vdd, op, startup,
ripple and level benches at five corners, the temp bench at tt, the capacitor bank's bench at five
corners, and the ac bench for 40 mismatch samples at tt. The ripple bench is the longest, 68 s to
81 s at each corner in this run, against 8 s or less for every other bench. On eight cores the
same run took 77 s.

The TTD layout will add DRC, LVS and RC extraction of the whole cell, simulation on the extracted
netlist, and four faults, each pinned to one row. CI must stay within 60 minutes on two cores, and
the whole of ``.ci/run`` takes about 6 minutes there now.
