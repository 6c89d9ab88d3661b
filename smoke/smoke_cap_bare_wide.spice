* Smoke cell: fifteen 2.55 um units with 7.23 um switches, no dummies
.subckt smoke_cap_bare_wide com b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 vss
XC0 com n0 cap_cmim w=2.55u l=2.55u
XM0 n0 b0 vss vss sg13_lv_nmos w=7.23u l=0.13u ng=2
XC1 com n1 cap_cmim w=2.55u l=2.55u
XM1 n1 b1 vss vss sg13_lv_nmos w=7.23u l=0.13u ng=2
XC2 com n2 cap_cmim w=2.55u l=2.55u
XM2 n2 b2 vss vss sg13_lv_nmos w=7.23u l=0.13u ng=2
XC3 com n3 cap_cmim w=2.55u l=2.55u
XM3 n3 b3 vss vss sg13_lv_nmos w=7.23u l=0.13u ng=2
XC4 com n4 cap_cmim w=2.55u l=2.55u
XM4 n4 b4 vss vss sg13_lv_nmos w=7.23u l=0.13u ng=2
XC5 com n5 cap_cmim w=2.55u l=2.55u
XM5 n5 b5 vss vss sg13_lv_nmos w=7.23u l=0.13u ng=2
XC6 com n6 cap_cmim w=2.55u l=2.55u
XM6 n6 b6 vss vss sg13_lv_nmos w=7.23u l=0.13u ng=2
XC7 com n7 cap_cmim w=2.55u l=2.55u
XM7 n7 b7 vss vss sg13_lv_nmos w=7.23u l=0.13u ng=2
XC8 com n8 cap_cmim w=2.55u l=2.55u
XM8 n8 b8 vss vss sg13_lv_nmos w=7.23u l=0.13u ng=2
XC9 com n9 cap_cmim w=2.55u l=2.55u
XM9 n9 b9 vss vss sg13_lv_nmos w=7.23u l=0.13u ng=2
XC10 com n10 cap_cmim w=2.55u l=2.55u
XM10 n10 b10 vss vss sg13_lv_nmos w=7.23u l=0.13u ng=2
XC11 com n11 cap_cmim w=2.55u l=2.55u
XM11 n11 b11 vss vss sg13_lv_nmos w=7.23u l=0.13u ng=2
XC12 com n12 cap_cmim w=2.55u l=2.55u
XM12 n12 b12 vss vss sg13_lv_nmos w=7.23u l=0.13u ng=2
XC13 com n13 cap_cmim w=2.55u l=2.55u
XM13 n13 b13 vss vss sg13_lv_nmos w=7.23u l=0.13u ng=2
XC14 com n14 cap_cmim w=2.55u l=2.55u
XM14 n14 b14 vss vss sg13_lv_nmos w=7.23u l=0.13u ng=2
.ends
