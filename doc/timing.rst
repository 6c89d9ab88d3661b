Run times
=========

The times below come from one ``.ci/run`` of commit 1f9ff58 on a clean clone with an empty
``HOME``, confined to two cores with ``taskset -c 0,1``, on 2026-12-20 with signoff 1.6c. The
other six cores were idle. The times are read from the file times of the run's outputs and from
the times that signoff prints.

.. list-table::
   :header-rows: 1

   * - step
     - wall time
     - result
   * - ``make all``, ``make check-guard`` and ``make test``
     - 2 min 11 s
     - ``769 passed, 0 failed``
   * - ``signoff run signoff/primitives.toml``
     - 67 s
     - ``SIGNOFF PASS``
   * - ``signoff run signoff/ttd.toml``, the table
     - 62 min 22 s (3742 s)
     - 25 of 26 rows; the 45 runs of the ``ac`` bench took 33 min 3 s
   * - ``signoff run signoff/ttd.toml``, the faults
     - 13 min 7 s (787 s)
     - 3 of 5 faults caught; ``wide_input_device`` is not caught and ``output_shorted_to_vdd`` cannot be extracted
   * - ``signoff run signoff/monitor.toml``
     - about 10 min 30 s (table 465 s, faults 159 s)
     - ``SIGNOFF OPEN``; both faults caught

The whole ``.ci/run`` took 89 min 14 s (5354 s) and ended ``774 passed, 0 failed``. This is over the 60 minutes that CI
may take on two cores. Two benches of the TTD table take most of it, and the specification
fixes both: the ``ac`` bench runs at five corners and in 40 mismatch samples, and each run
solves 14 operating points on the extracted netlist (about 4.5 s each, through gmin stepping),
and the ``settle`` bench runs four 1 µs transients at 0.2 ns steps at each corner. Neither
``noopiter`` (8 % faster) nor nodesets on the bias nets (slower) shortened an operating point,
and KLU, 1.6 times faster, failed the operating point in seven of 40 samples.

The monitor's ``ring`` and ``op`` benches stop at the 31st rising edge, and its start-up window
opens 3 µs after the ramp except at ss_cold, which brought its table from about 8 CPU-minutes a
corner to about 3 at ff_hot.

A ``.ci/run`` of commit 88acfbf, which added the operating-point check of review row L6, took
31 min 8 s on all eight cores of the same machine (2026-12-20, clean clone, empty ``HOME``),
with the TTD table in 977 s, its faults in 409 s and the monitor in about 6 min. It was not
repeated on two cores, so the two-core time of the check is not measured. None of its
operating points fell back to a transient, so no sweep ran twice.
