Smoke bench: unit values of smoke_cap4

* common plate driven, unit plates held at ground
vcom com 0 dc 0 ac 1
vc0 c0 0 dc 0
vc1 c1 0 dc 0
vc2 c2 0 dc 0
vc3 c3 0 dc 0
vvss vss 0 0
xdut com c0 c1 c2 c3 vss smoke_cap4

.control
ac lin 1 10meg 10meg
let scale = 1e15/(2*pi*10e6)

* capacitance from the common plate to each unit plate in fF
let unit = vector(4)
let unit[0] = imag(i(vc0))*scale
let unit[1] = imag(i(vc1))*scale
let unit[2] = imag(i(vc2))*scale
let unit[3] = imag(i(vc3))*scale
let value = unit[0]
echo "unit_ff = $&value"
let value = unit[1]
echo "unit_ff = $&value"
let value = unit[2]
echo "unit_ff = $&value"
let value = unit[3]
echo "unit_ff = $&value"

* largest distance from the mean
let average = mean(unit)
let error = vecmax(abs(unit - average))/average*100
echo "unit_error_pct = $&error"
.endc
.end
