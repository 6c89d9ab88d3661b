Slope study 3: rsil in series with the Q8 array

.subckt slope_rsil vbe1 vbe8 vdd vss
xbias vdd vss pb ttd_bias
xm1 vbe1 pb vdd vdd sg13_lv_pmos w=24u l=4u ng=6
xm8 vbe8 pb vdd vdd sg13_lv_pmos w=24u l=4u ng=6
xq1 vbe1 vbe1 vss vss npn13G2
xq8a q8 q8 vss vss npn13G2
xq8b q8 q8 vss vss npn13G2
xq8c q8 q8 vss vss npn13G2
xq8d q8 q8 vss vss npn13G2
xq8e q8 q8 vss vss npn13G2
xq8f q8 q8 vss vss npn13G2
xq8g q8 q8 vss vss npn13G2
xq8h q8 q8 vss vss npn13G2

* The copy of the PTAT current drops about 4 % of the core's dVBE across
* rsil. Its TC1 exceeds that of rppd by 2.9e-3 /K, so the fraction grows
* with temperature and takes out the tilt of nf.
xrs vbe8 q8 vss rsil w=1u l=47u
.ends

xdut vbe1 vbe8 vdd vss slope_rsil
vdd vdd 0 {vdd}
vss vss 0 0

* circuit temperature in degrees C
bcelsius celsius 0 v=temper

.control
set num_threads=1
let boltzmann = 1.380649e-23
let charge = 1.602176634e-19
let ideal_slope = boltzmann/charge*ln(8)*1000

* dVBE and the supply at the corner's temperature, for VDD of 1.08 V, 1.2 V and 1.32 V
op
let nominal = v(vdd)
set nominal = "$&nominal"
dc vdd 1.08 1.32 0.12
let points = (v(vbe1) - v(vbe8))*1000
let vdd_change_pct = (vecmax(points) - vecmin(points))/points[1]*100
echo "vdd_change_pct = $&vdd_change_pct"

* temperature sweep at the corner's supply
alter vdd dc = $nominal
dc temp -40 125 5
let celsius = v(celsius)
let dvbe = (v(vbe1) - v(vbe8))*1000
let ideal = ideal_slope*(celsius + 273.15)
let error = abs(dvbe/ideal - 1)*100
let error_pct = vecmax(error)
echo "error_pct = $&error_pct"

* least-squares slope against (k/q) ln 8
let slope = (mean(celsius*dvbe) - mean(celsius)*mean(dvbe))/(mean(celsius*celsius) - mean(celsius)^2)
let slope_error_pct = abs(slope/ideal_slope - 1)*100
echo "slope_mv_per_k = $&slope"
echo "slope_error_pct = $&slope_error_pct"

* dVBE table
let index = 0
while index < length(dvbe)
  let point_celsius = celsius[index]
  let point_dvbe = dvbe[index]
  echo "dvbe_table $&point_celsius $&point_dvbe"
  let index = index + 1
end

* every npn13G2 is a diode to vss, so its V_CE is its collector voltage
* Each dc sweep makes a new plot, so the running maximum is kept as a variable.
set vce_max = 0
foreach supply $nominal 1.08 1.32
  alter vdd dc = $supply
  dc temp -40 125 5
  foreach node vbe1 vbe8 xdut.q8 xdut.xbias.a xdut.xbias.q8
    let highest = vecmax(v($node))
    if highest > $vce_max
      set vce_max = "$&highest"
    end
  end
end
echo "vce_max_v = $vce_max"
.endc
.end
