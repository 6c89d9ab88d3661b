* Smoke cell: TTD source pair M7/M8 in two rows, M8 two fingers wider
.subckt smoke_cc_source_rows g da db s b
XA da g s b sg13_lv_pmos w=160u l=1u ng=40
XB db g s b sg13_lv_pmos w=168u l=1u ng=42
.ends
