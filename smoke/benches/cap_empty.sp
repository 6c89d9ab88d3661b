Smoke bench: unit values of smoke_cap_empty

* common plate driven, unit plates held at ground
vcom com 0 dc 0 ac 1
vc0 c0 0 dc 0
vc1 c1 0 dc 0
vc2 c2 0 dc 0
vc3 c3 0 dc 0
vc4 c4 0 dc 0
vc5 c5 0 dc 0
vc6 c6 0 dc 0
vc7 c7 0 dc 0
vc8 c8 0 dc 0
vc9 c9 0 dc 0
vc10 c10 0 dc 0
vc11 c11 0 dc 0
vc12 c12 0 dc 0
vc13 c13 0 dc 0
vc14 c14 0 dc 0
xdut com c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 smoke_cap_empty

.control
ac lin 1 10meg 10meg
let scale = 1e15/(2*pi*10e6)

* capacitance from the common plate to each unit plate in fF
let unit = vector(15)
let unit[0] = imag(i(vc0))*scale
let unit[1] = imag(i(vc1))*scale
let unit[2] = imag(i(vc2))*scale
let unit[3] = imag(i(vc3))*scale
let unit[4] = imag(i(vc4))*scale
let unit[5] = imag(i(vc5))*scale
let unit[6] = imag(i(vc6))*scale
let unit[7] = imag(i(vc7))*scale
let unit[8] = imag(i(vc8))*scale
let unit[9] = imag(i(vc9))*scale
let unit[10] = imag(i(vc10))*scale
let unit[11] = imag(i(vc11))*scale
let unit[12] = imag(i(vc12))*scale
let unit[13] = imag(i(vc13))*scale
let unit[14] = imag(i(vc14))*scale
let value = unit[0]
echo "unit_ff = $&value"
let value = unit[1]
echo "unit_ff = $&value"
let value = unit[2]
echo "unit_ff = $&value"
let value = unit[3]
echo "unit_ff = $&value"
let value = unit[4]
echo "unit_ff = $&value"
let value = unit[5]
echo "unit_ff = $&value"
let value = unit[6]
echo "unit_ff = $&value"
let value = unit[7]
echo "unit_ff = $&value"
let value = unit[8]
echo "unit_ff = $&value"
let value = unit[9]
echo "unit_ff = $&value"
let value = unit[10]
echo "unit_ff = $&value"
let value = unit[11]
echo "unit_ff = $&value"
let value = unit[12]
echo "unit_ff = $&value"
let value = unit[13]
echo "unit_ff = $&value"
let value = unit[14]
echo "unit_ff = $&value"

* largest distance from the mean
let average = mean(unit)
let error = vecmax(abs(unit - average))/average*100
echo "unit_error_pct = $&error"
.endc
.end
