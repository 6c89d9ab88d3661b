* Smoke cell: three switched 25 fF units in one row, no dummies
.subckt smoke_cap_bare_row com b0 b1 b2 vss
XC0 com n0 cap_cmim w=4.03u l=4.03u
XM0 n0 b0 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=2
XC1 com n1 cap_cmim w=4.03u l=4.03u
XM1 n1 b1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=2
XC2 com n2 cap_cmim w=4.03u l=4.03u
XM2 n2 b2 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=2
.ends
