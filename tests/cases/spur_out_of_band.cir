Spur case: 40 dB down at 100 MHz, with a larger DC step and 600 MHz line outside the band

* output current as the bench reads it
vout out 0 0

* carrier with harmonics, the same in both runs
icarrier 0 out sin(0 20u 10meg)
isecond 0 out sin(0 2u 20meg 0 0 40)
itenth 0 out sin(0 1u 100meg 0 0 30)

* spur, DC step and 600 MHz line switched by ripple
.param ripple=0
ispur 0 out sin(0 {ripple*20u*pwr(10, -40/20)} 100meg 0 0 75)
istep 0 out dc {ripple*10u}
ihigh 0 out sin(0 {ripple*10u} 600meg)
