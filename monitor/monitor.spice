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

* starving gate lines: a V_BE on vn, and its NMOS current mirrored onto vp
xm3 vn pb vdd vdd sg13_lv_pmos w=24u l=4u ng=6
xq3 vn vn vss vss npn13G2
xm4 vp vn vss vss sg13_lv_nmos w=1u l=1u ng=1
xm5 vp vp vdd vdd sg13_lv_pmos w=3u l=1u ng=1

xring n0 vn vp vdd vss monitor_ring

* output buffer
xb1n r1 n0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xb1p r1 n0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xb2n ring r1 vss vss sg13_lv_nmos w=1u l=0.13u
xb2p ring r1 vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends

* seven current-starved inverters closed in a ring, n0 the tap
.subckt monitor_ring n0 vn vp vdd vss
xs0 n0 n1 vn vp vdd vss monitor_stage
xs1 n1 n2 vn vp vdd vss monitor_stage
xs2 n2 n3 vn vp vdd vss monitor_stage
xs3 n3 n4 vn vp vdd vss monitor_stage
xs4 n4 n5 vn vp vdd vss monitor_stage
xs5 n5 n6 vn vp vdd vss monitor_stage
xs6 n6 n0 vn vp vdd vss monitor_stage
.ends

.subckt monitor_stage a y vn vp vdd vss
xsp sp vp vdd vdd sg13_lv_pmos w=3u l=1u
xp y a sp vdd sg13_lv_pmos w=1u l=0.13u
xn y a sn vss sg13_lv_nmos w=0.5u l=0.13u
xsn sn vn vss vss sg13_lv_nmos w=1u l=1u
.ends
