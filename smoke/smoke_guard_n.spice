* Smoke cell: ntap ring with Metal1 and Metal2 around a PMOS
.subckt smoke_guard_n d g s vdd
XM0 d g s vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends
