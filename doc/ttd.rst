TTD cell
========

The cell ``ttd`` delays a signal current by R_in·C_Tune, as in *A Four-Element True-Time-Delay
Slice-Based Receiver Array for FR3 Upper Mid-Band Wireless*, section III-B, equations (9) and
(10). The signal current enters ``in``, where the diode-connected NMOS M1 sets R_in and the
capacitor bank adds ten 50 fF steps of C_Tune under the thermometer code ``b0`` to ``b9``. M2
copies the current to ``out``, which the next stage holds at ``vcm``. M7 and M8, with the
cascodes M5 and M6, feed M1 and M2 from ``vdd``. A PTAT bias on a 1:8 npn13G2 pair sets every
current, so R_in and the delay stay nearly flat over temperature. Why the input is NMOS-only is
explained in ``doc/ttd_topology.rst``, and the bank in ``doc/ttd_capbank.rst``.

The netlist is ``ttd/ttd.spice`` and the layout is drawn by ``make ttd`` (``ttd/layout.tcl``,
which places the blocks and routes them in ``ttd/top_layout.tcl``). The cell is 134.8 µm wide and
103.8 µm tall.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - layer and edge
     - function
   * - ``in``
     - input
     - Metal4, left edge, 2 µm wide
     - signal current, no DC current
   * - ``out``
     - output
     - Metal4, right edge
     - copy of the input current, into a next stage that holds it at ``vcm`` through at most
       20 Ω
   * - ``vcm``
     - output
     - Metal4, right edge, 0.8 µm above ``out``
     - output level for the next stage, a reference that must draw no current
   * - ``b0`` to ``b9``
     - input
     - Metal2, bottom edge
     - thermometer code, 0 V or VDD; code k sets ``b0`` to ``b(k−1)``
   * - ``vdd``
     - supply
     - Metal4 rail along the top edge, pin over the left 70 µm
     - 1.08 V to 1.32 V
   * - ``vss``
     - supply
     - Metal4 rail along the bottom edge
     - ground

The figures under Sign-off are for ``out`` held through 20 Ω. M2's drain is not cascoded, so a
next stage of higher input resistance lowers the gain and lengthens the delay, and can take the
gain below the −1 dB of the gain row at ff_hot.

The ``vdd`` pin covers the part of the rail above the source pair M7/M8, which draws most of
the supply current. Feed the cell there. The sources of M7 and M8 and the reference M12 in
``ttd_mirrors`` must sit within a millivolt of each other, because a millivolt between them
moves the signal current by about 3 %.

Floorplan
---------

The signal path is one column over the capacitor bank: the input pair, the cascode pair and the
source pair, each in its own guard ring. The source pair is turned by 180 degrees, so that its
gate lead and M8's drain face the cascodes. The leads of the input pair point down into a
channel above the bank, where ``in`` leaves to the left on a 2 µm Metal4 strap and ``out`` and
``vss`` turn right. The bank's top plates are reached from above on TopMetal2, because the dummy
units ring the active ones on TopMetal1. The bias sits right of the bank, turned so that its npn
array is at the far right edge, 67 µm from the input pair. The mirror block sits above the bias.
A strip between the bank and the bias carries the Metal5 trunks of ``vss`` and ``pb``.

.. list-table::
   :header-rows: 1

   * - block
     - cell
     - size (µm)
     - drawn by
   * - capacitor bank
     - ``ttd_capbank``
     - 62.8 × 35.0
     - ``danlay::caparray``
   * - input pair M1/M2
     - ``ttd_pair_in``
     - 37.2 × 7.2
     - ``danlay::ccpair``, ptap ring
   * - cascode pair M5/M6
     - ``ttd_pair_casc``
     - 14.3 × 13.1
     - ``danlay::ccpair``, ntap ring
   * - source pair M7/M8
     - ``ttd_pair_src``
     - 66.4 × 13.1
     - ``danlay::ccpair``, ntap ring
   * - PTAT bias
     - ``ttd_bias``
     - 64.3 × 56.8
     - ``ttd/bias_layout.tcl``
   * - bias lines and output level
     - ``ttd_mirrors``
     - 50.1 × 43.4
     - ``ttd/mirrors_layout.tcl``

``ttd_mirrors`` holds the wide-swing cascode mirrors that copy the PTAT current from ``pb`` onto
the PMOS line ``pm`` (M9 to M12 with their cascodes), the cascode gate lines ``nc`` and ``pc``
(M13 to M16), the MOS capacitor XCPC that holds ``pc`` to ``vdd``, and the replica M1r, M7r and
M5r that makes ``vcm``. The line ``pm`` carries 11/3 of the current in M9, so that M7 carries
245 µA at tt on the schematic.

Parasitic resistance
--------------------

Magic's extraction gives 9 Ω for one via cut and 88 mΩ a square for Metal2 to Metal5, and the
first layout, routed with single cuts on 0.4 µm wires, read 352.7 Ω of R_in at tt against
247.7 Ω on the schematic. Three terms added up. The sources of M1 and M2 share one path to
ground, which counts twice in R_in because M2's current flows through it too, and it held 36 Ω.
The input path from the pin to M1 held about 20 Ω. The sources of M7 and M8 sat 6.5 mV below
the reference M12, which cut the signal current. The routes now use three-by-three via arrays
(1 Ω a level), straps of 1 µm to 2 µm, and rails doubled on Metal5, which brings the three terms
to 6.0 Ω, 5.2 Ω and 1.5 mV. These three figures were computed from the resistor network of
``signoff extract signoff/ttd.toml ttd``, with each device's current injected at its terminal,
by a script that is not part of the repository, on the layout before the current was raised. About 2.6 Ω of each of the first two lies inside the pair cell itself.
Even so R_in came out at 268 Ω, so the design current was raised: ``pm`` carries 11/3 of the
reference instead of 10/3, and the PTAT resistor is 32.9 µm instead of 34 µm. This puts R_in at
245.5 Ω on the extracted cell at tt, against 226.0 Ω on the schematic.

Sign-off
--------

``signoff run signoff/ttd.toml`` checks DRC (the kit's full deck, no density), LVS with pins and
device sizes against ``ttd/ttd.spice``, and RC extraction of ``ttd`` and of each block, then
simulates every row on the extracted netlist at the five corners of the specification and in 40
mismatch samples at tt. The table gives each row at its worst corner. The schematic column comes
from ``signoff sim signoff/ttd.toml BENCH --schematic --samples 0`` at the same commit, and the
extracted column and the margin from the sign-off run named below the table.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - schematic, worst
     - extracted, worst
     - margin
   * - ``delay_full``
     - at least 100 ps
     - 176.9 (ff_hot)
     - 219.2 (ff_hot)
     - 119.2 ps
   * - ``step``
     - 6 to 18 ps
     - 8.87 (ff_hot)
     - 9.15 (ff_hot)
     - 3.15 ps
   * - ``gd_flatness``
     - at most 5 %
     - 0.50 (ss_hot)
     - 0.78 (ss_hot)
     - 4.22 %
   * - ``gain``
     - at least −1 dB
     - −0.27 (ff_hot)
     - −0.44 (ff_hot)
     - 0.56 dB
   * - ``vdd_sensitivity``
     - at most 5 %
     - 1.19 (ss_hot)
     - 1.61 (ss_hot)
     - 3.39 %
   * - ``supply_current``
     - at most 1.5 mA
     - 0.897 (ff_hot)
     - 0.879 (ff_hot)
     - 0.62 mA
   * - ``rin_typical``
     - 220 to 270 Ω, tt
     - 226.0
     - 245.5
     - 24.5 Ω
   * - ``gain_vcm`` (own)
     - at least −1 dB
     - −0.60 (ff_hot)
     - −0.79 (ff_hot)
     - 0.21 dB
   * - ``startup_iref`` (own)
     - at most 5 %
     - 6.1e-5 (ss_cold)
     - 7.2e-5 (ss_cold)
     - 5.0 %
   * - ``startup_time`` (own)
     - at most 20 µs
     - 5.88 (ss_cold)
     - 6.24 (ss_cold)
     - 13.8 µs
   * - ``iref_min`` (own)
     - at least 3 µA
     - 4.69 (ss_cold)
     - 4.71 (ss_cold)
     - 1.71 µA
   * - ``rin_spread`` (own), 40 samples
     - 220 to 270 Ω
     - not run
     - 225.4 to 267.5 (*)
     - 2.5 Ω
   * - ``tune_model`` (own)
     - 103.3 to 126.2 ps, tt
     - 108.3
     - 111.6
     - 8.3 ps
   * - ``settle_out`` (own)
     - at most 1 %
     - 0.100 (ff_hot)
     - 0.024 (ff_hot)
     - 0.98 %
   * - ``settle_out_ripple`` (own)
     - at most 0.5 %
     - 0.027 (ss_hot)
     - 0.0094 (ss_hot)
     - 0.49 %
   * - ``settle_pm`` (own)
     - at most 1 mV
     - 0.112 (ff_hot)
     - 0.119 (ff_hot)
     - 0.88 mV
   * - ``settle_pm_ripple`` (own)
     - at most 0.5 mV
     - 0.029 (ff_hot)
     - 0.035 (ss_hot)
     - 0.47 mV
   * - ``c0_model`` (own, stretch)
     - 308.2 to 376.7 fF, tt
     - 334.7
     - 418.2
     - missed by 41.5 fF
   * - ``step_sigma_01`` to _10 (stretch)
     - at most 1.5 ps
     - not run
     - 0.419 to 0.428 (*)
     - 1.07 ps
   * - ``temp_drift`` (stretch)
     - at most 0.5
     - 1.459
     - 1.516
     - missed
   * - ``width,`` height (stretch)
     - at most 150 µm
     - 
     - 134.8, 103.8
     - 15.2 µm
   * - ``ripple_spur`` (stretch)
     - at least 30 dB
     - 37.3 (ss_hot, earlier run)
     - not measured
     - 
   * - ``veriloga_delay``
     - at most 10 %
     - 
     - not built
     - 

The extracted figures come from the ``.ci/run`` of commit f7eaedb on a clean clone, on two cores
(``taskset -c 0,1``), with signoff 1.6c on 2026-12-20, in which that commit's operating-point
options ``noopiter gminfactor=5 itl2=20`` were set. The figures marked (*) come instead from
``signoff sim signoff/ttd.toml ac --corner tt`` at commit 168b559 with ngspice's default
operating-point search, because in the CI run the operating point of mismatch sample 21 failed
under those options. The options were taken out again afterwards, and the sample then
converged (R_in = 241.1 Ω). The schematic figures come from ``signoff sim signoff/ttd.toml BENCH
--schematic --samples 0`` at commit f7eaedb. The cell blocks' own rows (bank steps, pair ratios,
bias current and start-up) pass on the extracted cells as in ``README.md``.

The ``.ci/run`` of commit 1f9ff58 (2026-12-20, signoff 1.6c, two cores), with ``gmin=1e-10``
and ngspice's default operating-point search, gave the same worst figures to within 0.1 %
except three. ``vdd_sensitivity`` is 1.97 % at ff_cold (margin 3.03 %), ``settle_pm`` is
0.382 mV at ff_cold (margin 0.62 mV) and ``startup_time`` is 6.22 µs at ss_cold. In that run the
operating point of the ``vdd`` and ``settle`` benches at ff_cold was found only by ngspice's
transient fallback. All 40 mismatch samples converged, with ``rin_spread`` from 225.4 Ω to
267.5 Ω (margin 2.5 Ω at sample 17), and the faults ``open_thermometer_cap``,
``startup_removed`` and ``guard_ring_deleted`` were caught.

In the project's CI run of commit a1b9752 the ``settle`` bench read 132.45 mV for ``settle_pm``
and the ``ac`` bench a gain of −1.77 dB at one code, both at ff_cold: their operating points had
come from ngspice's transient fallback (review row L6). Every bench that solves an operating
point of the whole cell or of its bias, the reference points of ``startup`` and ``bias``
included, checks it on two diode branches outside the cell and solves it again at another gmin
when it is not a DC solution, or, since review row L9, when the supply it was solved at is more
than 1 % off the source's value. The benches of the pairs and the bank alone do not. In the
``.ci/run`` of commit 88acfbf (2026-12-20, signoff 1.6c, eight cores) no operating point fell
back and every row but ``veriloga_delay`` passed. Its worst figures equal those of the table to
within 1 %, ``startup_time`` included, so the two figures that the fallback had set in the run
of 1f9ff58 are back at the table's:
``vdd_sensitivity`` is 1.61 % at ss_hot (margin 3.39 %), and ``settle_pm`` is 0.120 mV at ff_hot
(margin 0.88 mV) and 0.031 mV at ff_cold.

Since review row L8 every node of a TTD run carries 10 GΩ to ground (``rshunt=1e10``) instead
of 1000 GΩ, and ngspice's dynamic gmin stepping lowers its gmin by a factor of at most 3 a step
(``gminfactor=3``) instead of 10, both in ``signoff/ttd.toml``. Every operating point of the
extracted cell goes through that stepping, because plain Newton fails from zero, and with the
old settings 25 of the 590 operating points of the ``ac`` bench's mismatch runs at ff_cold, on
one extraction, failed every stepping method. On the nominal ``ac`` decks of that extraction at
tt, ss_hot and ff_cold, run again with ngspice, the shunt moves R_in by −0.12 % (ss_hot) to
−0.26 % (ff_cold), the gain by less than 0.001 dB and the supply current of the operating point
at tt by +0.3 %; the factor changes no printed figure at tt. Every bench of the whole cell also
starts the operating-point search with the bias's start-up node ``s`` at 10 mV (``.nodeset``),
where it sits at every corner while the core runs (5 mV to 18 mV), and ngspice's transient
fallback ramps the supply from zero over its whole 10 µs, so that it ends at full supply and the
check above catches it. With a ramp of 1 µs in 10 µs, which ngspice repeats as a raised cosine
until the fallback's end, the fallback ended at zero supply and the points after it were solved
unpowered (review row L9: −15.3 dB in the ``level`` bench in the project's CI run of 95fa5e2).
The figures of the table above come from runs with the old settings.

The rows that moved most after extraction are the input capacitance and everything built on
it. The extracted input holds the drain junctions of M1, M5 and the bank's switches and the
wiring of ``in``, which the schematic leaves out, so C_0 rises by about a quarter and the
full-code delay and the tuning range rise with it. R_in rises by the series and source
resistance described above. The gain loses about 0.1 dB to the resistance in the source path of
M1 and M2, which degenerates both alike but adds to the load of M2. The settling figures move
little, because the lines that set them (``pm``, ``pc`` and ``pb``) are gate lines that carry no
DC current.

Faults
------

Each fault is a patch in ``tests/faults/`` that signoff applies to a copy of the project before
it rebuilds the cell with ``make ttd``.

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - row it must fail
     - result on the extracted cell
   * - ``open_thermometer_cap``
     - the top-plate straps in the tile of unit 6 erased
     - ``step``
     - caught: the step from code 6 to 7 is 0.029 ps to 0.034 ps
   * - ``wide_input_device``
     - M1 320u in the netlist, a second 2 × 120u pair joined to M1 in the layout
     - ``delay_full``
     - not caught: 233 ps (ff_hot) to 301 ps (ss_cold)
   * - ``output_shorted_to_vdd``
     - a Metal4 strap from ``out`` to the bias's ``vdd`` rail
     - ``supply_current``
     - no value: signoff refuses to extract a layout whose ports ``out``
       and ``vdd`` are joined, so the fault stays in ``signoff/pending`` as a ``tool:`` row
   * - ``guard_ring_deleted``
     - the ring of every ``ccpair`` and ``mirror`` cell left unplaced
     - ``make check-guard`` prints "guard ring"
     - caught
   * - ``startup_removed`` (own)
     - XM12 left out of netlist and layout
     - ``startup_iref``
     - caught at tt, ss_cold and ff_cold (99.99 % to 100 % error with the 10 ns ramp); the bias
       starts without it at ss_hot and ff_hot

The results come from the faults check of the ``.ci/run`` of commit f7eaedb named above, and the
figures from the fault runs' logs of that check.

The wide input device is not caught, and the design is not made weaker to catch it. M1 runs in
weak inversion, where g_m = I/(n·kT/q) does not grow with W, so four times the width leaves R_in
nearly where it was and only adds capacitance, which lengthens the delay. The row stays in
``signoff/pending`` with its figures.

Rows not measured
-----------------

The ripple bench (``ttd/benches/ripple.sp``) is not listed in ``signoff/ttd.toml``. One run, two
transients of 2 µs at 61 ps steps, did not finish within signoff's 30 minutes on the extracted
netlist, which holds one transistor for each finger. Its row is a stretch row, and the
schematic meets it (37.3 dB at ss_hot). The Verilog-A comparison ``veriloga_delay`` is not built
yet.
