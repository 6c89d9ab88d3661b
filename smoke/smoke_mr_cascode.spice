* Smoke cell: cascoded copy M10/M10c and M11/M11c, 3:10
.subckt smoke_mr_cascode g d1 s gc b
X0 n0 g s b sg13_lv_nmos w=12u l=2u ng=3
X0c g gc n0 b sg13_lv_nmos w=12u l=0.5u ng=3
X1 n1 g s b sg13_lv_nmos w=40u l=2u ng=10
X1c d1 gc n1 b sg13_lv_nmos w=40u l=0.5u ng=10
.ends
