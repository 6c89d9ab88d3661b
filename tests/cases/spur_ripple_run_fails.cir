Spur case: the run with ripple cannot be parsed

* output current as the bench reads it
vout out 0 0

* carrier with harmonics, the same in both runs
icarrier 0 out sin(0 20u 10meg)
isecond 0 out sin(0 2u 20meg 0 0 40)
itenth 0 out sin(0 1u 100meg 0 0 30)

* load whose value divides by zero at ripple=1
.param ripple=0
rload out 0 {1/(1 - ripple)}
