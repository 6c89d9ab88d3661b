* Smoke cell: narrowest switch
.subckt smoke_cap_narrow com b0 b1 vss
XC0 com n0 cap_cmim w=5.72u l=5.72u
XC1 com n1 cap_cmim w=5.72u l=5.72u
XM0 n0 b0 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=2
XM1 n1 b1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=2
.ends
