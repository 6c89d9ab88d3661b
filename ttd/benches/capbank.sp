TTD capacitor bank: input capacitance at every thermometer code

* one copy of the bank for each code, input at the replica level
vin0 in0 0 dc 0.4 ac 1
xbank0 in0 vss vss vss vss vss vss vss vss vss vss vss ttd_capbank
vin1 in1 0 dc 0.4 ac 1
xbank1 in1 hi vss vss vss vss vss vss vss vss vss vss ttd_capbank
vin2 in2 0 dc 0.4 ac 1
xbank2 in2 hi hi vss vss vss vss vss vss vss vss vss ttd_capbank
vin3 in3 0 dc 0.4 ac 1
xbank3 in3 hi hi hi vss vss vss vss vss vss vss vss ttd_capbank
vin4 in4 0 dc 0.4 ac 1
xbank4 in4 hi hi hi hi vss vss vss vss vss vss vss ttd_capbank
vin5 in5 0 dc 0.4 ac 1
xbank5 in5 hi hi hi hi hi vss vss vss vss vss vss ttd_capbank
vin6 in6 0 dc 0.4 ac 1
xbank6 in6 hi hi hi hi hi hi vss vss vss vss vss ttd_capbank
vin7 in7 0 dc 0.4 ac 1
xbank7 in7 hi hi hi hi hi hi hi vss vss vss vss ttd_capbank
vin8 in8 0 dc 0.4 ac 1
xbank8 in8 hi hi hi hi hi hi hi hi vss vss vss ttd_capbank
vin9 in9 0 dc 0.4 ac 1
xbank9 in9 hi hi hi hi hi hi hi hi hi vss vss ttd_capbank
vin10 in10 0 dc 0.4 ac 1
xbank10 in10 hi hi hi hi hi hi hi hi hi hi vss ttd_capbank
vhi hi 0 {vdd}
vvss vss 0 0

* unit value from the model card at this corner
.csparam unit_model = {(cap_carea*5.72*5.72 + 40e-18*4*5.72)*1e15}

.control
ac lin 1 10meg 10meg
let scale = 1e15/(2*pi*10e6)

* input capacitance of each code in fF
let cap = vector(11)
let cap[0] = imag(-i(vin0))*scale
let cap[1] = imag(-i(vin1))*scale
let cap[2] = imag(-i(vin2))*scale
let cap[3] = imag(-i(vin3))*scale
let cap[4] = imag(-i(vin4))*scale
let cap[5] = imag(-i(vin5))*scale
let cap[6] = imag(-i(vin6))*scale
let cap[7] = imag(-i(vin7))*scale
let cap[8] = imag(-i(vin8))*scale
let cap[9] = imag(-i(vin9))*scale
let cap[10] = imag(-i(vin10))*scale
let c0 = cap[0]
echo "c0_ff = $&c0"

* ten steps
let step = vector(10)
let step[0] = cap[1] - cap[0]
let step[1] = cap[2] - cap[1]
let step[2] = cap[3] - cap[2]
let step[3] = cap[4] - cap[3]
let step[4] = cap[5] - cap[4]
let step[5] = cap[6] - cap[5]
let step[6] = cap[7] - cap[6]
let step[7] = cap[8] - cap[7]
let step[8] = cap[9] - cap[8]
let step[9] = cap[10] - cap[9]
let value = step[0]
echo "cstep_ff = $&value"
let value = step[1]
echo "cstep_ff = $&value"
let value = step[2]
echo "cstep_ff = $&value"
let value = step[3]
echo "cstep_ff = $&value"
let value = step[4]
echo "cstep_ff = $&value"
let value = step[5]
echo "cstep_ff = $&value"
let value = step[6]
echo "cstep_ff = $&value"
let value = step[7]
echo "cstep_ff = $&value"
let value = step[8]
echo "cstep_ff = $&value"
let value = step[9]
echo "cstep_ff = $&value"

* spread of the steps and the off-state residue
let spread = (vecmax(step) - vecmin(step))/mean(step)*100
echo "cstep_spread_pct = $&spread"
let residue = unit_model - mean(step)
echo "coff_ff = $&residue"
.endc
.end
