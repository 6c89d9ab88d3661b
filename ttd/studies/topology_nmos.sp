Topology study: NMOS-only TTD input

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2 tcelsius=27 rfactor=1
.include ../ttd_capbank.spice

* PTAT bias, 600 ohm core at its resistor corner
.param kbias=2.06
.param iptat={kbias*8.617333e-5*(tcelsius+273.15)*2.0794415/(600*rfactor)}
.param wide=1
.param wsource=24u
.param bias=0 lmirror=2u
.csparam vsupply={vdd}

* source length, lmirror in the mirror bias study
.param lsource={bias == 1 ? lmirror : 1u}

vdd vdd 0 {vdd}
ibias pbias 0 {iptat/4}
xm9 pbias pbias vdd vdd sg13_lv_pmos w={wsource/4} l={lsource} ng=1

* input pair
xm1 in in 0 0 sg13_lv_nmos w=96u l=0.13u ng=8 m={wide}
xm7 in pbias vdd vdd sg13_lv_pmos w={wsource} l={lsource} ng=4

* output copy
xm2 out in 0 0 sg13_lv_nmos w=96u l=0.13u ng=8
xm8 out pbias vdd vdd sg13_lv_pmos w={wsource} l={lsource} ng=4

* level replica at a quarter
xm1r vcm vcm 0 0 sg13_lv_nmos w=24u l=0.13u ng=2
xm7r vcm pbias vdd vdd sg13_lv_pmos w={wsource/4} l={lsource} ng=1

* tuning bank
xbank in b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 0 ttd_capbank
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0
vb6 b6 0 0
vb7 b7 0 0
vb8 b8 0 0
vb9 b9 0 0

* input drive and output held at vcm through 20 ohm
iin 0 in dc 0 ac 1
ehold hold 0 vcm 0 1
vout out sense 0
rload sense hold 20

.control
set num_threads=1
setplot const
let delay = vector(11)
let gain = vector(11)

* bias point at code 0
op
let idd_ma = -i(vdd)*1e3
let level = v(vcm)
let vin = v(in)
let vds2 = v(out)
let margin2 = v(out) - @n.xm2.nsg13_lv_nmos[vdss] - 0.1
let vsd8 = v(vdd) - v(out)
let margin8 = v(vdd) - v(out) - @n.xm8.nsg13_lv_pmos[vdss] - 0.1
let vsd7 = v(vdd) - v(in)
let margin7 = v(vdd) - v(in) - @n.xm7.nsg13_lv_pmos[vdss] - 0.1
echo "idd_ma = $&idd_ma"
echo "vcm_v = $&level"
echo "vin_v = $&vin"
echo "vds2_v = $&vds2"
echo "margin2_v = $&margin2"
echo "vsd8_v = $&vsd8"
echo "margin8_v = $&margin8"
echo "vsd7_v = $&vsd7"
echo "margin7_v = $&margin7"

* input admittance and delay at code 0
ac lin 3 9.95meg 10.05meg
let h = -i(vout)
let omega = 2*pi*real(frequency[1])
let delay[0] = -ph(h[2]/h[0])/(2*pi*real(frequency[2] - frequency[0]))*1e12
let gain[0] = db(h[1])
let y = 1/v(in)[1]
let rin = 1/real(y)
let rabs = abs(1/y)
let c0 = imag(y)/omega*1e15
echo "rin_ohm = $&rin"
echo "rin_abs_ohm = $&rabs"
echo "c0_ff = $&c0"

* turn the bits on one by one
foreach bit 0 1 2 3 4 5 6 7 8 9
  alter vb$bit dc = $&vsupply
  ac lin 3 9.95meg 10.05meg
  let h = -i(vout)
  let delay[$bit + 1] = -ph(h[2]/h[0])/(2*pi*real(frequency[2] - frequency[0]))*1e12
  let gain[$bit + 1] = db(h[1])
end

* code steps
let step = vector(10)
let step[0] = delay[1] - delay[0]
let step[1] = delay[2] - delay[1]
let step[2] = delay[3] - delay[2]
let step[3] = delay[4] - delay[3]
let step[4] = delay[5] - delay[4]
let step[5] = delay[6] - delay[5]
let step[6] = delay[7] - delay[6]
let step[7] = delay[8] - delay[7]
let step[8] = delay[9] - delay[8]
let step[9] = delay[10] - delay[9]
let step_min = vecmin(step)
let step_max = vecmax(step)
let full = delay[10]
let gain0 = gain[0]
let gain10 = gain[10]
let gain_min = vecmin(gain)
echo "delay_full_ps = $&full"
echo "step_min_ps = $&step_min"
echo "step_max_ps = $&step_max"
echo "gain0_db = $&gain0"
echo "gain10_db = $&gain10"
echo "gain_min_db = $&gain_min"

* group delay at full code, central difference over 1 %
ac dec 463 0.995meg 50.3meg
let h = -i(vout)
let last = length(h) - 2
let k = 1
let gd_first = 0
let gd_max = 0
let gd_min = 1
while k <= last
  let gd = -ph(h[k+1]/h[k-1])/(2*pi*real(frequency[k+1] - frequency[k-1]))
  if k = 1
    let gd_first = gd
    let gd_max = gd
    let gd_min = gd
  end
  if gd > gd_max
    let gd_max = gd
  end
  if gd < gd_min
    let gd_min = gd
  end
  let k = k + 1
end
let f_first = real(frequency[1])/1e6
let f_last = real(frequency[last])/1e6
let change = (gd_max - gd_min)/gd_first*100
echo "gd_band_mhz = $&f_first $&f_last"
echo "gd_change_pct = $&change"

* full code with M1 four times wider
alterparam wide=4
reset
alter vb0 dc = $&vsupply
alter vb1 dc = $&vsupply
alter vb2 dc = $&vsupply
alter vb3 dc = $&vsupply
alter vb4 dc = $&vsupply
alter vb5 dc = $&vsupply
alter vb6 dc = $&vsupply
alter vb7 dc = $&vsupply
alter vb8 dc = $&vsupply
alter vb9 dc = $&vsupply
ac lin 3 9.95meg 10.05meg
let h = -i(vout)
let wide_delay = -ph(h[2]/h[0])/(2*pi*real(frequency[2] - frequency[0]))*1e12
echo "delay_full_wide_ps = $&wide_delay"
.endc
.end
