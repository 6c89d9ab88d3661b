* Smoke cell: TTD cascode pair M5/M6
.subckt smoke_cc_cascode g da db sa sb b
XA da g sa b sg13_lv_pmos w=32u l=0.5u ng=8
XB db g sb b sg13_lv_pmos w=32u l=0.5u ng=8
.ends
