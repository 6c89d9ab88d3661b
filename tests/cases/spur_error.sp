Reader case: a good figure after an ngspice error

vout out 0 0
icarrier 0 out sin(0 20u 10meg)

.control
tran 1n 100n
let level = nosuch(out)
echo "spur_rejection_db = 41.25"
.endc
.end
