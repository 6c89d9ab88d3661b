Spur case: 28 dB down at 90 MHz and 38 dB down at 110 MHz

* output current as the bench reads it
vout out 0 0

* carrier with harmonics, the same in both runs
icarrier 0 out sin(0 20u 10meg)
isecond 0 out sin(0 2u 20meg 0 0 40)
itenth 0 out sin(0 1u 100meg 0 0 30)

* spur switched by ripple
.param ripple=0
ispur1 0 out sin(0 {ripple*20u*pwr(10, -28/20)} 90meg 0 0 0)
ispur2 0 out sin(0 {ripple*20u*pwr(10, -38/20)} 110meg 0 0 0)
