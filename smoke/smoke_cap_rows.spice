* Smoke cell: three rows of switches under 2 um units
.subckt smoke_cap_rows com b0 b1 b2 vss
XC0 com n0 cap_cmim w=2u l=2u
XC1 com n1 cap_cmim w=2u l=2u
XC2 com n2 cap_cmim w=2u l=2u
XM0 n0 b0 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=2
XM1 n1 b1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=2
XM2 n2 b2 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=2
.ends
