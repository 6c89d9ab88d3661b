Run times
=========

The times below come from one ``.ci/run`` of commit f7eaedb on a clean clone with an empty
``HOME``, confined to two cores with ``taskset -c 0,1``, on 2026-12-20 with signoff 1.6c. The
other six cores ran other jobs at the same time, which were kept off cores 0 and 1. The times are
read from the file times of the run's outputs.

.. list-table::
   :header-rows: 1

   * - step
     - wall time
     - result
   * - ``make all``
     - 11 s
     - every layout drawn
   * - ``make check-guard`` and ``make test``
     - 1 min 47 s
     - ``617 passed, 0 failed``
   * - ``signoff run signoff/primitives.toml``
     - 61 s
     - ``SIGNOFF PASS``
   * - ``signoff run signoff/ttd.toml``, checks before the table
     - about 2 min
     - DRC, LVS and extraction of seven cells pass
   * - ``signoff run signoff/ttd.toml``, the table
     - 38 min 39 s (2319 s)
     - 24 of 26 rows; one mismatch sample failed its operating point
   * - ``signoff run signoff/ttd.toml``, the faults
     - 9 min 2 s (542 s)
     - 3 of 5 faults caught; ``wide_input_device`` is not caught and
       ``output_shorted_to_vdd`` cannot be extracted

The whole ``.ci/run`` took 50 min 45 s (3045 s) and ended ``620 passed, 1 failed``, the
failure being ``signoff/ttd.toml``. The table of the laid-out TTD holds 45 runs of the ``ac`` bench (five corners and 40 mismatch
samples), which take about half of it, and the four transients of the ``settle`` bench at each
corner, which take about a quarter. The extracted netlist holds one PSP transistor for each
finger, about 330 in all, and every operating point goes through gmin stepping, because plain
Newton iteration from zero does not find the bias's on-state. The ``ac`` and ``level`` benches
now solve fewer operating points (14 instead of 21 in ``ac``). The options ``noopiter
gminfactor=5 itl2=20``, which were set in this run, roughly halved the iterations of each
operating point, but one mismatch sample failed under them, so the commit after this run goes
back to ngspice's default search. That makes the ``ac`` runs about 1.5 times longer, and the
whole run is expected to exceed the 60 minutes that CI allows on two cores. The ripple bench is
not listed at all, because one run of it did not finish within 30 minutes on the extracted
netlist.
