Reader case: the figure line has no value

vout out 0 0
icarrier 0 out sin(0 20u 10meg)

.control
tran 1n 100n
echo "spur_rejection_db ="
.endc
.end
