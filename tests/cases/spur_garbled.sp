Reader case: the figure has a letter in it

vout out 0 0
icarrier 0 out sin(0 20u 10meg)

.control
tran 1n 100n
echo "spur_rejection_db = 4l.25"
.endc
.end
