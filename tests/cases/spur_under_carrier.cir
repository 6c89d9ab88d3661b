Spur case: carrier 20 uA, spur 2 uA at 100 MHz

* output current as the bench reads it
vout out 0 0

* carrier
icarrier 0 out sin(0 20u 10meg)

* spur switched by ripple
.param ripple=0
ispur 0 out sin(0 {ripple*2u} 100meg 0 0 75)
