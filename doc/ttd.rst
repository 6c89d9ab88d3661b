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
     - copy of the input current, to be held at ``vcm`` by the next stage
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
about 235 µA at tt.

Parasitic resistance
--------------------

Magic's extraction gives 9 Ω for one via cut and 88 mΩ a square for Metal2 to Metal5, and the
first layout, routed with single cuts on 0.4 µm wires, read 352.7 Ω of R_in at tt against
247.7 Ω on the schematic. Three terms added up. The sources of M1 and M2 share one path to
ground, which counts twice in R_in because M2's current flows through it too, and it held 36 Ω.
The input path from the pin to M1 held about 20 Ω. The sources of M7 and M8 sat 6.5 mV below
the reference M12, which cut the signal current. The routes now use three-by-three via arrays
(1 Ω a level), straps of 1 µm to 2 µm, and rails doubled on Metal5, which brings the three terms
to 6.0 Ω, 5.2 Ω and 1.5 mV (each from the extracted netlist, with the currents injected at the
devices' terminals). About 2.6 Ω of each of the first two lies inside the pair cell itself.
Even so R_in came out at 268 Ω, so the design current was raised: ``pm`` carries 11/3 of the
reference instead of 10/3, and the PTAT resistor is 32.9 µm instead of 34 µm. This puts R_in at
245.5 Ω on the extracted cell at tt, against 221.6 Ω on the schematic.

Sign-off
--------

.. include of the figures follows the run named below
