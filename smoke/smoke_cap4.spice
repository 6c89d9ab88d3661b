* Smoke cell: four 50 fF units
.subckt smoke_cap4 com c0 c1 c2 c3 vss
XC0 com c0 cap_cmim w=5.72u l=5.72u
XC1 com c1 cap_cmim w=5.72u l=5.72u
XC2 com c2 cap_cmim w=5.72u l=5.72u
XC3 com c3 cap_cmim w=5.72u l=5.72u
.ends
