* Smoke cell: ptap ring with Metal1 around an NMOS
.subckt smoke_guard_p d g s vss
XM0 d g s vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends
