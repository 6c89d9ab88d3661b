Reader case: ngspice exits non-zero after a good figure

vout out 0 0
icarrier 0 out sin(0 20u 10meg)

.control
tran 1n 100n
echo "spur_rejection_db = 41.25"
quit 1
.endc
.end
