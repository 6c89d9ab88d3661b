* TTD capacitor bank: ten switched 50 fF units
.subckt ttd_capbank in b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 vss
XC0 in n0 cap_cmim w=5.72u l=5.72u
XC1 in n1 cap_cmim w=5.72u l=5.72u
XC2 in n2 cap_cmim w=5.72u l=5.72u
XC3 in n3 cap_cmim w=5.72u l=5.72u
XC4 in n4 cap_cmim w=5.72u l=5.72u
XC5 in n5 cap_cmim w=5.72u l=5.72u
XC6 in n6 cap_cmim w=5.72u l=5.72u
XC7 in n7 cap_cmim w=5.72u l=5.72u
XC8 in n8 cap_cmim w=5.72u l=5.72u
XC9 in n9 cap_cmim w=5.72u l=5.72u
XM0 n0 b0 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XM1 n1 b1 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XM2 n2 b2 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XM3 n3 b3 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XM4 n4 b4 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XM5 n5 b5 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XM6 n6 b6 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XM7 n7 b7 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XM8 n8 b8 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XM9 n9 b9 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
.ends
