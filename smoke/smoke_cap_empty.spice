* Smoke cell: fifteen units in a 4 x 4 grid without dummies
.subckt smoke_cap_empty com c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14
XC0 com c0 cap_cmim w=8.84u l=8.84u
XC1 com c1 cap_cmim w=8.84u l=8.84u
XC2 com c2 cap_cmim w=8.84u l=8.84u
XC3 com c3 cap_cmim w=8.84u l=8.84u
XC4 com c4 cap_cmim w=8.84u l=8.84u
XC5 com c5 cap_cmim w=8.84u l=8.84u
XC6 com c6 cap_cmim w=8.84u l=8.84u
XC7 com c7 cap_cmim w=8.84u l=8.84u
XC8 com c8 cap_cmim w=8.84u l=8.84u
XC9 com c9 cap_cmim w=8.84u l=8.84u
XC10 com c10 cap_cmim w=8.84u l=8.84u
XC11 com c11 cap_cmim w=8.84u l=8.84u
XC12 com c12 cap_cmim w=8.84u l=8.84u
XC13 com c13 cap_cmim w=8.84u l=8.84u
XC14 com c14 cap_cmim w=8.84u l=8.84u
.ends
