Design review findings
======================

This table tracks every finding of *Design review of the plan* (R1 to R10 and m1 to m4) and every
case of the second review of the plan, filed as issue 6 (S1 to S4). Both reviews read the plan,
*danlay architecture*, and most cases fall in its sections "Topology at 1.08 V", "Bias",
"Testbenches", "Monitor" and "Budgets". The TTD cell follows *A Four-Element True-Time-Delay
Slice-Based Receiver Array for FR3 Upper Mid-Band Wireless*, section III-B, and the TIA of the
next release follows section III-C of the same paper. Rows B1 and B2 were found while the
capacitor bank was drawn. Rows T1 to T10 come from a review of the change of the TTD input to the
NMOS-only topology (``doc/ttd_topology.rst``), held on the proposed cell before it was committed.
The reviewer read the plan, the locked specification and a description of the proposed cell, and
ran no simulation.

Rows L1 to L4 were found while the whole TTD cell was laid out and signed off on its extracted
netlist (issue 9), L5 in the ``.ci/run`` of issue 10, and L6 in the project's CI run of the
hand-in of issues 9 and 10. Row L7 is issue 24, and L8 and L9 were found in the project's CI
runs of its hand-in. Rows M1 to M6 were found while the monitor was built as a schematic
(issue 10). Rows C1 to C8 come from issue 8, a random draw of caparray parameter sets through DRC and LVS and
a mutation run of the option and sizing checks, and from the limit cases and cells it added. C7
was found by a second draw of 12 caparray sets (seed 20261220) through the same checks, and C8 by
a draw of 14 ``ccpair`` sets (seed 20261220). The status is given as of issue 8, which repaired
them. Issue 4 built the guard-ring, MOS pair, mirror
and npn13G2 array generators with their smoke cells, the guard-ring check ``checks/guard_ring.tcl``, and the layouts
of the TTD's pairs and bias. Issue 3 built the TTD schematic ``ttd/ttd.spice`` with its bias,
the topology study and every testbench but the Verilog-A comparison, and signed the cell off at
schematic level in ``signoff/ttd.toml``. Issue 2 built the flow skeleton, ``ttd/sizing.tcl``,
``danlay::caparray`` and the capacitor bank. An open row names the issue that builds its part. For
S2 to S4 nothing was simulated because none of the parts they concern exists yet. For those rows
the fix column gives the rule that the part must meet, and the last but one column names the
pending row whose reason carries the case until the part exists. Figures quoted as "run 4" come
from ``signoff run signoff/ttd.toml`` on the schematic at the commit that closes issue 3.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 17 10

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - R1
     - At ff and 125 °C the rail VR falls to about 0.5 V, so M8 has no drain-source voltage with
       ``out`` held at 0.6 V and the gain drops to about −6 dB.
     - serious
     - The cell exports ``vcm`` and the testbenches hold ``out`` at ``vcm`` through 20 Ω. The
       topology study records V_SD8 and V_DS2 at all five corners.
     - Topology study table (m2, m8). Own row ``gain_vcm``, worst −0.62 dB at ff_hot in run 4.
       ``ttd/studies/headroom.sp`` (``signoff sim signoff/ttd.toml headroom``) prints V_DS less
       V_DSsat of the signal-path devices with ``out`` at ``vcm`` and ± 50 mV.
     - closed at schematic level. M2 keeps 49 mV above V_DSsat at ff_hot with ``out`` 50 mV
       below ``vcm``, less than the plan's 0.1 V. ``gain_vcm`` is a stretch row until the layout
       exists.
   * - R2
     - The 100 MHz ripple and its products fall on carrier harmonics, which the measurement
       skipped, so the spur figure reads the numerical floor and passes.
     - serious
     - The ripple transient runs with and without the ripple, and the spur is the largest line of
       the difference spectrum relative to the carrier.
     - ``tests/spur.test`` (26 cases) runs the ``.control`` block of ``ttd/benches/ripple.sp`` on
       synthetic decks, with spurs at 90 MHz, 100 MHz and 110 MHz, 6 dB either side of the limit,
       both orders of size, a no-ripple control and failing inputs.
     - closed
   * - R3
     - An open capacitor strap leaves a plate with no DC path, and ``out`` shorted to ``vdd``
       meets an ideal source. The simulator stops, and the fault counts as not caught.
     - serious
     - ``rshunt`` is set in ``signoff/ttd.toml`` (1e12, and 1e10 since row L8), and every
       testbench holds ``out`` through 20 Ω. The patches
       ``tests/faults/ttd_open_thermometer_cap.patch`` (the top-plate straps in the tile of
       unit 6 erased) and ``tests/faults/ttd_output_shorted_to_vdd.patch`` (a Metal4
       strap from ``out`` to the bias's ``vdd`` rail) act on the layout of the whole cell.
     - The faults check of the ``.ci/run`` of commit f7eaedb: ``open_thermometer_cap``
       fails ``step`` (0.029 ps to 0.034 ps for the step from code 6 to 7).
       ``output_shorted_to_vdd`` gives no value, because signoff refuses to extract a layout
       whose ports are joined.
     - partly closed: the output short stays in ``signoff/pending`` as a ``tool:``
       row
   * - R4
     - In weak inversion g_m does not grow with W, and a wider M1 adds input capacitance, so the
       fourfold M1 can leave the full-code delay far above 100 ps.
     - serious
     - The fault stays on ``delay_full``. The topology study simulates M1 ×4 for each candidate
       and uses the delay to select. M1 is drawn by its own generator call. If no candidate drops
       the delay below 100 ps, the fault is a listed miss with its analysis.
     - Topology study: 142 ps to 340 ps with M1 four times wider, for both candidates. Fault
       ``wide_input_device`` (``tests/faults/ttd_wide_input_device.patch``, M1 320u in the
       netlist and a second pair of 2 × 120u joined to M1 in the layout): the extracted full-code delay stays at 233 ps (ff_hot) to 301 ps (ss_cold) in
       the faults check of the ``.ci/run`` of commit f7eaedb.
     - open: a listed miss. No candidate drops the delay, so the fault cannot fail
       ``spec:delay_full``. Its pending row carries the analysis.
   * - R5
     - Wide input devices bring C_0 to about 1.6 pF, and the 5 % flatness bound then caps R_in at
       about 325 Ω, inside the 340 Ω window, which leaves no margin for the rail impedance.
     - serious
     - ``ttd/sizing.tcl`` takes C_0 as an input and adds the flatness bound to the window at every
       corner. C_0 from the chosen widths and the comparison with the ac bench come with the TTD
       schematic (issue 3).
     - ``tests/sizing.test`` (149 cases). Own rows ``c0_model`` and ``tune_model`` compare the
       script with the ac bench at tt: 342.4 fF against 327.3 fF and 114.7 ps against 118.6 ps
       in run 4.
     - closed at schematic level
   * - R6
     - At ss, −40 °C and 1.08 V the PTAT loop can rest at zero current, and every bench starts
       from an operating point that may land in the on-state.
     - serious
     - A ``startup`` bench runs from all-zero nodes with supply ramps of 10 ns and 100 µs at all
       five corners. The op bench prints ``iref_ua`` with a minimum row. The chosen input has no
       rail, so there is no ``vr_v``. ``tests/faults/ttd_no_startup.patch`` removes the start-up
       device XM12.
     - Own rows ``startup_iref`` (worst 9e-5 %), ``startup_time`` (worst 5.9 µs at ss_cold) and
       ``iref_min`` (worst 4.53 µA at ss_cold) in run 4. With the patch applied to a copy,
       ``signoff sim signoff/ttd.toml startup --schematic`` reads a 100 % current error at
       ss_cold and ff_cold and at tt with the 10 ns ramp.
     - partly closed. The rows are stretch rows, and the fault is not in ``signoff/ttd.toml``,
       because a row of a cell without layout fails on the clean copy too. Both gate once the
       layout exists.
   * - R7
     - CI checked files that only other targets build, ran the table tests before signoff, and
       used the machine's default PDK (sky130A).
     - serious
     - ``.ci/run`` exports ``PDK=ihp-sg13g2``, runs ``make all``, the unit tests and every
       ``signoff run``, and then prints the pending list and the misses.
     - ``.ci/run`` on a clean clone with an empty HOME.
     - closed
   * - R8
     - About 62 simulations per TTD sign-off, plus faults that redraw every layout, can overrun
       60 minutes on a two-core machine.
     - serious
     - The time of ``make all`` and of each ``signoff run`` on two cores is recorded in
       ``doc/timing.rst``. Benches compute only the points they print, and the ripple window is
       1 µs and coherent.
     - Timed runs with ``taskset -c 0,1`` in ``doc/timing.rst``.
     - closed for the schematic. The faults and the extracted netlist add to it with the
       layout.
   * - R9
     - The npn13G2 model has nf = 1.018, so ΔVBE is 2.6 % above (kT/q)·ln N at 27 °C and fails
       a 2 % row. Own pending keys under ``primitives:smoke:`` would collide with a configuration.
     - serious
     - ΔVBE is compared with nf·(kT/q)·ln N within 1.5 %, with nf = 1.018 cited from
       ``sg13g2_hbt_mod.lib`` in each bench. Own pending rows use prefixes that name no
       configuration (``smoke:``, ``views:``, ``stretch:``, ``next:``).
     - Rows ``npn8_dvbe``, ``npn2_dvbe`` and ``npn24_dvbe`` of ``signoff/primitives.toml``
       (+0.82 %, +1.04 % and +0.74 % at tt in the issue 4 run).
     - closed
   * - R10
     - A divider lengthens the ring transient, and an operating point holds an odd ring at its
       metastable point, so ``idd`` with the ring running is wrong.
     - serious
     - The ring and op benches hold one ring stage low in the operating point only and measure
       the labelled output ``ring`` over rising edges 10 to 30, with no divider. ``idd_ua`` is
       the mean supply current over those 20 whole periods (55.7 µA at tt, 101.2 µA at ff_hot).
     - ``ring`` and ``op`` benches of ``signoff/monitor.toml``
     - closed on the schematic
   * - m1
     - Magic's device generator silently redraws a finger narrower than 0.15 µm at 0.15 µm, so an
       option passes and LVS fails later.
     - minor
     - Every generator checks its options and derived values (finger width at least 0.15 µm and
       on the 5 nm grid, even units, a ratio the pattern cannot place) before drawing, and treats
       any ``gencell`` message as an error.
     - ``tests/caparray.test``, ``tests/guardring.test``, ``tests/ccpair.test``,
       ``tests/mirror.test``, ``tests/npnarray.test``.
     - closed
   * - m2
     - The guard-ring fault counts any output containing "guard ring" as a catch, and a selection
       by layer picks up switches that sit in no ring.
     - minor
     - ``checks/guard_ring.tcl`` takes the pair by its instance path, prints "guard ring" only when
       the proof of a closed, contacted ring of the right tap kind within 2 µm fails (exit 1), and
       stops with another message and exit 2 on a missing file, cell, instance or layer.
     - ``tests/guard_ring.test`` (whole ring, gap, wrong tap, too far, no contacts, no ring,
       missing file and instance). ``make check-guard`` in CI. Fault ``guard_ring_deleted``.
     - closed
   * - m3
     - The 5.6 µm unit is 47.9 fF in the model, and the 182 Ω to 340 Ω window is −26 %/+39 %
       around 245 Ω rather than ±30 %.
     - minor
     - ``ttd/sizing.tcl`` takes the unit side from the model card (5.72 µm for 50 fF) and prints
       the asymmetric window for each corner.
     - ``tests/sizing.test``.
     - closed
   * - m4
     - If RC extraction cannot serve, a switch to C-only extraction hides the failure and drops
       its ``tool:`` row.
     - minor
     - ``ttd_capbank`` is extracted with "rc" and passes. A "c" variant is needed only if RC
       extraction fails on the whole TTD.
     - ``signoff run signoff/ttd.toml``.
     - partly closed
   * - S1
     - The ac, vdd, temp and va benches linearise the cell and the op bench is DC, so a VR
       regulator that oscillates well above 50 MHz passes every row.
     - serious
     - Own rows at every corner, codes 0 and 10: after a supply ramp and an input-current step,
       VR and ``out`` must settle to their operating-point values, with a bound on the oscillation
       that remains.

       The chosen topology has no rail VR (``doc/ttd_topology.rst``), so the rows watch ``out``
       and the PMOS bias line ``pm``. The ``settle`` bench applies a 20 µA input step and a
       supply step from 0.9·VDD to VDD in 10 ns, at codes 0 and 10, and the own rows
       ``settle_out``, ``settle_out_ripple``, ``settle_pm`` and ``settle_pm_ripple`` bound the
       error and the peak-to-peak ripple over the last 100 ns of a 1 µs window. The cold start
       takes up to 6.2 µs at ss_cold, longer than the window, and stays with the ``startup``
       rows. An oscillator planted on ``pm`` at 50 MHz, 450 MHz or 875 MHz, on copies of the
       schematic that were not committed, failed all four rows.
     - ``signoff run signoff/ttd.toml`` on the extracted cell, all five corners: worst
       ``settle_out`` 0.024 % (ff_hot), ``settle_out_ripple`` 0.0094 % (ss_hot), ``settle_pm``
       0.119 mV (ff_hot) and ``settle_pm_ripple`` 0.035 mV (ss_hot) in the ``.ci/run`` of commit
       f7eaedb (``doc/ttd.rst``).
     - closed. An oscillation of a few millivolts on ``pb`` or ``pc`` alone fails only
       ``settle_out_ripple`` at code 10.
   * - S2
     - The monitor's internal PTAT core has a zero-current state, and its DC sweep and transients
       can start from the on-state, so a missing or weak start-up circuit passes.
     - serious
     - The monitor's bias is ``ttd_bias`` with its start-up device. The ``startup`` bench starts
       from all-zero nodes with a VDD ramp of 10 ns and of 100 µs at every corner (in CI the
       100 µs ramp at ss_cold only, row M5), and the own rows
       ``startup_dvbe`` (ΔVBE within 1 % of its operating point), ``startup_ring`` (ring
       frequency within 5 %) and ``startup_time`` must hold. A run in which ΔVBE still leaves
       the 1 % band inside the measured window is void, so an unsettled ΔVBE cannot pass as a
       settling time. The own fault ``startup_removed`` leaves XM12 out. The rows are stretch
       rows until the monitor has a layout, because an own row of a cell without a layout
       cannot stand on the pending list, and signoff judges no stretch row under a fault. Until
       then the fault's command is ``make check-startup``, which runs the bench at tt and
       holds each ramp to the three rows
       (``monitor/startup_check.tcl``, tested by ``tests/startup_check.test``).
     - ``startup`` bench and fault ``startup_removed`` of ``signoff/monitor.toml``, patch
       ``tests/faults/monitor_startup_removed.patch``
     - closed on the schematic: the rows pass at every corner after both ramps (worst
       ``startup_dvbe`` 2.5e-04 % at ff_cold, ``startup_ring`` 0.013 % and ``startup_time``
       7.2 µs at ss_cold, run of row M5), and under the fault ``make check-startup`` fails at
       tt because ΔVBE never enters the band. The fault moves
       to ``fails = "spec:startup_dvbe"`` when the rows become binding with the layout.
   * - S3
     - A TIA with its input at 500 mV leaves M8 about 91 mV at ff and 125 °C, where ``vcm`` is
       0.312 V. Forcing the TIA input to ``vcm`` instead drives a DC current into ``out`` that no
       bench applies.
     - serious
     - The TIA holds its input at the TTD's ``vcm`` at every corner and absorbs the DC current of
       its own feedback resistor.
     - Note on the pending row ``next:tia:cell``.
     - open: not built yet (next release)
   * - S4
     - The starved ring's current follows the bias resistor, and the corner table pairs ss with
       the high resistor, so ss transistors with a low resistor can read as the wrong corner.
     - serious
     - The ring's current comes from two NMOS diodes across a V_BE, so the resistor enters only
       as V_T·ln of its ratio. ``signoff/monitor_cross.toml`` pairs ss transistors with bcs
       resistors and capacitors and ff transistors with wcs ones, against the same table. Its
       worst margin is 21.2 % (ff_wcs_hot), against 24.1 % at the locked corners.
     - ``signoff sim signoff/monitor_cross.toml ring --schematic``
     - open: the configuration cannot end ``SIGNOFF PASS`` before the monitor has a layout
       (issue 17), so CI does not run it yet
   * - B1
     - Neighbouring bottom plates of the bank couple to each other and the end units see the dummy
       ring, so a closing switch loads its open neighbours and the code steps spread.
     - serious
     - A grounded Metal5 shield on every tile boundary and a TopMetal1 cover of equal size over
       every unit's plate margin (``danlay::caparray``).
     - Own row ``capbank_match`` (at most 1 % at tt) and the smoke rows ``*_unit_match``.
     - closed
   * - B2
     - A switch with R_sw·C_unit well below R_in·C_unit (about 30 µm) puts about 22 fF on each
       open plate and pulls the step below 40 fF at the fast corner.
     - minor
     - None possible with 50 fF units. The bank uses a 3 µm switch, so R_sw·C_unit is about 14 ps
       against 12 ps. Its effect on the delay below 50 MHz is under 0.1 %.
     - ``make studies`` (``ttd/studies/switch.sp``) and ``doc/ttd_capbank.rst``.
     - open: the sizing rule of issue 2 is not met
   * - C1
     - Without dummies every empty tile of a grid that ``-n`` does not fill held a unit with both
       plates open, so LVS found one cap_cmim more than the netlist.
     - serious
     - Without dummies an empty tile holds nothing, because there is no net to tie its plates to.
       With dummies it holds a tied unit inside the ring, as before.
     - ``smoke_cap_empty`` and ``smoke_cap_empty_sw`` (DRC, LVS and ``*_unit_match`` in
       ``signoff/primitives.toml``). ``tests/caparray.test`` empty-1.1 to 1.4.
     - closed
   * - C2
     - Where (pitch/2 − 0.9 µm)/0.48 µm is a whole number k, the track count was rounded down with
       no tolerance and a column of k switched rows was refused (sides 7.16, 8.12, 9.08, 10.04,
       11.00, 12.92 and 29.24 µm).
     - minor
     - The count takes the same 1e-6 tolerance as the finger limit, and the pitch is rounded to
       the 10 nm grid before either is computed.
     - ``smoke_cap_tracks`` (nine tracks in one column, DRC clean). ``tests/caparray.test``
       tracks-1.5 to 1.8 and pitch-1.1 to 1.3, on every side from 2 to 30 µm.
     - closed
   * - C3
     - The pitch rounding, the ``>=`` and ``<=`` of the C_0 and R_in windows, ``c0_inside`` and the
       "needs a value" message could each be changed with both suites passing.
     - minor
     - Cases at exactly each bound of ``danlay::caparray`` and ``ttd/sizing.tcl``, with the bound
       computed from the script's own procedures.
     - ``tests/caparray.test`` and ``tests/sizing.test``. Each case was checked against the
       single-token change it guards, applied to a copy.
     - closed
   * - C4
     - ``danlay.tcl`` declared a grid variable that nothing read.
     - minor
     - Removed. ``danlay::check_grid`` keeps its 5 nm default.
     - the suites of every generator
     - closed
   * - C5
     - In a switched array without dummies every open unit plate floats and couples to its
       neighbours, so a unit's step grew with the number of its active neighbours. In
       ``smoke_cap_empty_sw`` the units were 1.29 % apart at ff_hot, in the primitives run of
       2026-12-20 before the fix.
     - minor
     - A Metal5 shield on the tile boundaries, tied to the switch rails by via stacks. The first
       version also tied every column line at every row rail, and under a 7.23 µm switch the rail
       runs so close to a row boundary that those vias broke M5.b. Row boundaries are now tied at
       the right-hand rail only, and a single row ties its column lines on its rail.
     - ``cap_empty_sw_unit_match``, 0.38 % at ff_hot in the primitives run after the fix.
       ``smoke_cap_bare_wide`` and ``smoke_cap_bare_row`` (DRC and LVS).
       ``tests/caparray.test`` empty-1.5 and 1.6.
     - closed
   * - C6
     - ``ttd/sizing.tcl`` checks delay_full_min and flatness_max once solved for R_in and once for
       C_0, and at some inputs the two forms land one ulp apart. With ``-c0_ff 2000`` and R_in
       exactly at ss_cold's flatness bound, the flatness row fails although the script's own
       group-delay change is 4.9999999999999867 %.
     - minor
     - None. Judging on either form leaves an input given in the other form one ulp off, and a
       tolerance would hide the ``>=`` and ``<=`` that the exact-bound cases guard. The error is
       about 1e-16 of the value and only ever rejects.
     - ``tests/sizing.test`` sizing-2.13 to 2.19 use inputs where both forms meet, and print the
       bounds each input meets.
     - open, accepted
   * - C7
     - A switch finger that is an odd multiple of 5 nm puts the gate tracks and rail vias on a
       2.5 nm centre, and snapping each edge alone left some gate bars 0.195 µm wide and their
       via1 without a cut (``-side 2.63 -n 14 -switch 3.37``: four M2.a errors, four gates
       unconnected in LVS).
     - serious
     - The gate line of each switch is snapped to the 5 nm grid once, and ``danlay::via_stack``
       and ``danlay::mos_via`` snap their own centre, so every bar and via is drawn around a
       snapped centre.
     - ``smoke_cap_odd`` (that set, DRC and LVS in ``signoff/primitives.toml``). After the fix,
       48 sets (16 each from seeds 20261220, 7 and 8) pass DRC and LVS.
     - closed
   * - C8
     - ``ccpair`` and ``mirror`` accepted finger widths and gate lengths on the 5 nm grid, and the
       kit generator drew some odd multiples of 5 nm 5 nm larger, so LVS failed on the device
       size (five of 14 random pairs, for example ``-w 17.56 -l 0.405 -nf 4 -units 2``, drawn
       17.6 µm by 0.41 µm).
     - serious
     - Finger width, ``-l`` and ``-lc`` must lie on the 10 nm grid. A second draw of 14 pairs on
       that grid passed DRC and LVS.
     - ``tests/ccpair.test`` finger-1.7 and 1.8 and length-1.6 and 1.7, ``tests/mirror.test``
       finger-1.7 and 1.8 and length-1.9 and 1.10.
     - closed
   * - T1
     - With M1's current set by a source, a four times wider M1 raises g_m1 only as its
       inversion level falls and adds its capacitance, so ``wide_input_device`` raises the delay
       and fails ``gain`` rather than ``delay_full``.
     - serious
     - None taken. With a voltage-set M1 (a slow servo on M7), a fourfold M1 would give an
       estimated 85 ps to 105 ps, so the fault would fail the row at some corners only, and the
       servo would add a loop to the cell. The fault stays a listed miss.
     - Topology study, last column. Pending row ``ttd:faults:wide_input_device``.
     - open: listed miss
   * - T2
     - ``vcm`` is a 5 kΩ node (M1r is 1/20 of M1). A bench that copies it with a wideband source
       turns its noise and ripple into output current through 20 Ω.
     - serious
     - Every small-signal and ripple bench holds ``out`` at ``vcm`` low-passed to 1 kHz, which
       stands for the next stage's slow common-mode loop. The next stage must use ``vcm`` as a
       reference that draws no current.
     - ``ac``, ``vdd``, ``level``, ``temp`` and ``ripple`` benches. ``ripple_spur`` worst 37.3 dB
       in run 4.
     - closed
   * - T3
     - With the cascode gates on ``vss``, M7 and M8 keep only about V_DSsat at ss, so their
       currents follow VDD.
     - serious
     - Wide-swing cascode lines ``pc`` and ``nc`` set the drain voltage of every copy equal to its
       reference's, and M7 and M8 have 40 and 42 fingers to lower V_DSsat.
     - ``vdd_sensitivity`` worst 1.06 % in run 4. ``headroom`` bench: M7 and M8 from −6 mV
       (ss_hot) to 132 mV above V_DSsat.
     - closed at schematic level. M8 sits at V_DSsat at ss_hot, below the plan's 0.1 V margin.
   * - T4
     - The copy chain did not give the 214 µA assumed for R_in, and mismatch of the bias may move
       R_in out of its window.
     - serious
     - The NMOS copy is 10:3 and R_in is 247.7 Ω at tt. Q8 is written as eight devices, so that
       each carries its own mismatch as in the layout. The reference current then spreads by
       4.9 % (sigma over 40 samples, ``signoff sim signoff/ttd.toml bias_spread --corner tt
       --samples 40``).
     - ``rin_typical``. Own row ``rin_spread``: 225.6 Ω to 268.4 Ω over 40 samples in run 4.
     - closed at schematic level
   * - T5
     - The TIA's input at 500 mV leaves ``out`` above ``vcm`` (0.24 V to 0.44 V), where M6 nears
       its edge at ss and M2 draws extra DC current at ff.
     - serious
     - As S3: the TIA holds its input at ``vcm``.
     - Pending row ``next:tia:cell``.
     - open: next release
   * - T6
     - Ripple on the PMOS gate lines reaches ``out`` through M8 directly, so the spur row is
       marginal.
     - minor
     - A 9.8 pF PMOS capacitor holds ``pc`` to ``vdd``.
     - ``ripple_spur`` worst 37.3 dB at ss_hot in run 4. An earlier run of the cell without the
       capacitor gave 26.8 dB there.
     - closed at schematic level
   * - T7
     - A beta multiplier also sets g_m by a resistor, so the drift ratio against the PTAT bias
       may stay above 0.5.
     - minor
     - None. The ratio is a stretch row and is recorded.
     - ``temp_drift``: 1.23 in run 4.
     - open: stretch row missed
   * - T8
     - A 20:21:1 device set is not a ``ccpair``, so the guard-ring check may find no pair, and a
       single replica finger at an array edge shifts ``vcm``.
     - minor
     - M1/M2 and M7/M8 are ``ccpair`` cells whose extra fingers of M2 and M8 sit at the centre
       of each row (``-extra``), so the pairs keep their centroid and the guard-ring check finds
       each one by its instance ``pair``. The replicas M1r, M7r and M5r are placed with the top
       cell.
     - ``make check-guard``, rows ``pair_in_ratio`` and ``pair_src_ratio`` (0.026 % and
       0.0064 % worst on the extracted cells, ``signoff run signoff/ttd.toml`` in issue 4).
     - partly closed: the replica placement comes with the TTD layout (issue 9)
   * - T9
     - Without its start-up device the core may still start from leakage at the hot corners.
     - minor
     - The fault must fail somewhere. It does at ss_cold, ff_cold and tt.
     - ``tests/faults/ttd_no_startup.patch`` with ``signoff sim ... startup --schematic``.
     - partly closed (see R6)
   * - T10
     - Wiring on the extracted layout between ``in`` and the gate lines can bring back a
       doublet that uses up the flatness margin.
     - minor
     - Shield ``pm``, ``pc`` and ``vcm`` from ``in`` in the layout and keep ``pm`` short.
     - ``gd_flatness`` on the extracted netlist.
     - open: issue 4 and the TTD layout
   * - L1
     - The first layout of the whole cell, routed with single via cuts (9 Ω each in Magic's
       extraction) on 0.4 µm wires, read R_in = 352.7 Ω at tt on the extracted netlist against
       247.7 Ω on the schematic. The shared source path of M1 and M2 held 36 Ω and counts twice,
       the path from the pin to M1 about 20 Ω, and the sources of M7 and M8 sat 6.5 mV below the
       reference M12.
     - serious
     - Three-by-three via arrays, straps of 1 µm to 2 µm, rails doubled on Metal5 and the
       ``vdd`` pin over the source pair bring the three terms to 6.0 Ω, 5.2 Ω and 1.5 mV. The
       line ``pm`` carries 11/3 of the reference instead of 10/3 and the PTAT resistor is
       32.9 µm instead of 34 µm, which centres R_in at 245.5 Ω.
     - ``rin_typical`` and ``rin_spread`` on the extracted cell (``doc/ttd.rst``).
     - closed
   * - L2
     - One run of the ripple bench, two 2 µs transients at 61 ps steps, did not finish within
       signoff's 30 minutes on the extracted netlist, which holds one transistor a finger.
     - minor
     - None yet. The bench is not listed in ``signoff/ttd.toml``, and its stretch row says so in
       ``signoff/pending``. A shorter coherent window would need new cases in
       ``tests/spur.test``.
     - ``stretch:ttd:ripple_spur`` in ``signoff/pending``
     - open
   * - L3
     - ``ttd/sizing.tcl`` counts gate capacitance only, while the extracted input also holds the
       drain junctions of M1, M5 and the bank's switches and the wiring, so C_0 on the extracted
       cell lies 22 % above the script's 342.4 fF.
     - minor
     - None yet. ``c0_model`` stays a stretch row with the figure.
     - stretch row ``c0_model``
     - open
   * - L4
     - ``ttd/sizing.tcl`` still takes 214 µA in M1 at tt, while the cell now carries about
       245 µA (245.1 µA at tt in ``signoff sim signoff/ttd.toml bias_spread --schematic``) to
       centre R_in on the extracted netlist (L1).
     - minor
     - None yet. ``tune_model`` still holds on the extracted cell, because the higher current
       and the larger C_0 nearly cancel in R_in·ΔC.
     - ``tune_model``
     - open
   * - L5
     - Every AC analysis of the ``ac`` bench solves its operating point from zero on the
       extracted netlist, through gmin stepping, about 630 times in a run of the table. In the
       ``.ci/run`` of commit b0780ce the operating point of mismatch sample 27 at code 4 failed
       dynamic gmin, true gmin and source stepping and the transient fallback, so ``rin_spread``
       gave no value and the run ended ``SIGNOFF FAIL``, while every other code of that sample
       converged. With a gmin of 1e-11 the same happened to sample 22 at code 7 in the
       ``.ci/run`` of commit 28eac07. Magic's extraction differs by about 0.05 % between runs,
       so a failure moves from sample to sample.
     - serious
     - ``gmin=1e-10`` instead of ngspice's 1e-12 in ``signoff/ttd.toml``. Both failing decks then
       converge, and R_in moves by about 0.01 % (242.702 Ω to 242.688 Ω in sample 27). A 1 GΩ
       ``rshunt`` converged too but moved R_in by 1.7 % and left singular-matrix warnings in the
       AC sweep. With 20 source steps or ``itl1=300`` dynamic gmin stepping still failed, and
       KLU failed in seven of 40 samples.
     - The two failing decks, each run once with ngspice at each setting; the ``.ci/run`` of the
       final commit of issue 10
     - open: one failure in several hundred operating points can recur, and only whole runs of
       the table show it. Row L6 retries such an operating point at two more gmin values
   * - L6
     - When dynamic gmin, true gmin and source stepping all fail, ngspice takes the end of a short
       transient from zero as the operating point and says only "Transient op finished
       successfully". In the project's CI run of commit a1b9752 this happened at ff_cold on one
       extraction: the ``settle`` bench's final operating point took its sources' waveforms at
       time 0, 0.9·VDD, so ``settle_pm`` read 132.45 mV, and one AC sweep of the ``ac`` bench ran
       about an operating point whose 1 kHz output hold had not charged (gain −1.77 dB, step
       5.18 ps). Which operating points fail changes with Magic's node names, which differ
       between extractions. On an extraction here that failed the same way, reordered six ways,
       the operating points of the settle circuit at ff_cold fell back in 10 of 24 cases with
       ``out`` held on ``vcm`` itself and in none of 40 with a 1 MΩ in the copy of ``vcm``. With ``out`` on
       ``vcm`` itself none of 24 fell back at tt, ff_hot and ss_cold, none of the 3 run at
       ss_hot, and none of 40 on the schematic at ff_cold. Nodesets on single lines,
       gmin 1e-12, ``itl1=500``, ``pivrel=0.1`` and ``reltol=1e-4`` did not stop the fallback.
     - serious
     - Every TTD bench with an operating point on the cell or its bias (``ac``, ``vdd``, ``level``,
       ``temp``, ``op``, ``settle``, and since row L8 ``startup`` and ``bias``) carries two equal
       diode branches outside the cell, fed from a copy of VDD through 100 MΩ, one with 159 pF on
       its diode (about 0.5 ms). In a DC solution the two agree; after a transient fallback the slow
       one lags. A sweep or operating point whose branches differ by more than 1e-3 of the current
       (0.1 mV in ``op`` and ``settle``), or, since row L9, whose supply read from the branches is
       more than 1 % off the source's value, is run again at gmin 3e-11 and then 3e-10, and after
       three it prints ``error:``, which voids the run. ``settle`` and ``op`` hold ``out`` through a 1 MΩ
       in the copy of ``vcm``, which carries no current at DC.
     - That extraction, run once with ngspice on the new ``settle`` bench: ``settle_pm``
       0.031 mV where it read 132.45 mV; with ``out`` held on ``vcm`` itself the check reported
       the fallback at gmin 1e-10 and 3e-11. ``tests/canary.test``. The ``.ci/run`` of the final
       commit of this stop.
     - partly closed: a fallback can no longer pass as an operating point, nor, since row L9, a
       point solved after it with the sources still scaled down. A fallback whose
       transient itself fails ("Transient op failed, timestep too small") prints an ngspice
       error, and signoff voids the run even though the next gmin converges: in the ``.ci/run``
       of commit a42bef7 this happened to the ``ac`` bench at ss_hot (code 4) and in mismatch
       sample 30 (code 1), and in that of 4679b4e to ``ac`` in sample 19 and ``level`` at tt,
       while the runs of 88acfbf and cb8ba33, each on another extraction, had none. Whether a
       whole run passes is therefore a draw, two of four so far.
       Nodesets on 16 named nets of the bias and mirrors, seeded from a power-up transient, let
       both failing benches converge, but every operating point still went through gmin
       stepping (also with 25 and 35 nets), and the unseeded bench converged all 132 operating
       points on 12 reorderings of that extraction at ss_hot, so no gain could be shown and they were not
       adopted. A 10 ps fallback transient failed the same way as the default one. Row L8
       treats the cause found since.
   * - L7
     - Issue 24: a next stage holding ``out`` through a few hundred ohms takes the gain below
       its row at ff_hot, because M2's drain is not cascoded.
     - minor
     - The port tables limit the hold to 20 Ω.
     - ``doc/ttd.rst``, Ports
     - closed
   * - L8
     - In the project's CI run of commit 87f2649 the operating point of mismatch sample 24 of the
       ``ac`` bench failed every stepping method and the transient fallback (the step-sigma rows
       report one of 40 runs without a value) and the spec check failed; in a ``.ci/run`` of that
       commit the reference point of ``startup``, which had no check, fell back at ff_cold (start-up
       error 169 %). Plain Newton fails on every operating point of the extracted cell, because the
       sixteen dummy npn13G2 with all four terminals on ``vss`` go to NaN in ngspice's VBIC model at
       27 °C, and without them from zero too; every point goes through gmin stepping. On one
       extraction 25 of the 590 operating points of the ``ac`` bench's mismatch runs at ff_cold
       failed every stepping method, two of them the fallback too. In the failing points examined,
       dynamic gmin stepping stalls near 2.5e-7 S and source stepping at 22 % or 73 % of the supply.
       The bottom plate of a bank capacitor whose switch is off has no DC path but the switch's
       leakage, and 10 GΩ from each of the ten plates to ``vss`` let the failing point of sample 3
       converge.
     - serious
     - ``rshunt=1e10`` and ``gminfactor=3`` in ``signoff/ttd.toml``: 10 GΩ from every node to ground
       instead of 1000 GΩ, and dynamic gmin stepping that lowers its gmin by at most 3 a step
       instead of 10; and every bench of the whole cell starts the operating-point search with the
       bias's start-up node ``s`` at 10 mV (``.nodeset``), where it sits at every corner while the
       core runs. ngspice's transient fallback ramps the supply from zero over its whole 10 µs
       (``optran 1 1 1 100n 10u 10u``; a ramp of 1 µs left the supply at zero, row L9): from the
       state where source stepping stopped it failed with "timestep too small", and from zero it
       ends, so that the check of row L6 finds the unsettled point and solves it again. The shunt moves R_in by −0.12 % to −0.26 % and the gain by less than 0.001
       dB; the factor and the nodeset change no printed figure (``doc/ttd.rst``). ``startup`` and
       ``bias`` carry the check of row L6 on their reference points. The dummies stay: they keep the
       array's edge alike for Q1 and the eight outer devices.
     - The ten runs that fell back, run again with ngspice: none fell back with both settings, none
       with the shunt alone and none with the factor alone. On fresh extractions, with ``signoff sim
       signoff/ttd.toml ac --corner ff_cold`` (41 runs each): the shunt alone (commit c4659df), two
       extractions, no fallback and ten runs through source stepping, but in the ``.ci/run`` of
       c4659df sample 22 at tt failed every method at code 8, and with the factor added it
       converges; the factor alone, two extractions, three runs fell back, two with a failed
       fallback; both, two extractions, no fallback and 16 runs through source stepping, but in a
       second ``.ci/run`` of the final commit but one (18c89f0) sample 14 at tt failed every method
       at code 4. With the nodeset added, that run and the ten runs at ff_cold had no stepping
       failure at all. With the nodeset, the same stress at tt on a fresh extraction had one failed
       fallback (sample 12, code 3). With a ramp of 1 µs that fallback ended and the run completed,
       but every point after it was solved with no supply (row L9); with the ramp of row L9 the
       run gives the figures of the run before the ramp. ``tests/canary.test``
       (4.1). The ``.ci/run`` of the final commit of this stop.
     - open: at ff_cold dynamic gmin stepping still fails on some operating points of the mismatch
       runs, and true gmin or source stepping then converges; a failure of every method is rarer,
       not ruled out, and only whole runs of the table show it. The ramped fallback does not
       always end either. With every operating point of the ``level`` bench sent to it
       (``optran 1 0 0 100n 10u 10u``, one extraction), 66 of 66 fallbacks ended at tt and 66 of
       66 at ss_hot, but at ff_cold the fourth failed with singular matrices at the base nodes of
       the shorted dummy npn13G2. A lone npn13G2 at zero bias makes every ramped fallback of a
       small deck fail at 27 °C and 125 °C, and the unramped one ends. On the ten ff_cold runs of
       the old settings above, the ramp of row L9 ended 12 of 17 fallbacks (five runs void), the
       unramped fallback 23 of 25 (two void); on the two points of the present settings that
       failed every method, the ramp ended both and the unramped fallback neither.
   * - L9
     - In the project's CI run of commit 95fa5e2 the ``level`` bench at tt printed −15.30 dB at
       17 of its 22 points, against at least −1 dB. At code 5, with ``out`` 50 mV below ``vcm``,
       every stepping method failed; the fallback of row L8 (``optran 1 1 1 100n 10u 1u``) ended,
       the check of row L6 found the point unsettled, and the retry at gmin 3e-11 passed it.
       ngspice scales every source by (1 − cos(π t / t_ramp))/2 for the whole fallback, not only
       up to the ramp time, so a ramp of 1 µs in 10 µs ends at a factor of zero, and the analyses
       that follow keep that factor until source stepping sets it back to one. The retry and every
       later point were solved with no supply, where the two diode branches agree at zero. Row L8's
       study had the same on sample 12 at tt (gain −15.29 dB, step 0.0003 ps) and on the ten
       ff_cold runs it ran with the 1 µs ramp (gain −15.1 dB after the fallback in each), and
       recorded those runs as completed.
     - serious
     - The fallback ramps its sources over its whole 10 µs (``optran 1 1 1 100n 10u 10u`` in
       ``signoff/ttd.toml``), so it ends at a factor of one. The check of row L6 also reads the
       supply at which each point was solved, from the copy of VDD in an operating point or at the
       start of a transient, and in an AC sweep from the fast branch's current through 100 MΩ plus
       its diode voltage; a point more than 1 % off the source's value is solved again. The 10 GΩ
       shunt of row L8 on the fast branch makes the AC reading up to 0.49 % low (schematic, all
       corners and benches).
     - The failing extraction came back in one of eight runs of ``signoff sim signoff/ttd.toml
       level --corner tt``, each with its own extraction. With the ramp of 10 µs its 22 values are
       within 5e-6 dB of another extraction's; with 1 µs and the new check every point after the
       fallback is reported and the run ends in ``error:``. Sample 12 with 10 µs: the figures of
       the run before the ramp (R_in 248.084 Ω, tuning range 112.868 ps). ``tests/canary.test``
       (5.1 to 5.7, 3.4, 3.5, 4.1). The ``.ci/run`` of the final commit of this stop.
     - closed: a fallback now ends at full supply, and a point solved at a scaled supply is
       reported; how often every method fails stays open in row L8.
   * - M1
     - The kit's npn13G2 mismatch model varies each instance's area by 10 % (one sigma), and Q1
       is one device, so the ΔVBE error spreads by about 5 % between dies. In 100 samples at tt
       the worst error is 14.9 %.
     - serious
     - None in this issue. The specification has no mismatch row for the monitor. A one-point
       trim, or more devices on each side of the pair, would be needed to meet 6 % on every die.
     - ``signoff sim signoff/monitor.toml slope_ctat --corner tt --samples 100``
       (``monitor/studies/slope.rst``)
     - open
   * - M2
     - The npn13G2 model's nf = 1.018 with tnf = 1.5e-4 /K makes ΔVBE 8.3 % steeper than
       (k/q)·ln 8, against the 2 % stretch row.
     - minor
     - An rppd of 1.23 MΩ takes V_BE/R off the Q8 branch, with 7:8 copies of ``pb``. Slope error
       0.64 % and error 0.85 % at the worst corner. Two other attempts are recorded in
       ``monitor/studies/slope.rst``.
     - ``dvbe`` bench, rows ``dvbe_error`` and ``slope_error``
     - closed on the schematic
   * - M3
     - The ring's sense devices are 2u/0.3u, so their mismatch moves the frequency like a
       corner does: σ(ln f) is 0.11 at tt and 27 °C in 12 samples, and the nearest boundary lies
       about three sigma from tt.
     - minor
     - None in this issue. Wider sense devices (4 µm) cut σ to 0.059 at 125 °C but raise the
       ff_hot current to about 120 µA and lower the worst margin to 18.5 %.
     - Runs of the ring bench with the kit's mismatch sections, 12 seeds, not committed
     - open
   * - M4
     - The monitor's bias is the TTD's ``ttd_bias``, so a change to that cell moves both blocks,
       and the monitor's start-up fault patches ``ttd/ttd.spice``.
     - minor
     - Accepted: one proven PTAT core and start-up serve both blocks. Both configurations run
       their start-up rows on every change.
     - ``startup`` rows of ``signoff/ttd.toml`` and ``signoff/monitor.toml``
     - closed
   * - M5
     - The monitor's ring runs through most of a 100 µs supply ramp, so one start-up run with
       that ramp takes about 22 minutes at ff, and both ramps at all five corners cost about 63
       CPU-minutes.
     - minor
     - The bench runs the 100 µs ramp at ss_cold in CI, the start-up's design corner, and at
       every corner with ``--at slow=1``. The 10 ns ramp runs at every corner in CI.
     - ``signoff sim signoff/monitor.toml startup --schematic --at slow=1 -j 5`` at commit
       5312fae: every row met at every corner after both ramps (``doc/monitor.rst``)
     - closed on the schematic; CI runs the 100 µs ramp at ss_cold only
   * - M6
     - ngspice's ``reset`` drops the options that the ``option`` command set before it. The
       monitor's start-up bench set Gear once before its loop of ``reset`` and ``tran``, so every
       run used the trapezoidal method, and the 100 µs ramp ended in "timestep too small" in an
       npn13G2 at tt, ff_cold and ff_hot at any step from 1 ns to 3 ns.
     - minor
     - The option is set after each ``reset``. With Gear the 100 µs ramp runs at 3 ns steps at
       every corner, and a run at tt takes about half as long. The TTD's benches
       already set their options after ``reset``.
     - ``startup`` bench of ``signoff/monitor.toml``; the run of row M5
     - closed
