Primitive library
=================

The danlay generators draw the matched structures of the receiver blocks in Magic. You load them
with ``package require danlay`` after adding ``danlay/`` to ``auto_path``, and each one is called
as ``danlay::NAME CELL -option value ...``. A generator draws one new cell, saves it, and returns a
dict with at least ``cell``, ``bbox`` and ``ports``. Every option and every derived value (finger
width, grid, unit side, a ratio the pattern must place) is checked before anything is drawn, and a
bad one stops the generator with a one-line error that names the option and its range. Nothing is
written then. Any line that the kit's ``magic::gencell`` prints is treated as an error, because
the kit replaces an illegal finger width by the minimum and only prints a message.

``danlay::caparray`` is described in the README. This page covers the guard ring, the MOS pair,
the ratioed mirror and the npn13G2 array.

Guard ring
----------

``danlay::guardring CELL -inner {x1 y1 x2 y2}`` draws a closed ring of tap diffusion around the
clear rectangle ``-inner``, given in the cell's own coordinates, so a parent that places the ring
at its origin gets it around that rectangle. Contact rows run along all four sides under a Metal1
strap. An ntap ring sits in n-well, which also covers the whole inner rectangle, so PMOS devices
placed inside share the well that the ring ties.

.. list-table::
   :header-rows: 1

   * - option
     - default
     - range
     - meaning
   * - ``-type``
     - ptap
     - ptap, ntap
     - tap kind
   * - ``-inner``
     - none
     - sides 0.6 µm to 1000 µm, 5 nm grid
     - clear rectangle inside the ring, in µm
   * - ``-width``
     - 0.3
     - 0.3 µm to 10 µm
     - tap width (one 0.16 µm contact row with 0.07 µm enclosure)
   * - ``-metal``
     - 1
     - 1, 2
     - strap on Metal1, or Metal1 and Metal2 joined by vias on all four sides
   * - ``-net``
     - vss (ptap), vdd (ntap)
     - net name
     - port labelled on the ring's Metal1

The ring is painted in the layers that the kit's own transistor guard rings use (``psd``/``psc``
and ``nsd``/``nsc``). Magic's ``ptap`` and ``ntap`` types are avoided, because their GDS output
rules would write the substrate marker over the ring or turn the whole n-well into a buried layer.

MOS pair
--------

``danlay::ccpair CELL`` draws two matched devices A and B in a common-centroid pattern. Each unit
is a kit ``sg13_lv_nmos`` or ``sg13_lv_pmos`` of ``-nf`` fingers, and the units are placed in one
row (ABBA) or in two rows (ABBA over BAAB), with dummy fingers at both ends of each row. With
``-extra K``, B gets K more fingers as one device at the centre of the row, so the centroid holds
for the TTD's 20:21 and 40:42 pairs. In two rows K must be even, and each row gets K/2. Source and drain tracks run on Metal2 over the fingers, and
the ports leave on Metal3 leads at the top or bottom edge. The leads of A and B take mirrored slots
on either side of the centre and have equal lengths and via counts.

.. list-table::
   :header-rows: 1

   * - option
     - default
     - range
     - meaning
   * - ``-device``
     - nmos
     - nmos, pmos
     - device kind
   * - ``-w``
     - 8
     - 0.3 µm to 1000 µm
     - total width of each device
   * - ``-l``
     - 0.13
     - 0.13 µm to 20 µm, 10 nm grid
     - gate length
   * - ``-nf``
     - 1
     - 1 to 64
     - fingers per unit
   * - ``-units``
     - 2
     - 2 to 32, even
     - units per device
   * - ``-pattern``
     - abba
     - abba, abba2
     - one row, or two rows
   * - ``-dummies``
     - 1
     - 0 to 8
     - dummy fingers at each end of each row
   * - ``-wiring``
     - mirror
     - mirror, diff, source, cascode
     - connection of gates, sources and drains (see below)
   * - ``-ring``
     - none
     - none, ptap (NMOS), ntap (PMOS)
     - guard ring around the pair
   * - ``-extra``
     - 0
     - 0 to 16
     - more fingers of B at the centre

The finger width W/(units·nf) must be at least 0.15 µm and on the 10 nm grid, and at most 4 µm for
PMOS, because the lv PMOS model loses current on wider fingers
(``ttd/studies/pmos_finger.sp``). The gate length takes the 10 nm grid too. In a random draw of
14 pairs on the 5 nm grid, five came out of the kit generator with a finger width or length 5 nm
larger than asked for, so LVS failed on the device size.

.. list-table::
   :header-rows: 1

   * - wiring
     - ports
     - connection
   * - ``mirror``
     - ``da db s b``
     - A diode-connected, common gate and source
   * - ``diff``
     - ``ga gb da db s b``
     - separate gates, common source
   * - ``source``
     - ``g da db s b``
     - common gate and source, separate drains
   * - ``cascode``
     - ``g da db sa sb b``
     - common gate, separate sources and drains

Without a ring, a tap strip runs along the bottom of the cell and carries the body port ``b``.
With a ring, the devices and their wiring are the subcell ``CELL_pair``, placed as instance
``pair``, and the ring is ``CELL_ring``, placed as ``ring`` 0.4 µm outside the pair. The body port
is then labelled on the ring, and the leads cross it on Metal3.

Ratioed mirror
--------------

``danlay::mirror CELL -ratios {r0 r1 ...}`` draws a reference of r0 units and outputs of r1, r2
units in one row, interdigitated or common-centroid, with dummies at both ends and an optional
cascode row. Common-centroid in one row allows at most one branch with an odd unit count, placed
at the centre. Other ratio lists are refused.

.. list-table::
   :header-rows: 1

   * - option
     - default
     - range
     - meaning
   * - ``-device``
     - nmos
     - nmos, pmos
     - device kind
   * - ``-w``
     - 4
     - 0.15 µm to 120 µm
     - width of one unit
   * - ``-l``
     - 0.13
     - 0.13 µm to 20 µm, 10 nm grid
     - gate length
   * - ``-nf``
     - 1
     - 1 to 32
     - fingers per unit
   * - ``-ratios``
     - {1 1}
     - 2 to 8 branches of 1 to 32 units, at most 64 in all
     - units of the reference, then of each output
   * - ``-pattern``
     - inter
     - inter, cc
     - interdigitated, or common-centroid
   * - ``-dummies``
     - 1
     - 0 to 8
     - dummy units at each end
   * - ``-diode``
     - 1
     - 0, 1
     - reference diode-connected, or a bank of matched sources on a gate driven elsewhere
   * - ``-cascode``
     - 0
     - 0, 1
     - a cascode row, one device above each branch, with a common gate
   * - ``-lc``
     - 0.13
     - 0.13 µm to 20 µm, 10 nm grid
     - gate length of the cascode row
   * - ``-ring``
     - none
     - none, ptap, ntap
     - guard ring, as for ``ccpair``

The ports are ``g`` (the reference drain when it is diode-connected), ``d0`` (the reference drain
with ``-diode 0``), ``d1`` to ``dn``, ``s``, ``gc`` with a cascode, and ``b``. The cascode row uses
the finger width of the mirror row. The finger width W/nf follows the rules of ``ccpair``.

npn13G2 array
-------------

``danlay::npnarray CELL -ratio N`` places N+1 npn13G2 devices in an odd-by-odd block with the
single device at the centre (N = 2 as 3×1, 8 as 3×3, 14 as 5×3, 24 as 5×5). A ratio that no such
block holds is refused. Every active device is diode-connected. With ``-dummies 1`` a ring of
dummy devices with collector, base and emitter on the substrate net surrounds the block, and with
``-ring 1`` a ptap ring surrounds everything.

The devices are the kit's KLayout PCell ``npn13G2`` from the library ``SG13_dev``, written to GDS by
``danlay/pcell.py`` through ``klayout.db`` (run with ``$PYTHON_EXE``) and read into Magic after
``gds readonly true``. Their device layers in the GDS are therefore drawn by KLayout, not by Magic.
The emitter is the kit's default (``Nx 1``, ``le 0.9u``, ``we 0.07u``), which matches the netlist
line ``XQ1 a a vss vss npn13G2``.

.. list-table::
   :header-rows: 1

   * - option
     - default
     - range
     - meaning
   * - ``-ratio``
     - 8
     - even, 2 to 80
     - N
   * - ``-nx``
     - 0
     - 0, or an odd divisor of N+1 up to 81
     - columns of the block, 0 for the squarest
   * - ``-dummies``
     - 1
     - 0, 1
     - ring of shorted dummy devices
   * - ``-ring``
     - 1
     - 0, 1
     - ptap ring

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - function
   * - ``c1``
     - Metal4
     - collector and base of the single device
   * - ``cn``
     - Metal4
     - collector and base of the N devices
   * - ``e``
     - Metal4
     - every emitter
   * - ``sub``
     - Metal1
     - substrate, dummies and ring

Guard-ring check
----------------

``checks/guard_ring.tcl`` proves that a closed ring of tap diffusion surrounds an instance. You
run it in Magic with the top cell and the instance path, and optionally the largest gap and the
folder of the ``.mag`` files::

   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
       checks/guard_ring.tcl ttd_pair_in pair -gap 2 -dir build/mag </dev/null

The check flattens the top cell, reads back the tap and contact rectangles, and flood-fills a grid
from the instance's bounding box. The proof holds when the fill cannot reach the window's edge,
the tap is of the kind the devices inside need (ptap for NMOS, ntap in n-well for PMOS), the ring
stays outside the instance, its inner edge is at most the gap from the instance on every side,
and each side carries contacts. It then prints a line starting ``ring check:`` and exits 0. A
failed proof prints a line starting ``guard ring:`` that names the side or the reason, and exits 1.
A missing file, cell, instance or layer, bad arguments or a garbled ``.mag`` print a line
starting ``ring check error:`` and exit 2, and never print the words of a failed proof.

``make check-guard`` runs the check on every ``CELL:INSTANCE`` of ``GUARD_PAIRS``, which names the
three TTD pairs, and fails on an empty list. The check needs the subcells in ``build/mag``, which
the generators save beside each cell.

Smoke cells
-----------

Each generator is drawn at three or more parameter sets by ``smoke/layout.tcl``. The cells are
listed with hand-written netlists in ``signoff/primitives.toml``, which also holds each family's
own row on the extracted RC netlist at tt, ss_cold and ff_hot. Every cell passes DRC, LVS and RC
extraction in that run. The figures below are from ``signoff run signoff/primitives.toml`` at the
commit that added the two-row source pair (issue 4), and those of the caparray cells from the last
primitives run of 2026-12-20 for issue 8.

The caparray rows read the capacitance from the common plate to each unit plate, or for a switched
array the step that each closed switch adds, and take the largest distance from the mean.

.. list-table::
   :header-rows: 1

   * - cell
     - what it is
     - row
     - worst
   * - ``smoke_cap4``
     - four 50 fF units in two columns, dummies
     - unit error at most 1 %
     - below 1e-10 % (the four units are mirror images)
   * - ``smoke_cap10sw``
     - ten switched 50 fF units in five columns, dummies
     - as above
     - 0.16 % (ff_hot)
   * - ``smoke_cap16``
     - sixteen 25 fF units in four columns, dummies
     - as above
     - 0.14 % (ff_hot)
   * - ``smoke_cap_tracks``
     - nine switched 7.16 µm units in one column, every gate track used, dummies
     - as above
     - 0.18 % (ff_hot)
   * - ``smoke_cap_empty``
     - fifteen 8.84 µm units in a 4×4 grid without dummies, one tile empty
     - as above
     - 0.056 % (ff_hot)
   * - ``smoke_cap_empty_sw``
     - five switched 25 fF units in a 3×2 grid without dummies, one tile empty
     - as above
     - 0.38 % (ff_hot)
   * - ``smoke_cap_odd``
     - fourteen switched 2.63 µm units, 1.685 µm switch fingers (an odd multiple of 5 nm)
     - none
     -
   * - ``smoke_cap_bare_wide``
     - fifteen 2.55 µm units with 7.23 µm switches in a 4×4 grid without dummies
     - none
     -
   * - ``smoke_cap_bare_row``
     - three switched 25 fF units in one row without dummies
     - none
     -
   * - ``smoke_cap_wide``
     - the widest switch (7.27 µm) under a 2 µm unit
     - none
     -
   * - ``smoke_cap_narrow``
     - two 50 fF units with the narrowest switch (1.2 µm)
     - none
     -
   * - ``smoke_cap_rows``
     - three rows of switches under 2 µm units in one column
     - none
     -
   * - ``smoke_guard_p``
     - ptap ring, Metal1, around one NMOS
     - none
     -
   * - ``smoke_guard_n``
     - ntap ring, Metal1 and Metal2, around one PMOS
     - none
     -
   * - ``smoke_guard_long``
     - 1 µm ptap ring with Metal2, 12 µm past its device
     - none
     -
   * - ``smoke_cc_input``
     - TTD M1/M2, NMOS ABBA with one extra finger, ptap ring
     - ratio error at most 0.5 %
     - 0.028 % (ss_cold)
   * - ``smoke_cc_cascode``
     - TTD M5/M6, PMOS two-row, cascode wiring, ntap ring
     - ratio error at most 0.5 %
     - 0.0001 % (ff_hot)
   * - ``smoke_cc_source``
     - TTD M7/M8, PMOS ABBA with two extra fingers
     - ratio error at most 0.5 %
     - 0.066 % (ss_cold)
   * - ``smoke_cc_source_rows``
     - TTD M7/M8 in two rows, one extra finger of B at the centre of each, ntap ring
     - ratio error at most 0.5 %
     - 0.0071 % (ss_cold)
   * - ``smoke_mr_bias``
     - three 6-finger PMOS copies, no diode, ntap ring
     - ratio error at most 1 %
     - 0.022 % (ss_cold)
   * - ``smoke_mr_tail``
     - NMOS 4:2:1 common-centroid
     - ratio error at most 1 %
     - 0.012 % (ss_cold)
   * - ``smoke_mr_cascode``
     - NMOS 3:10 common-centroid with a cascode row, ptap ring
     - ratio error at most 1 %
     - 0.014 % (ff_hot)
   * - ``smoke_npn8``
     - 1:8 in 3×3, dummies and ring
     - ΔVBE within 1.5 % of nf·(kT/q)·ln N at 27 °C
     - +0.82 % (tt)
   * - ``smoke_npn2``
     - 1:2 in 3×1, bare
     - as above
     - +1.04 % (tt)
   * - ``smoke_npn24``
     - 1:24 in 5×5, dummies
     - as above
     - +0.74 % (tt)

The ΔVBE row takes nf = 1.018 from the model card (``sg13g2_hbt_mod.lib``), at 27 °C with
6.4 µA into each side. At 27 °C, 1.018·(kT/q)·ln 8 is 54.75 mV with the exact SI constants, and the
bench prints the same reference. The remaining error of +0.7 % to +1.0 % comes from the model
itself, because signoff gives the npn wiring no resistance. The pair and mirror benches were
checked on the schematic at tt with one device made 1 % larger through ``m=1.01``, and read
1.00 %.
