* Smoke cell: TTD input pair M1/M2, M2 one finger wider
.subckt smoke_cc_input da db s b
XA da da s b sg13_lv_nmos w=80u l=0.3u ng=20
XB db da s b sg13_lv_nmos w=84u l=0.3u ng=21
.ends
