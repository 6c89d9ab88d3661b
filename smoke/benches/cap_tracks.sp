Smoke bench: unit values of smoke_cap_tracks

* one copy with every switch open, one copy for each closed switch
vcom0 com0 0 dc 0.4 ac 1
xdut0 com0 vss vss vss vss vss vss vss vss vss vss smoke_cap_tracks
vcom1 com1 0 dc 0.4 ac 1
xdut1 com1 hi vss vss vss vss vss vss vss vss vss smoke_cap_tracks
vcom2 com2 0 dc 0.4 ac 1
xdut2 com2 vss hi vss vss vss vss vss vss vss vss smoke_cap_tracks
vcom3 com3 0 dc 0.4 ac 1
xdut3 com3 vss vss hi vss vss vss vss vss vss vss smoke_cap_tracks
vcom4 com4 0 dc 0.4 ac 1
xdut4 com4 vss vss vss hi vss vss vss vss vss vss smoke_cap_tracks
vcom5 com5 0 dc 0.4 ac 1
xdut5 com5 vss vss vss vss hi vss vss vss vss vss smoke_cap_tracks
vcom6 com6 0 dc 0.4 ac 1
xdut6 com6 vss vss vss vss vss hi vss vss vss vss smoke_cap_tracks
vcom7 com7 0 dc 0.4 ac 1
xdut7 com7 vss vss vss vss vss vss hi vss vss vss smoke_cap_tracks
vcom8 com8 0 dc 0.4 ac 1
xdut8 com8 vss vss vss vss vss vss vss hi vss vss smoke_cap_tracks
vcom9 com9 0 dc 0.4 ac 1
xdut9 com9 vss vss vss vss vss vss vss vss hi vss smoke_cap_tracks
vhi hi 0 {vdd}
vvss vss 0 0

.control
ac lin 1 10meg 10meg
let scale = 1e15/(2*pi*10e6)

* step that each closed switch adds, in fF
let open = imag(-i(vcom0))*scale
let unit = vector(9)
let unit[0] = imag(-i(vcom1))*scale - open
let unit[1] = imag(-i(vcom2))*scale - open
let unit[2] = imag(-i(vcom3))*scale - open
let unit[3] = imag(-i(vcom4))*scale - open
let unit[4] = imag(-i(vcom5))*scale - open
let unit[5] = imag(-i(vcom6))*scale - open
let unit[6] = imag(-i(vcom7))*scale - open
let unit[7] = imag(-i(vcom8))*scale - open
let unit[8] = imag(-i(vcom9))*scale - open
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

* largest distance from the mean
let average = mean(unit)
let error = vecmax(abs(unit - average))/average*100
echo "unit_error_pct = $&error"
.endc
.end
