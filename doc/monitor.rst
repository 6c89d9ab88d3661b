Temperature and process monitor
===============================

The cell ``monitor`` gives the receiver two readings: the die temperature as ΔVBE between two
output pins, and the process corner as the frequency of a ring oscillator. Q1 (one npn13G2) and
Q8 (eight npn13G2 in parallel) are fed from one PTAT bias, and ΔVBE = V_BE1 − V_BE8 follows
(kT/q)·ln 8. The ring is a chain of seven inverters fed by a current that a pair of short NMOS
diodes draws from a V_BE, so its frequency follows the NMOS threshold much more than the supply
or the bias resistor.

The netlist is ``monitor/monitor.spice``. The cell has no layout yet, so every figure below is
from its schematic. The layout follows in issue 17.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - ``vbe1``
     - output
     - V_BE of Q1, about 0.72 V at 27 °C; read it with no DC load
   * - ``vbe8``
     - output
     - V_BE of Q8, about 54 mV below ``vbe1`` at 27 °C; read it with no DC load
   * - ``ring``
     - output
     - ring oscillator, rail-to-rail from a small CMOS buffer, 25 MHz to 200 MHz
   * - ``vdd``
     - supply
     - 1.08 V to 1.32 V
   * - ``vss``
     - supply
     - ground, also the substrate and the npn13G2 emitters

Read ΔVBE differentially. Both pins are diode nodes of a few kilohms, and a load of 1 µA on
either moves ΔVBE by several percent.

Bias
----

The bias is an instance of ``ttd_bias``, the TTD's PTAT core with its start-up circuit, so both
blocks share one proven cell. Its start-up device XM12 was designed for ss, −40 °C and 1.08 V.
The internal line ``pb`` sets 6.3 µA in each 24u/4u PMOS copy at tt. The monitor takes three
such copies: 7 units for Q1, 8 units for Q8, and 6 units for the ring's sense diode Q3.

ΔVBE pair
---------

Q1 and the eight devices of Q8 are diode-connected to ``vss``, so no npn13G2 sees more than its
own V_BE (0.80 V at −40 °C) from collector to emitter. An rppd resistor of 1.23 MΩ (0.5 µm by
2400 µm) from ``vbe8`` to ``vss`` takes V_BE/R off the Q8 branch. That share is about 9 % at
−40 °C and 4 % at 125 °C, so Q8's current rises against Q1's with temperature and cancels the
extra slope of the model (nf = 1.018, tnf = 1.5e-4 /K). The 7:8 copies set the ratio in mid-range.
Because the share is the ratio of two rppd resistors times a V_BE, it does not follow the
resistor corner. The resistor must be folded in the layout.

The operating point at tt, 1.2 V and 27 °C:

.. list-table::
   :header-rows: 1

   * - node
     - voltage
   * - ``vbe1``
     - 719.2 mV
   * - ``vbe8``
     - 665.8 mV
   * - ``pb``
     - 706.6 mV
   * - ``vn`` (Q3, ring sense)
     - 715.4 mV
   * - ``vh`` (middle of the sense stack)
     - 337.9 mV

The supply draws 54 µA in this operating point, with the ring held at its balanced point.

Slope correction
~~~~~~~~~~~~~~~~

With plain equal currents ΔVBE lies 1.4 % above (kT/q)·ln 8 at −40 °C and 4.3 % above at
125 °C, so its least-squares slope is 8.3 % steeper than (k/q)·ln 8 and misses the 2 % stretch
row. Three corrections were simulated over the five corners, each in its own deck in
``monitor/studies/``, and are described in ``monitor/studies/slope.rst``. The worst corner of
each is given here.

.. list-table::
   :header-rows: 1

   * - attempt
     - circuit
     - error
     - slope error
   * - none
     - equal copies of ``pb``
     - 4.28 %
     - 8.37 %
   * - 1, built
     - V_BE/R share off Q8, 7:8 copies
     - 0.85 %
     - 0.64 %
   * - 2
     - 4 µm rppd in series with Q8
     - 5.35 %
     - 1.51 %
   * - 3
     - 47 µm rsil in series with Q8
     - 1.90 %
     - 0.53 %

Attempt 2 only scales ΔVBE down and keeps 0.65 % of margin on the error row. Attempt 3 relies
on rsil and rppd tracking, and with the two layers at opposite corners its slope error reaches
1.99 %. Attempt 1 is built.

Ring oscillator
---------------

The V_BE on ``vn`` sits across two stacked diode-connected NMOS devices (2u/0.3u). Half a V_BE
is about one threshold, so the stack runs in weak inversion and its current goes roughly as
exp(−V_th/(n·V_T)). The short length is chosen because the kit's corners move the NMOS
threshold further at 0.3 µm than at 2 µm. The stack's drains sit on ``vn`` and ``vh``, so the
supply does not reach the sensed current, and the resistor enters only through V_BE, as
V_T·ln of the resistor ratio.

A cascoded copy of the stack current feeds the PMOS diode on ``vp``. A PMOS copy returns the
stack current to ``vn``, so Q3 carries only its PTAT copy. A 10u/2u PMOS copy feeds the rail
``vr`` of seven plain inverters. The ring sets ``vr`` (0.5 V to 0.7 V) itself, and its frequency
is about I/(N·C·V_r), so VDD enters only through output resistance. A level shifter (a current
source from ``vp`` against an NMOS on the tap) and two inverters drive ``ring``.

Note that the ring's PMOS bodies sit on ``vr``, so the ring needs an n-well of its own. The
output is not at 50 % duty, because the level shifter rises on a current source. The period is
not affected.

Corner read-out
---------------

``monitor/corner_table.csv`` holds the ring frequency of tt, ss and ff at 1.2 V from −40 °C to
125 °C in 15 °C steps, with the tt ΔVBE of each row. ``make corner-table`` rewrites it with
``monitor/corner_table.tcl`` from ``signoff sim`` runs of the ``ring_table`` bench, and its first
line names the command, the commit and the signoff version. The read-out
(``monitor/readout.tcl``) finds the row pair by ΔVBE, interpolates the three frequencies, and
names the corner whose window contains the measured frequency. The window boundaries are the
geometric means of neighbouring corners. Outside the table it extrapolates from the end pair.

.. code-block:: console

   $ tclsh monitor/readout.tcl monitor/corner_table.csv 53.4 100.8
   tt

The corner margin is the distance of the frequency from the nearest wrong boundary, in percent
of that boundary, worst of 1.08 V and 1.32 V. The ring bench's post script
``monitor/ring_margin.tcl`` computes it from the bench's figures and the table.

Review case S4 asks whether resistor spread alone can move the read-out. The configuration
``signoff/monitor_cross.toml`` runs the ring bench with ss transistors on bcs resistors and
capacitors and ff transistors on wcs ones, against the same table. Its worst margin is 21.2 %
(ff_wcs_hot). It cannot end in ``SIGNOFF PASS`` before the monitor has a layout, so CI does not
run it yet; run it with ``signoff sim signoff/monitor_cross.toml ring --schematic``.

Testbenches
-----------

.. list-table::
   :header-rows: 1

   * - bench
     - prints
   * - ``dvbe``
     - ``error_pct``, ``slope_error_pct`` and ``vce_max_v`` over a −40 °C to 125 °C sweep in 5 °C
       steps at the corner's supply (V_CE also at 1.08 V and 1.32 V), ``vdd_change_pct`` at the
       corner's temperature, and the ΔVBE table as ``dvbe_table`` lines
   * - ``ring``
     - ``freq_mhz``, ``freq_low_mhz`` (1.08 V), ``freq_high_mhz`` (1.32 V) and ``dvbe_mv`` over
       rising edges 10 to 30, and ``corner_margin_pct`` from its post script
   * - ``op``
     - ``idd_ua``, the mean supply current over the same 20 whole ring periods
   * - ``startup``
     - ``dvbe_error_pct``, ``ring_error_pct`` and ``settle_us`` from all-zero nodes after a VDD
       ramp of 10 ns, and of 100 µs at ss_cold (at every corner with ``--at slow=1``)
   * - ``ring_table``
     - ``freq_mhz`` and ``dvbe_mv`` for the corner table

An odd ring rests at its balanced point in a DC solution, so the ring, op and ring_table benches
hold one stage low in the operating point (``.ic`` without ``uic``) and measure only after ten
periods. ``monitor/dvbe_theory.tcl`` recomputes the error and slope figures from the printed
table with CODATA constants, and ``tests/dvbe_theory.test`` holds it within 0.1 % of the bench.

Results
-------

The rows of the locked table on the schematic, from ``signoff run signoff/monitor.toml`` at
commit afcc047 with signoff 1.6c, 2026-12-20. Units as in the limit column. The ΔVBE sweep
always spans −40 °C to 125 °C at the corner's process and supply, so a cold and a hot corner
share their error, slope and V_CE.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - ΔVBE error
     - at most 6 %
     - 0.79
     - 0.74
     - 0.74
     - 0.85
     - 0.85
   * - largest V_CE of an npn13G2
     - at most 1.0 V
     - 0.793
     - 0.797
     - 0.797
     - 0.791
     - 0.791
   * - slope error (stretch)
     - at most 2 %
     - 0.61
     - 0.54
     - 0.54
     - 0.64
     - 0.64
   * - ΔVBE change, VDD 1.08 V to 1.32 V (stretch)
     - at most 0.5 %
     - 0.067
     - 0.094
     - 0.045
     - 0.096
     - 0.044
   * - corner margin (stretch)
     - at least 10 %
     - 26.3
     - 46.3
     - 26.1
     - 46.4
     - 24.1
   * - supply current, ring running (stretch)
     - at most 250 µA
     - 58.9
     - 34.8
     - 61.6
     - 72.5
     - 101.2

The start-up rows are the project's own and are stretch rows until the cell has a layout.

Start-up from all-zero nodes, from ``signoff sim signoff/monitor.toml startup --schematic --at
slow=1 -j 5`` at commit 5312fae, 2026-12-20, which runs the 100 µs ramp at every corner. Each
figure is the worse of the two ramps at that corner.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - ``startup_dvbe``
     - at most 1 %
     - 7.1e-05
     - 8.7e-05
     - 1.3e-05
     - 2.5e-04
     - 5.9e-05
   * - ``startup_ring``
     - at most 5 %
     - 0.0018
     - 0.013
     - 0.0035
     - 0.0020
     - 0.0017
   * - ``startup_time``
     - at most 20 µs
     - 0.57
     - 7.16
     - 0.95
     - 0.16
     - 0.46

The slowest start is after the 10 ns ramp at ss_cold. After the 100 µs ramp ΔVBE is within
1 % by the end of the ramp at every corner except ss_cold, where it takes another 2.9 µs.

A run at ff with the 100 µs ramp takes about 22 minutes, because the ring runs through most of
the ramp, so CI runs that ramp at ss_cold only, the corner that the start-up was designed for.
Run the bench with ``--at slow=1`` after a change to the bias or the ring. The window starts
12 µs after each ramp at ss_cold and 3 µs after it at the other corners, where ΔVBE settles
within 1 µs. A run in which ΔVBE still leaves the 1 % band inside the window is void, so a
slower start cannot pass for a settled one.

The fault ``tests/faults/monitor_startup_removed.patch`` leaves XM12 out of ``ttd_bias``.
Signoff judges no stretch row under a fault, so until the start-up rows become binding with
the layout the fault's command is ``make check-startup``. It runs the bench at tt and holds
each ramp to the three rows. On the design it passes in about 2 minutes. Under the fault ΔVBE
reads 444.9 mV against 53.4 mV and the ring stops, so the check fails.

Mismatch
--------

The kit's npn13G2 mismatch model varies the area of each instance by 10 % (one sigma). Q1 is a
single device, so the ΔVBE error spreads by about 5 % (one sigma) between samples. In 100
mismatch samples at tt with the slope correction, 28 met both the error and the slope rows, and
the worst error was 14.9 % (``monitor/studies/slope.rst``). The specification has no mismatch
row for the monitor, so sign-off does not show this. A one-point trim at test, or more devices
on each side of the pair, would be needed for a monitor that must meet 6 % on every die.

The ring's frequency spreads too, because its sense devices are small and short: σ(ln f) is
0.11 at tt and 27 °C in 12 samples, which puts the nearest boundary about three sigma from tt.
