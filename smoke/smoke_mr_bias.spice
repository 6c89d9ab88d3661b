* Smoke cell: PTAT bias copies XM1, XM2 and XM9 on one gate
.subckt smoke_mr_bias g d0 d1 d2 s b
X0 d0 g s b sg13_lv_pmos w=24u l=4u ng=6
X1 d1 g s b sg13_lv_pmos w=24u l=4u ng=6
X2 d2 g s b sg13_lv_pmos w=24u l=4u ng=6
.ends
