# danlay

danlay is a Tcl library of layout primitives for the IHP SG13G2 process and the receiver-baseband
blocks built from it. The primitives are drawn by Magic Tcl generators. The first blocks are a
tunable current-mode true-time-delay (TTD) cell, after *A Four-Element True-Time-Delay Slice-Based
Receiver Array for FR3 Upper Mid-Band Wireless* (section III-B), and a temperature and process
monitor. This release contains five generators (`danlay::caparray`, `danlay::guardring`,
`danlay::ccpair`, `danlay::mirror` and `danlay::npnarray`) with their smoke cells, the guard-ring
layout check, the TTD sizing script, the TTD cell as a schematic with its bias, testbenches and
topology study, the whole TTD cell as a layout signed off on its extracted netlist, and the
temperature and process monitor as a schematic with its testbenches, corner table and read-out.
The monitor has no layout yet.

## Commands

On a machine with the tools below, these two commands do the whole set-up and run:

| command | what it does |
|---|---|
| `make` | builds every layout and view into `build/` and runs `signoff run` on every configuration |
| `make test` | runs the unit test suites (`tests/all.tcl`) and ends with `N passed, N failed` |

`make all` builds without signing off, `make ttd` redraws only the TTD cells, `make monitor`
stands for the monitor's layout (none yet), `make corner-table` rewrites the monitor's corner
table from `signoff sim` runs, `make check-startup` runs the monitor's start-up bench at tt
against its start-up rows (the command of the fault `startup_removed`), `make check-guard`
proves that each pair inside the TTD cell sits in its guard ring, and `make studies` runs the switch sizing, PMOS
finger and input topology studies. CI runs `.ci/run`, which installs the Debian packages it uses, runs
`make all`, the tests and every `signoff run`, and prints `signoff/pending` and `tests/misses`.

## Sign-off

The project needs the sign-off command `signoff` (version 1.6c here). It runs the kit's KLayout
DRC deck, extracts each layout with Magic, compares it with its netlist in netgen, and simulates
the testbenches on the extracted RC netlist at every corner of the specification. Only a last line
of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, the one list of figures not met yet and parts not built yet.

| configuration | cells | last line now |
|---|---|---|
| `signoff/primitives.toml` | the smoke cells of every generator (`smoke_cap*`, `smoke_guard_*`, `smoke_cc_*`, `smoke_mr_*`, `smoke_npn*`) | `SIGNOFF PASS` |
| `signoff/ttd.toml` | `ttd`, `ttd_capbank`, `ttd_pair_in`, `ttd_pair_casc`, `ttd_pair_src`, `ttd_bias`, `ttd_mirrors` | `SIGNOFF OPEN`: only rows on `signoff/pending` fail |
| `signoff/monitor.toml` | `monitor` (schematic only, with `ttd_bias`) | `SIGNOFF OPEN`: the rows wait for the layout, and the schematic meets every one |
| `signoff/monitor_cross.toml` | `monitor`, with the resistor corners swapped (review case S4) | not run by CI until the monitor has a layout; use `signoff sim signoff/monitor_cross.toml ring --schematic` |

The limits files `signoff/ttd.limits.toml` and `signoff/monitor.limits.toml` are equal copies of
the locked specification.

## Tools

| tool | version used |
|---|---|
| Magic | 8.3.629 |
| KLayout | 0.30.8 |
| ngspice | 45 |
| Netgen | 1.5.321 |
| OpenVAF | OpenVAF-reloaded (not used yet) |
| signoff | 1.6c |
| Tcl, tcllib | 8.6.16, 2.0 |
| PDK | ihp-sg13g2 0.3.0 under `$PDK_ROOT` (`/opt/pdk`) |
| Python with the `klayout` module | `$PYTHON_EXE`, or `python3` where it is not set |

Every ngspice deck outside signoff needs `PDK=ihp-sg13g2` and the kit's `.spiceinit` beside it,
because the machine's default PDK is sky130A. The Makefile and `.ci/run` set both.

## Primitive library

| generator | draws |
|---|---|
| `danlay::caparray` | unit cap_cmim array with dummies and optional switches (below) |
| `danlay::guardring` | closed ptap ring, or ntap ring in n-well, contacted on all four sides |
| `danlay::ccpair` | two matched MOS devices in ABBA or ABBA/BAAB with dummies, wired as a mirror, differential pair, source pair or cascode pair, optionally in a guard ring |
| `danlay::mirror` | ratioed mirror, interdigitated or common-centroid, with dummies and an optional cascode row |
| `danlay::npnarray` | npn13G2 devices 1:N around a central single device, with dummy devices and a substrate ring |

The options, ports and smoke-cell figures of the last four are in `doc/primitives.rst`. The
npn13G2 devices of `danlay::npnarray` are drawn by the kit's KLayout PCell library `SG13_dev`
through `klayout.db` (the script `danlay/pcell.py`, run with `$PYTHON_EXE`) and read into Magic
with `gds readonly true`, so their device layers in the GDS are written by KLayout, not by Magic.
The rppd resistor of `ttd_bias` is drawn the same way from the kit's rppd PCell, because Magic
writes its rppd without the EXTBlock layer (111/0).

## The caparray generator

`danlay::caparray CELL -option value ...` draws N square cap_cmim units in a grid, each drawn by
the kit's Magic device generator, with a ring of dummy units whose plates are both tied to `vss`.
It returns a dict with the cell name, bounding box, port names, unit side and tile pitch. The
tile pitch is the unit side plus 3.28 µm. Every
option and every derived value is checked before anything is drawn, and a bad one stops the
generator with a one-line error. Any line printed by the kit's `gencell` is an error, because the
kit replaces an illegal size by a legal one and only prints a message.

| option | default | range | meaning |
|---|---|---|---|
| `-unit_ff` | 50 | 6.32 to 1351 | unit value, from the model card (1.5 fF/µm² and 0.04 fF/µm) |
| `-side` | 0 | 2 to 30 µm, 10 nm grid | unit side, overrides `-unit_ff` when not 0 |
| `-n` | 1 | 1 to 64 | active units |
| `-cols` | 0 | 0, or 1 to `-n` | columns of active units, 0 for the nearest square; with switches a column holds at most (pitch/2 − 0.9 µm)/0.48 µm rows of gate tracks, a whole number included |
| `-dummies` | 1 | 0 or 1 | ring of dummy units |
| `-switch` | 0 | 0, or 1.2 to 8 µm | width of an NMOS switch under each unit, two fingers on a shared drain; a finger may be at most the tile pitch less 1.645 µm |
| `-common` | `com` | net name | name of the common-plate port |

The common plate is the top plate (TopMetal1), because it lies further from the substrate and is
smaller than the Metal5 bottom plate, so the input node gets the lower parasitic capacitance while
the bottom plate's parasitic only adds to the off-state residue in series with the unit. The top
plates are joined by a TopMetal1 mesh, and every unit gets the same TopMetal1 cover over its plate
margin (a strap to an active neighbour or a stub). A grounded Metal5 line on every tile boundary
keeps the unit plates from coupling to each other, so every unit sees the same surroundings. The
shield is tied to the dummy ring, or to the switch rails in a switched array without dummies. A
passive array without dummies has no `vss` and so no shield.

When `-n` does not fill the last row, the empty tiles hold tied dummy units inside the ring. Without
dummies they hold nothing, because there is no net to tie their plates to.

| port | layer | present | function |
|---|---|---|---|
| `com` (or `-common`) | TopMetal1 | always | common top plate |
| `c0` to `c(N−1)` | Metal5 | without switches | unit bottom plates |
| `b0` to `b(N−1)` | Metal2, bottom edge | with switches | switch gates, high closes the switch |
| `vss` | Metal5 or Metal1 | with dummies or switches | dummies, shield, switch sources and substrate ties |

## TTD capacitor bank

`ttd_capbank` is ten 50 fF thermometer units (5.72 µm side) in two rows of five, inside the dummy
ring, each with a 3 µm switch. It is drawn by `ttd/layout.tcl` and its netlist is
`ttd/ttd_capbank.spice`. The design and its measured steps are in `doc/ttd_capbank.rst`.

| port | direction | function |
|---|---|---|
| `in` | inout | TTD input node, common top plate |
| `b0` to `b9` | input | thermometer code, 0 V or VDD; code k sets `b0` to `b(k−1)` |
| `vss` | supply | ground |

## TTD cell

`ttd` is the tunable current-mode delay cell of `ttd/ttd.spice`, laid out whole by `make ttd`
(134.8 µm × 103.8 µm) and signed off on its extracted RC netlist. A diode-connected NMOS on `in`,
fed by a cascoded PMOS source, sets R_in (245.5 Ω at tt on the extracted cell), and the capacitor
bank on `in` sets the delay. The output device copies the input current to `out`. A PTAT bias on a 1:8 npn13G2 pair
feeds every current. Why the input is NMOS-only rather than the paper's complementary pair is
explained in `doc/ttd_topology.rst`.

| port | direction | function |
|---|---|---|
| `in` | input | signal current, no DC current |
| `out` | output | copy of the input current, into a next stage that holds it at `vcm` through at most 20 Ω |
| `vcm` | output | output level for the next stage (a replica of the input level), a reference that must draw no current |
| `b0` to `b9` | input | thermometer code, 0 V or VDD; code k sets `b0` to `b(k−1)` |
| `vdd`, `vss` | supply | 1.08 V to 1.32 V, ground |

The testbenches are in `ttd/benches/`. Each holds `out` through 20 Ω at `vcm`, low-passed to
1 kHz in the small-signal and ripple benches.

| bench | prints |
|---|---|
| `ac` | `delay_full_ps`, `step_ps`, `step01_ps` to `step10_ps`, `gd_change_pct`, `gain_db`, `rin_ohm`, `c0_ff`, `tune_ps` |
| `vdd` | `delay_change_pct` for VDD from 1.08 V to 1.32 V |
| `op` | `idd_ma` at codes 0 and 10, `iref_ua` |
| `startup` | `iref_ua`, `iref_error_pct`, `settle_us` for VDD ramps of 10 ns and 100 µs from all-zero nodes |
| `ripple` | `spur_rejection_db` with a 50 mV, 100 MHz square on VDD (not listed in `signoff/ttd.toml`: one run on the extracted netlist takes more than 30 minutes) |
| `settle` | `out_error_pct`, `out_ripple_pct`, `pm_error_mv`, `pm_ripple_mv` over the last 100 ns of 1 µs after a 20 µA input step and a supply step, at codes 0 and 10 |
| `temp` | `drift_ratio` against a beta-multiplier bias kept in the bench |
| `level` | `gain_db` with `out` 50 mV below and above `vcm` |

`ttd/studies/headroom.sp`, `ttd/studies/bias_spread.sp` and `ttd/studies/gate_line.sp` are
listed as benches that no row reads. `signoff sim signoff/ttd.toml headroom` prints the V_DS
margins of the signal-path devices, `signoff sim signoff/ttd.toml bias_spread --samples 40` the
bias currents under mismatch, and `signoff sim signoff/ttd.toml gate_line --corner tt` the
operating-point conductances that `ttd/sizing.tcl` takes for its cascode gate-line term.

## TTD central cells

The TTD's matched pairs and its bias are drawn by `ttd/layout.tcl` from the library's generators
and signed off as cells of `signoff/ttd.toml`. Their netlists are subcircuits of `ttd/ttd.spice`,
and the pairs keep the port names of `danlay::ccpair`. `make check-guard` proves that each pair
sits in its ring.

| cell | devices | drawn as | size (µm) |
|---|---|---|---|
| `ttd_pair_in` | M1 80u/0.3u (20 fingers, diode), M2 84u/0.3u (21 fingers) | `ccpair` ABBA, mirror wiring, M2's extra finger at the centre, ptap ring | 37.2 × 7.2 |
| `ttd_pair_casc` | M5, M6 32u/0.5u (8 fingers each) | `ccpair` two rows, cascode wiring, ntap ring | 14.3 × 13.1 |
| `ttd_pair_src` | M7 160u/1u (40 fingers), M8 168u/1u (42 fingers) | `ccpair` two rows, source wiring, one extra finger of M8 at the centre of each row, ntap ring | 66.4 × 13.1 |
| `ttd_mirrors` | M9 to M16 with the cascodes M10c, M11c and M12c, XCPC, and the output-level replica M1r, M7r, M5r | `mirror` rows and kit devices, drawn by `ttd/mirrors_layout.tcl` | 50.1 × 43.4 |
| `ttd_bias` | PTAT core Q1 and Q8a to Q8h with the rppd, core mirror XM1/XM2/XM9, error amplifier XM3 to XM6, tail mirror XM7/XM8/XM11, start-up XM10/XM12 | `npnarray` 1:8, `mirror` and `ccpair` cells, kit devices, and the rppd from the kit's KLayout PCell (`danlay/pcell.py`); drawn by `ttd/bias_layout.tcl` | 64.3 × 56.8 |

Each pair has its own row, the current ratio at equal terminal voltages on the extracted RC
netlist at every corner, at most 0.5 % from its drawn ratio (benches `ttd/benches/pair_in.sp`,
`pair_casc.sp` and `pair_src.sp`). The bias has two, on `ttd/benches/bias.sp`: the PTAT current
in one 24u/4u copy on `pb` between 3 µA and 12 µA, and that current after a start from all-zero
nodes with VDD ramps of 10 ns and 100 µs within 5 % of its operating point.

| row | limit | worst on the extracted cell |
|---|---|---|
| `pair_in_ratio` | at most 0.5 % | 0.026 % (ff_cold) |
| `pair_casc_ratio` | at most 0.5 % | 0.00005 % (ff_cold) |
| `pair_src_ratio` | at most 0.5 % | 0.0064 % (ff_cold) |
| `bias_iref` | 3 µA to 12 µA | 4.50 µA (ss_cold) to 9.24 µA (ff_hot) |
| `bias_startup` | at most 5 % | 0.00005 % (ss_cold) |

The figures are from `signoff run signoff/ttd.toml` at the commit that merged the bias layout
(issue 4). The ratio bench was checked once on the schematic at tt with M2 drawn 88u/0.3u with 22
fingers, where it must read (22/20)/(21/20) − 1 = 4.762 %, and it read 4.7619 %.

## Monitor

`monitor` (netlist `monitor/monitor.spice`) gives ΔVBE of a 1:8 npn13G2 pair between `vbe1`
and `vbe8`, and a ring-oscillator output `ring` whose frequency names the process corner. Its
bias is an instance of `ttd_bias`. `monitor/dvbe_theory.tcl` computes (kT/q)·ln 8 and the
error figures from the dvbe bench's table, and `monitor/readout.tcl` names the corner from ΔVBE
and the ring frequency against `monitor/corner_table.csv`. The design, the measured table and
the slope correction are in `doc/monitor.rst`.

| port | direction | function |
|---|---|---|
| `vbe1`, `vbe8` | output | V_BE of Q1 and of Q8; ΔVBE is `vbe1` − `vbe8`, to be read with no DC load |
| `ring` | output | ring oscillator, 25 MHz to 200 MHz over the corners |
| `vdd`, `vss` | supply | 1.08 V to 1.32 V, ground |

## Documents

| file | contents |
|---|---|
| `doc/primitives.rst` | the guard ring, MOS pair, mirror and npn13G2 array generators, the guard-ring check and the smoke cells |
| `doc/ttd_capbank.rst` | the capacitor bank, its switch sizing and its measured steps |
| `doc/ttd_topology.rst` | the input topology study and the choice of the NMOS-only input |
| `doc/ttd.rst` | the TTD cell as a user guide: ports, floorplan, parasitics and its sign-off table |
| `doc/monitor.rst` | the monitor as a user guide: ports, bias, ΔVBE pair, ring, read-out and its schematic table |
| `monitor/studies/slope.rst` | three attempts at correcting the ΔVBE slope, with their figures |
| `doc/design_review.rst` | the findings of the plan's reviews and what covers each |
| `doc/timing.rst` | wall times of the build, the tests and each sign-off run on two cores |
