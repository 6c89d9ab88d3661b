* Smoke cell: long 1 um ptap ring with Metal2 around an NMOS
.subckt smoke_guard_long d g s vss
XM0 d g s vss sg13_lv_nmos w=2u l=0.5u ng=1
.ends
