Design review findings
======================

This table tracks every finding of *Design review of the plan* (R1 to R10 and m1 to m4) and every
case of the second review of the plan, filed as issue 6 (S1 to S4). Both reviews read the plan,
*danlay architecture*, and most cases fall in its sections "Topology at 1.08 V", "Bias",
"Testbenches", "Monitor" and "Budgets". The TTD cell follows *A Four-Element True-Time-Delay
Slice-Based Receiver Array for FR3 Upper Mid-Band Wireless*, section III-B, and the TIA of the
next release follows section III-C of the same paper. Rows B1 and B2 were found while the
capacitor bank was drawn.

The status is given as of issue 2, which built the flow skeleton, ``ttd/sizing.tcl``, the
``danlay::caparray`` generator, three smoke cells in ``signoff/primitives.toml``, the capacitor
bank ``ttd_capbank`` in ``signoff/ttd.toml``, ``.ci/run`` and ``doc/timing.rst``. An open row names
the issue that builds its part. Nothing was simulated for S1 to S4 because none of the parts they
concern exists yet. For those rows the fix column gives the rule that the part must meet, and the
last but one column names the pending row whose reason carries the case until the part exists.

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
     - Topology study table. Own row ``gain_vcm`` at every corner (gain of at least −1 dB with
       ``out`` at ``vcm`` ± 50 mV).
     - open: not built yet (issue 3)
   * - R2
     - The 100 MHz ripple and its products fall on carrier harmonics, which the measurement
       skipped, so the spur figure reads the numerical floor and passes.
     - serious
     - The ripple transient runs with and without the ripple, and the spur is the largest line of
       the difference spectrum relative to the carrier.
     - Spur tests with a spur at 90 MHz, 100 MHz and 110 MHz, and a no-ripple control that must
       read low.
     - open: not built yet (issue 3)
   * - R3
     - An open capacitor strap leaves a plate with no DC path, and ``out`` shorted to ``vdd``
       meets an ideal source. The simulator stops, and the fault counts as not caught.
     - serious
     - ``rshunt=1e12`` is set in ``signoff/ttd.toml``. The 20 Ω hold on ``out`` and the pinning of
       each fault to one row come with the TTD testbenches and layout (issues 3 and 4).
     - ``signoff run signoff/ttd.toml --only faults`` once the layout exists.
     - partly closed
   * - R4
     - In weak inversion g_m does not grow with W, and a wider M1 adds input capacitance, so the
       fourfold M1 can leave the full-code delay far above 100 ps.
     - serious
     - The fault stays on ``delay_full``. The topology study simulates M1 ×4 for each candidate
       and uses the delay to select. M1 is drawn by its own generator call. If no candidate drops
       the delay below 100 ps, the fault is a listed miss with its analysis.
     - Topology study. Fault ``wide_input_device``.
     - open: not built yet (issue 3)
   * - R5
     - Wide input devices bring C_0 to about 1.6 pF, and the 5 % flatness bound then caps R_in at
       about 325 Ω, inside the 340 Ω window, which leaves no margin for the rail impedance.
     - serious
     - ``ttd/sizing.tcl`` takes C_0 as an input and adds the flatness bound to the window at every
       corner. C_0 from the chosen widths and the comparison with the ac bench come with the TTD
       schematic (issue 3).
     - ``tests/sizing.test``. Later the ac bench values ``c0_ff`` and ``tune_ps``.
     - partly closed
   * - R6
     - At ss, −40 °C and 1.08 V the PTAT loop can rest at zero current, and every bench starts
       from an operating point that may land in the on-state.
     - serious
     - A ``startup`` bench runs from all-zero nodes with supply ramps of 10 ns and 100 µs at all
       five corners. The op bench prints ``iref_ua`` and ``vr_v`` with minimum rows. A fault
       removes the start-up device.
     - Own rows ``startup_iref`` and ``startup_time``. Own fault ``no_startup``.
     - open: not built yet (issue 3)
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
       ``doc/timing.rst``. The whole TTD run is timed once the TTD exists.
     - Timed runs with ``taskset -c 0,1`` in ``doc/timing.rst``.
     - partly closed
   * - R9
     - The npn13G2 model has nf = 1.018, so ΔVBE is 2.6 % above (kT/q)·ln N at 27 °C and fails
       a 2 % row. Own pending keys under ``primitives:smoke:`` would collide with a configuration.
     - serious
     - Compare ΔVBE with nf·(kT/q)·ln N within 1.5 %, with nf cited from the model card. Own
       pending rows use prefixes that name no configuration (``smoke:``, ``views:``,
       ``stretch:``, ``next:``).
     - The npn array smoke row.
     - open: not built yet (issue 4)
   * - R10
     - A divider lengthens the ring transient, and an operating point holds an odd ring at its
       metastable point, so ``idd`` with the ring running is wrong.
     - serious
     - Measure the ring's own labelled node over a fixed number of periods. Take the monitor
       current as the mean supply current of a transient over whole periods.
     - Ring and op benches of the monitor.
     - open: not built yet (monitor issue)
   * - m1
     - Magic's device generator silently redraws a finger narrower than 0.15 µm at 0.15 µm, so an
       option passes and LVS fails later.
     - minor
     - ``caparray`` checks every option and derived value and treats any ``gencell`` message as an
       error. The other generators come with issue 4.
     - ``tests/caparray.test``.
     - partly closed
   * - m2
     - The guard-ring fault counts any output containing "guard ring" as a catch, and a selection
       by layer picks up switches that sit in no ring.
     - minor
     - The check selects the pair by instance, prints "guard ring" only on a failed proof, and
       exits with another code on input errors.
     - Tests of ``checks/guard_ring.tcl`` (``make check-guard``). Fault ``guard_ring_deleted``.
     - open: not built yet (issue 4)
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
     - Note on the pending row ``ttd:spec:gain``, until the TTD benches exist.
     - open: not built yet (issue 3)
   * - S2
     - The monitor's internal PTAT core has a zero-current state, and its DC sweep and transients
       can start from the on-state, so a missing or weak start-up circuit passes.
     - serious
     - The monitor gets the TTD's start-up bench, rows and removed-start-up-device fault. From
       all-zero nodes, with both supply ramps and at every corner, ΔVBE must reach its value and
       the ring must run.
     - Note on the pending row ``monitor:spec:dvbe_error``.
     - open: not built yet (monitor issue)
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
     - The ring frequency must depend mainly on MOS speed. Own margin runs pair ss and ff
       transistors with both resistor corners and use the same decision table.
     - Note on the pending row ``stretch:monitor:corner_discrimination``.
     - open: not built yet (monitor issue)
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
