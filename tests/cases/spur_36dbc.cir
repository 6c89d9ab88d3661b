Spur case: 36 dB below the carrier at 100 MHz, 6 dB past the limit

* output current as the bench reads it
vout out 0 0

* carrier with harmonics, the same in both runs
icarrier 0 out sin(0 20u 10meg)
isecond 0 out sin(0 2u 20meg 0 0 40)
itenth 0 out sin(0 1u 100meg 0 0 30)

* spur switched by ripple
.param ripple=0
ispur 0 out sin(0 {ripple*20u*pwr(10, -36/20)} 100meg 0 0 75)
