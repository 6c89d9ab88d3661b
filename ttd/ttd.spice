* TTD cell
.subckt ttd in out vcm b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 vdd vss
xbias vdd vss pb ttd_bias
xmir pb pm pc vcm vdd vss ttd_mirrors

* input device M1, output copy M2, their sources M7 and M8, and cascodes M5 and M6
* The PMOS cascode keeps the drain of M7 off the input node, because its gate-drain
* capacitance times the mirror ratio would otherwise load the input with a pole near 2 MHz.
xin in out vss vss ttd_pair_in
xsrc pm s7 s8 vdd vdd ttd_pair_src
xcasc pc in out s7 s8 vdd ttd_pair_casc

xbank in b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 vss ttd_capbank
.ends

* bias lines of the signal path and the output level
.subckt ttd_mirrors pb pm pc vcm vdd vss

* copy the PTAT current onto the signal-path PMOS line pm
* Both mirrors are wide-swing cascodes, so that every copy sees the drain voltage of
* its reference and the currents do not follow VDD.
xm9 nb pb vdd vdd sg13_lv_pmos w=24u l=4u ng=6
xm10 d10 nb vss vss sg13_lv_nmos w=12u l=2u ng=3
xm10c nb nc d10 vss sg13_lv_nmos w=6u l=0.5u ng=3
xm11 d11 nb vss vss sg13_lv_nmos w=44u l=2u ng=11
xm11c pm nc d11 vss sg13_lv_nmos w=24u l=0.5u ng=12
xm12 s12 pm vdd vdd sg13_lv_pmos w=16u l=1u ng=4
xm12c pm pc s12 vdd sg13_lv_pmos w=3.2u l=0.5u ng=2

* cascode gate lines
xm13 nc pb vdd vdd sg13_lv_pmos w=24u l=4u ng=6
xm14 nc nc vss vss sg13_lv_nmos w=2u l=4u ng=1
xm16 pc nb vss vss sg13_lv_nmos w=12u l=2u ng=3
xm15 pc pc vdd vdd sg13_lv_pmos w=0.7u l=2u ng=1

* Hold pc to vdd with a MOS capacitor, because pc is a 34 kohm line that M5's gate-drain
* capacitance would otherwise drive from the input.
xcpc vdd pc vdd vdd sg13_lv_pmos w=80u l=10u ng=8

* output level for the next stage
xm1r vcm vcm vss vss sg13_lv_nmos w=4u l=0.3u ng=1
xm7r sr pm vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xm5r vcm pc sr vdd sg13_lv_pmos w=1.6u l=0.5u ng=1
.ends

* The three pairs keep the port names of danlay::ccpair, whose cells they are.

* input pair, one finger more on M2 to make up for the diode's own conductance
.subckt ttd_pair_in da db s b
xm1 da da s b sg13_lv_nmos w=80u l=0.3u ng=20
xm2 db da s b sg13_lv_nmos w=84u l=0.3u ng=21
.ends

* source pair, in the same ratio as the input pair
.subckt ttd_pair_src g da db s b
xm7 da g s b sg13_lv_pmos w=160u l=1u ng=40
xm8 db g s b sg13_lv_pmos w=168u l=1u ng=42
.ends

* cascode pair
.subckt ttd_pair_casc g da db sa sb b
xm5 da g sa b sg13_lv_pmos w=32u l=0.5u ng=8
xm6 db g sb b sg13_lv_pmos w=32u l=0.5u ng=8
.ends

* PTAT bias, I = (kT/q) ln 8 / R in each 24u/4u PMOS on pb
.subckt ttd_bias vdd vss pb

* PTAT core, Q8a to Q8h are the eight outer devices of the 3x3 array
XQ1 a a vss vss npn13G2
XQ8a q8 q8 vss vss npn13G2
XQ8b q8 q8 vss vss npn13G2
XQ8c q8 q8 vss vss npn13G2
XQ8d q8 q8 vss vss npn13G2
XQ8e q8 q8 vss vss npn13G2
XQ8f q8 q8 vss vss npn13G2
XQ8g q8 q8 vss vss npn13G2
XQ8h q8 q8 vss vss npn13G2
XR b q8 vss rppd w=1u l=32.9u

* Keep every PMOS finger at 4 um or less. The lv PMOS model loses current on
* wider single fingers (a 48 um finger carries a fraction of its 4 um share).
XM1 a pb vdd vdd sg13_lv_pmos w=24u l=4u ng=6
XM2 b pb vdd vdd sg13_lv_pmos w=24u l=4u ng=6

* error amplifier
XM3 pb a tail vss sg13_lv_nmos w=8u l=4u ng=2
XM4 nd b tail vss sg13_lv_nmos w=8u l=4u ng=2
XM5 nd nd vdd vdd sg13_lv_pmos w=6u l=4u ng=2
XM6 pb nd vdd vdd sg13_lv_pmos w=6u l=4u ng=2

* tail at half the core current
XM9 nt pb vdd vdd sg13_lv_pmos w=24u l=4u ng=6
XM8 nt nt vss vss sg13_lv_nmos w=16u l=2u ng=4
XM7 tail nt vss vss sg13_lv_nmos w=8u l=2u ng=2

* start-up
* Sense the mirrored current on nt, not the voltage on a. At -40 C a leak of
* a few nanoamperes already lifts V_BE of Q1 above an NMOS threshold.
XM10 s vss vdd vdd sg13_lv_pmos w=0.15u l=20u
XM11 s nt vss vss sg13_lv_nmos w=4u l=2u
* Return XM12 to a rather than vss. With the core running its gate is a full
* V_BE below both terminals, so it leaks nothing into pb at ff and 125 C.
XM12 pb s a vss sg13_lv_nmos w=8u l=0.5u ng=2
.ends
