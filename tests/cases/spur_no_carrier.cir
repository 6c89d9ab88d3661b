Spur case: dead output, spur without carrier

* output current as the bench reads it
vout out 0 0

* spur switched by ripple
.param ripple=0
ispur 0 out sin(0 {ripple*2u} 100meg)
