TTD capacitor bank
==================

The bank sets the tunable part of C_Tune in the TTD cell. Ten 50 fF cap_cmim units hang from the
input node ``in``, and each unit's bottom plate goes to ground through its own NMOS switch.
Thermometer code k closes the switches of ``b0`` to ``b(k-1)``, so each code step adds
ΔC = C_on − C_off to the input node, where C_off is the unit in series with the capacitance on its
open bottom plate. With R_in of 245 Ω each step adds R_in·ΔC of group delay (equation (10) of *A
Four-Element True-Time-Delay Slice-Based Receiver Array for FR3 Upper Mid-Band Wireless*).

Layout
------

The bank is drawn by ``danlay::caparray`` with ``-unit_ff 50 -n 10 -cols 5 -switch 3 -common in``
(``ttd/layout.tcl``). The unit side is 5.72 µm, which is 49.99 fF in the kit's model at the
typical corner. The tile pitch is 9.0 µm and the cell is 62.8 µm × 35.0 µm.

The common plate is the top plate on TopMetal1, which has the lower parasitic capacitance to the
substrate. A grounded Metal5 line on every tile boundary shields each bottom plate from its
neighbours. Without it a closing switch changes the load seen by its open neighbours, and the
units at the ends of a row see the dummy ring instead of a neighbour, which spreads the steps.
The top plates are joined by a TopMetal1 mesh, and every unit carries the same TopMetal1 cover
over its plate margin, a strap toward an active neighbour or a stub toward the ring. The paths from
the ``in`` label to the units are not of equal length, but a path adds only milliohms in series
(0.04 Ω to 0.06 Ω a strap in the extracted netlist of the sign-off run named below), while the equal cover makes the wiring
capacitance of every unit alike, which is what the steps depend on.

Each switch sits under its own unit, and its drain is stacked up to the bottom plate. The gate
tracks run on Metal2 down each column to the bottom edge.

Switch size
-----------

A wider switch lowers R_sw but adds drain capacitance to the open bottom plate, which lowers the
step. At the fast corner the unit is only 45.1 fF, so the residue must stay below about 5 fF for
the 40 fF step limit to hold. The study ``ttd/studies/switch.sp`` (run by ``make studies``, at ss
and −40 °C with the gate at 1.08 V) gives the figures below.

.. list-table::
   :header-rows: 1

   * - total width (two fingers)
     - R_on (Ω)
     - C_off of the drain (fF)
   * - 2 µm
     - 431
     - 1.48
   * - 3 µm
     - 274
     - 2.20
   * - 4 µm
     - 199
     - 2.93
   * - 8 µm
     - 92
     - 5.83

The bank uses 3 µm. Note that R_sw·C_unit (about 14 ps at this corner) is not well below
R_in·C_unit (12 ps). A switch wide enough for that (about 30 µm) would put about 22 fF on each
open plate and pull the step below 40 fF at the fast corner. The switch resistance has little
effect on the delay below 50 MHz, because it only adds a pole near 1/(2π·R_sw·C_unit), above
10 GHz. The same study drives the schematic bank at full code from 245 Ω and compares it with ideal
switches. The delay at 10 MHz is 122.444 ps against 122.447 ps, and at 50 MHz 122.206 ps against
122.273 ps. The hand value R_in·10·C_unit/(1 + (ω·R_in·10·C_unit)²) is 122.47 ps.

The drain capacitance agrees with the capacitor bench on the schematic
(``signoff sim signoff/ttd.toml capbank --corner tt --schematic``). Its 2.108 fF residue in series
with the 49.99 fF unit is 2.20 fF on the plate, against 2.20 fF from the study.

Measured steps
--------------

The bench ``ttd/benches/capbank.sp`` places one copy of the bank for each code 0 to 10, holds
``in`` at 0.4 V with a 1 V AC source and takes C = Im(I_in)/ω at 10 MHz. It prints ``c0_ff`` (code
0), ten ``cstep_ff`` values, ``cstep_spread_pct`` ((largest − smallest)/mean) and ``coff_ff``, an
estimate of the off-state residue from the model's unit value less the mean step. The table is from
``signoff run signoff/ttd.toml`` on 2026-12-19 at commit 281edd3 with signoff 1.6c, on the
extracted RC netlist.

.. list-table::
   :header-rows: 1

   * - corner
     - smallest step (fF)
     - largest step (fF)
     - spread (%)
     - residue (fF)
     - code 0 (fF)
   * - tt
     - 46.05
     - 46.16
     - 0.25
     - 3.88
     - 55.6
   * - ss_cold
     - 50.89
     - 51.01
     - 0.23
     - 3.94
     - 56.1
   * - ss_hot
     - 50.88
     - 51.00
     - 0.23
     - 3.96
     - 56.6
   * - ff_cold
     - 41.20
     - 41.32
     - 0.28
     - 3.82
     - 54.9
   * - ff_hot
     - 41.10
     - 41.22
     - 0.28
     - 3.92
     - 56.2

The own rows are each step between 40 fF and 60 fF at every corner (``capbank_step``) and a
spread of at most 1 % at tt (``capbank_match``). The smallest margin is 2.8 % on the step floor at
ff_hot. The extracted bank adds about 56 fF to the TTD input at code 0. The sizing script counts
the bank at code 0 as ten units in series with their switches' drain capacitance, computed from
the model card, and does not yet include the bank's wiring.
