Reader case: the deck prints no figure

vout out 0 0
icarrier 0 out sin(0 20u 10meg)

.control
tran 1n 100n
echo "spur rejection not computed"
.endc
.end
