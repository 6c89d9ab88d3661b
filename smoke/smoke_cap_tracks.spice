* Smoke cell: nine rows of switches in one column, every gate track used
.subckt smoke_cap_tracks com b0 b1 b2 b3 b4 b5 b6 b7 b8 vss
XC0 com n0 cap_cmim w=7.16u l=7.16u
XM0 n0 b0 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=2
XC1 com n1 cap_cmim w=7.16u l=7.16u
XM1 n1 b1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=2
XC2 com n2 cap_cmim w=7.16u l=7.16u
XM2 n2 b2 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=2
XC3 com n3 cap_cmim w=7.16u l=7.16u
XM3 n3 b3 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=2
XC4 com n4 cap_cmim w=7.16u l=7.16u
XM4 n4 b4 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=2
XC5 com n5 cap_cmim w=7.16u l=7.16u
XM5 n5 b5 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=2
XC6 com n6 cap_cmim w=7.16u l=7.16u
XM6 n6 b6 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=2
XC7 com n7 cap_cmim w=7.16u l=7.16u
XM7 n7 b7 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=2
XC8 com n8 cap_cmim w=7.16u l=7.16u
XM8 n8 b8 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=2
.ends
