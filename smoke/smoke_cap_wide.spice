* Smoke cell: widest switch under a 2 um unit
.subckt smoke_cap_wide com b0 vss
XC0 com n0 cap_cmim w=2u l=2u
XM0 n0 b0 vss vss sg13_lv_nmos w=7.27u l=0.13u ng=2
.ends
