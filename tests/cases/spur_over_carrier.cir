Spur case: carrier 2 uA, spur 20 uA at 100 MHz

* output current as the bench reads it
vout out 0 0

* carrier
icarrier 0 out sin(0 2u 10meg)

* spur switched by ripple
.param ripple=0
ispur 0 out sin(0 {ripple*20u} 100meg 0 0 75)
