* Smoke cell: sixteen 25 fF units
.subckt smoke_cap16 com c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 vss
XC0 com c0 cap_cmim w=4.03u l=4.03u
XC1 com c1 cap_cmim w=4.03u l=4.03u
XC2 com c2 cap_cmim w=4.03u l=4.03u
XC3 com c3 cap_cmim w=4.03u l=4.03u
XC4 com c4 cap_cmim w=4.03u l=4.03u
XC5 com c5 cap_cmim w=4.03u l=4.03u
XC6 com c6 cap_cmim w=4.03u l=4.03u
XC7 com c7 cap_cmim w=4.03u l=4.03u
XC8 com c8 cap_cmim w=4.03u l=4.03u
XC9 com c9 cap_cmim w=4.03u l=4.03u
XC10 com c10 cap_cmim w=4.03u l=4.03u
XC11 com c11 cap_cmim w=4.03u l=4.03u
XC12 com c12 cap_cmim w=4.03u l=4.03u
XC13 com c13 cap_cmim w=4.03u l=4.03u
XC14 com c14 cap_cmim w=4.03u l=4.03u
XC15 com c15 cap_cmim w=4.03u l=4.03u
.ends
