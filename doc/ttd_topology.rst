TTD input topology
==================

The TTD cell uses the NMOS-only input. M1 is a diode-connected NMOS on ``in``, fed by a cascoded
PMOS current source from ``vdd``, and M2 copies its current to ``out``. The input resistance is
R_in = 1/(g_m1 + g_ds1), and the group delay is R_in·C_Tune as in *A Four-Element True-Time-Delay
Slice-Based Receiver Array for FR3 Upper Mid-Band Wireless*, section III-B, equations (9) and (10).
This departs from the paper's complementary input (R_in ≈ 1/(g_m1 + g_m7), equation 16). The
complementary pair is kept as a studied candidate, and this page gives the figures that decided
between the two.

Candidates
----------

Both candidates were simulated with the decks in ``ttd/studies/``, driven by
``ttd/studies/topology.tcl``. The decks load the real capacitor bank ``ttd_capbank`` and hold
``out`` at the candidate's output level through 20 Ω. Their bias currents come from ideal PTAT
sources, I = k·(kT/q)·ln 8/R, with R = 600 Ω scaled by 1.15 at the wcs corner and by 0.85 at bcs,
and k set so that R_in is close to 245 Ω at tt.

A, complementary
   M1 (NMOS) and M7 (PMOS) are diode-connected on ``in``, and M2 and M8 copy them to ``out``. M7
   and M8 have their sources on an internal rail VR. A shunt flipped-voltage-follower regulator
   holds VR: a PMOS fed from the bias supplies the rail, and the PMOS replica M7r, with its gate
   at ``vcm``, drives an NMOS shunt from VR to ground. The rail has about 9.5 pF of cap_cmim.
   M1 and M2 are 80 µm, M7 and M8 120 µm, all at L = 0.13 µm, and the pair carries about 87 µA
   at tt. A series-pass regulator was tried first and lost regulation at ff_hot, where the pass
   gate would have to rise above VR.

B, NMOS-only
   M1 and M2 are 96 µm at L = 0.13 µm. M7 and M8 are 24 µm PMOS sources at L = 1 µm, and ``vcm``
   is a scaled replica of M1 on its own source. The input and output branches carry about 200 µA
   each at tt.

Figures
-------

The table was made by ``tclsh ttd/studies/topology.tcl`` at commit 3f78770 (folder
``build/topology/run``). R_in is 1/Re(Y_in) at 10 MHz at code 0, and C_0 is Im(Y_in)/ω at the
same point. The margins m2 and m8 are V_DS2 and V_SD8 less (V_DSsat + 0.1 V), with V_DSsat read
from the PSP output ``vdss``. The flatness is the full-code group-delay change from 1 MHz to
50 MHz. The last column is the full-code delay at 10 MHz with M1 four times wider.

.. list-table::
   :header-rows: 1

   * - cand.
     - corner
     - VDD (V)
     - R_in (Ω)
     - C_0 (fF)
     - VDD − VR (V)
     - \|Z_VR\| 1/10/50 MHz (Ω)
     - m2 (V)
     - m8 (V)
     - flatness (%)
     - delay (ps)
     - gain (dB)
     - I_DD (mA)
     - M1 ×4 (ps)
   * - A
     - ss_cold
     - 1.08
     - 280.3
     - 52
     - 0.086
     - 15.2/15.6/23.2
     - 0.274
     - 0.324
     - 1.18
     - 283.3
     - −0.45
     - 0.343
     - 340.3
   * - A
     - ss_cold
     - 1.32
     - 270.8
     - 87
     - 0.298
     - 12.8/13.1/18.9
     - 0.275
     - 0.352
     - 0.70
     - 273.5
     - −0.46
     - 0.423
     - 295.2
   * - A
     - tt
     - 1.2
     - 245.0
     - 114
     - 0.354
     - 11.9/12.1/16.2
     - 0.156
     - 0.229
     - 0.44
     - 238.0
     - −0.59
     - 0.622
     - 260.6
   * - A
     - ff_hot
     - 1.08
     - 208.0
     - 137
     - 0.445
     - 12.3/12.4/14.8
     - 0.014
     - 0.080
     - 0.27
     - 195.0
     - −0.75
     - 0.963
     - 218.9
   * - A
     - ff_hot
     - 1.32
     - 204.9
     - 142
     - 0.656
     - 11.7/11.8/14.0
     - 0.014
     - 0.108
     - 0.23
     - 192.0
     - −0.77
     - 1.015
     - 210.8
   * - B
     - ss_cold
     - 1.08
     - 287.7
     - 249
     - 
     - 
     - 0.289
     - 0.231
     - 0.83
     - 227.8
     - −0.48
     - 0.309
     - 224.7
   * - B
     - ss_cold
     - 1.32
     - 285.1
     - 247
     - 
     - 
     - 0.289
     - 0.471
     - 0.78
     - 225.5
     - −0.47
     - 0.313
     - 223.4
   * - B
     - tt
     - 1.2
     - 245.3
     - 250
     - 
     - 
     - 0.176
     - 0.336
     - 0.59
     - 183.1
     - −0.65
     - 0.462
     - 190.4
   * - B
     - ff_hot
     - 1.08
     - 201.6
     - 265
     - 
     - 
     - 0.040
     - 0.167
     - 0.47
     - 142.9
     - −0.87
     - 0.717
     - 150.2
   * - B
     - ff_hot
     - 1.32
     - 200.3
     - 256
     - 
     - 
     - 0.041
     - 0.406
     - 0.42
     - 141.5
     - −0.85
     - 0.724
     - 150.8

The full-code delay change for VDD from 1.08 V to 1.32 V (limit 5 %) depends on how the bias
currents reach the pair. With ideal sources both candidates pass. With every current copied from
one reference through transistor mirrors of length 1 µm or 2 µm (``-set bias=1 -set lmirror=...``,
folders ``build/topology/mirror_l1u`` and ``build/topology/mirror_l2u``), candidate A fails at
ss_cold.

.. list-table::
   :header-rows: 1

   * - cand.
     - corner
     - ideal sources (%)
     - mirrors, L = 1 µm (%)
     - mirrors, L = 2 µm (%)
   * - A
     - ss_cold
     - 3.52
     - 8.42
     - 7.39
   * - A
     - tt
     - 2.16
     - 5.40
     - 4.02
   * - A
     - ff_hot
     - 1.60
     - 3.78
     - 2.88
   * - B
     - ss_cold
     - 1.01
     - 1.01
     - 0.77
   * - B
     - tt
     - 0.89
     - 0.89
     - 1.27
   * - B
     - ff_hot
     - 0.95
     - 0.95
     - 4.13

In A, the pair current depends exponentially on VR, about 2 % per millivolt at ss_cold, so the
rail sets the supply row through the replica's bias current. That current rises with VDD through
the mirrors' output resistance (57.7 µA to 62.1 µA at ss_cold with 2 µm mirrors). B's 4.13 % at
ff_hot with 2 µm mirrors comes from its sources leaving saturation at fixed widths, not from the
topology. The cell fixes it with wide-swing cascodes.

Choice
------

Candidate A cannot meet the supply row at ss_cold once its bias is built from transistors, and even
with ideal sources it misses its own design targets. Its rail impedance is 11.7 Ω to 23.2 Ω
against the 10 Ω that the plan requires. Its C_0 moves from 52 fF to 142 fF with corner and supply,
because the rail's impedance is inductive, where B's stays between 247 fF and 265 fF. M2 has only
14 mV of headroom at ff_hot, and the regulator loop adds a stability question that no bench
covers. It also draws up to 1.02 mA against 0.72 mA for B. Candidate B meets every
row that the study measures, with the supply change at 1.3 % or less, and needs no rail. B is
therefore the cell's topology.

Neither candidate drops the full-code delay below 100 ps with M1 four times wider (142 ps to
340 ps). With M1's current set by a source, a wider M1 raises g_m1 only as its inversion level
falls, while its capacitance grows four times, so the delay rises. The fault
``wide_input_device`` cannot fail ``spec:delay_full`` with either topology, and it stays on the
pending list with this analysis.

From candidate to cell
----------------------

The cell ``ttd/ttd.spice`` keeps B's topology with four changes, each found with the cell's own
testbenches.

- M1 and M2 are 80 µm and 84 µm at L = 0.3 µm in 4 µm fingers (20 and 21). At L = 0.13 µm the
  diode's own g_ds took 5 % to 10 % of the signal current, so the gain fell to −0.87 dB at
  ff_hot in the study. The extra finger of M2 makes up the g_ds share, and the longer channel halves its
  spread over the corners.
- M7 and M8 are cascoded (M5, M6). Without the cascode, M7's gate-drain capacitance times the
  mirror ratio loaded ``in`` through the high-impedance gate line, which gave a pole-zero doublet
  near 2 MHz. In the first Monte Carlo run of the cell, before the cascode, the full-code group
  delay of one sample fell from 231.8 ps at 1 MHz to 220.9 ps at 10 MHz, a 4.7 % change.
- Every mirror from the PTAT core to M7 and M8 is a wide-swing cascode with its own gate lines
  ``nc`` and ``pc``. In the first schematic sign-off run of the cell, with plain mirrors, the
  full-code delay changed by 5.4 % to 8.0 % over the supply range, because the NMOS mirror's
  copy followed VDD by 8 %.
- Every PMOS finger is 4 µm, because the kit's lv PMOS model carries far too little current in
  one wide finger. At ss and −40 °C, 48 µm of L = 4 µm PMOS at V_SG = 0.68 V carries 11.8 µA in
  one finger, 42.5 µA in eight and 43.3 µA in twelve (``ttd/studies/pmos_finger.sp``, run by
  ``make studies``).

There is no rail in the chosen topology, so the op bench prints no ``vr_v`` and the cell has no
VR rows. The plan's rail rows (S1 of ``doc/design_review.rst``) do not apply.
