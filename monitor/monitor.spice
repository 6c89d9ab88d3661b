* Temperature and process monitor
.subckt monitor vbe1 vbe8 ring vdd vss
xbias vdd vss pb ttd_bias

* dVBE pair, Q1 and the eight outer devices of the 3x3 array on 7 and 8 unit copies of pb
xm1 vbe1 pb vdd vdd sg13_lv_pmos w=28u l=4u ng=7
xm8 vbe8 pb vdd vdd sg13_lv_pmos w=32u l=4u ng=8
xq1 vbe1 vbe1 vss vss npn13G2
xq8a vbe8 vbe8 vss vss npn13G2
xq8b vbe8 vbe8 vss vss npn13G2
xq8c vbe8 vbe8 vss vss npn13G2
xq8d vbe8 vbe8 vss vss npn13G2
xq8e vbe8 vbe8 vss vss npn13G2
xq8f vbe8 vbe8 vss vss npn13G2
xq8g vbe8 vbe8 vss vss npn13G2
xq8h vbe8 vbe8 vss vss npn13G2

* Take V_BE/R off the Q8 branch, about 9 % of it at -40 C and 4 % at 125 C. Q8's share then
* rises with temperature and cancels the extra slope of the model's nf (tnf = 1.5e-4 /K).
xrs vbe8 vss vss rppd w=0.5u l=2400u

* process sense: V_BE on vn split across two short NMOS diodes
* The sense devices are drawn at 0.3 um, where the corners move the NMOS
* threshold about 1.5 times as far as at 2 um. Their drains sit on vn and
* vh, so the sensed current does not see VDD.
xm3 vn pb vdd vdd sg13_lv_pmos w=24u l=4u ng=6
xq3 vn vn vss vss npn13G2
xm4 vn vn vh vss sg13_lv_nmos w=2u l=0.3u
xm5 vh vh vss vss sg13_lv_nmos w=2u l=0.3u

* copy of the stack current, cascoded by V_BE
xm6 vc vh vss vss sg13_lv_nmos w=2u l=0.3u
xm7 vp vn vc vss sg13_lv_nmos w=4u l=0.5u
xm9 vp vp vdd vdd sg13_lv_pmos w=8u l=2u ng=4

* Return the stack current to vn, so Q3 carries the PTAT copy alone and V_BE
* does not fall at the fast corner.
xm10 vn vp vdd vdd sg13_lv_pmos w=8u l=2u ng=4

* ring supply from a PMOS copy
xm11 vr vp vdd vdd sg13_lv_pmos w=10u l=2u ng=5
xring n0 vr vss monitor_ring

* level shifter from the ring swing to VDD, and output buffer
xm12 r1 vp vdd vdd sg13_lv_pmos w=4u l=2u ng=2
xm13 r1 n0 vss vss sg13_lv_nmos w=1u l=0.5u
xb1n r2 r1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xb1p r2 r1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xb2n ring r2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xb2p ring r2 vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends

* seven inverters on the current-fed rail vr, n0 the tap
.subckt monitor_ring n0 vr vss
xs0 n0 n1 vr vss monitor_stage
xs1 n1 n2 vr vss monitor_stage
xs2 n2 n3 vr vss monitor_stage
xs3 n3 n4 vr vss monitor_stage
xs4 n4 n5 vr vss monitor_stage
xs5 n5 n6 vr vss monitor_stage
xs6 n6 n0 vr vss monitor_stage
.ends

.subckt monitor_stage a y vr vss
xp y a vr vr sg13_lv_pmos w=1u l=0.5u
xn y a vss vss sg13_lv_nmos w=0.5u l=0.5u
.ends
