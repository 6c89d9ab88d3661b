Reader case: the netlist names a subcircuit that does not exist

vout out 0 0
xmissing out 0 nosuch

.control
tran 1n 100n
echo "spur_rejection_db = 41.25"
.endc
.end
