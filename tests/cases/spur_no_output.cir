Spur case: output source under another name

* output current in a source the bench does not read
vload out 0 0

* carrier and spur
icarrier 0 out sin(0 20u 10meg)
.param ripple=0
ispur 0 out sin(0 {ripple*2u} 100meg)
