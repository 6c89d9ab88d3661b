* Smoke cell: ten switched 50 fF units
.subckt smoke_cap10sw com b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 vss
XC0 com n0 cap_cmim w=5.72u l=5.72u
XM0 n0 b0 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XC1 com n1 cap_cmim w=5.72u l=5.72u
XM1 n1 b1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XC2 com n2 cap_cmim w=5.72u l=5.72u
XM2 n2 b2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XC3 com n3 cap_cmim w=5.72u l=5.72u
XM3 n3 b3 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XC4 com n4 cap_cmim w=5.72u l=5.72u
XM4 n4 b4 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XC5 com n5 cap_cmim w=5.72u l=5.72u
XM5 n5 b5 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XC6 com n6 cap_cmim w=5.72u l=5.72u
XM6 n6 b6 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XC7 com n7 cap_cmim w=5.72u l=5.72u
XM7 n7 b7 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XC8 com n8 cap_cmim w=5.72u l=5.72u
XM8 n8 b8 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XC9 com n9 cap_cmim w=5.72u l=5.72u
XM9 n9 b9 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
.ends
