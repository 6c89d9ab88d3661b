* Smoke cell: bias tail mirror XM8, XM7 and XM11, 4:2:1
.subckt smoke_mr_tail g d1 d2 s b
X0 g g s b sg13_lv_nmos w=16u l=2u ng=4
X1 d1 g s b sg13_lv_nmos w=8u l=2u ng=2
X2 d2 g s b sg13_lv_nmos w=4u l=2u ng=1
.ends
