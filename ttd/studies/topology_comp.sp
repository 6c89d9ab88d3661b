Topology study: complementary TTD input on a regulated rail

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2 tcelsius=27 rfactor=1
.include ../ttd_capbank.spice

* PTAT bias, 600 ohm core at its resistor corner
.param kbias=0.9
.param iptat={kbias*8.617333e-5*(tcelsius+273.15)*2.0794415/(600*rfactor)}
.param ratio=4 lbias=2u
.param bias=0 lmirror=2u
.param fingersn=8 fingersp=12 lpair=0.13u
.param wide=1
.param regulator=2
.param feed=50 lsource=0.5u wshunt=40u wpass=200u ndecouple=7
.csparam vsupply={vdd}

* mirror lengths, all lmirror when one reference feeds every mirror
.param lcopy={bias == 1 ? lmirror : lbias}
.param lfeed={bias == 1 ? lmirror : lsource}

vdd vdd 0 {vdd}
ibiasn vdd nbias {iptat/ratio}
xmb0 nbias nbias 0 0 sg13_lv_nmos w=8u l={lcopy} ng=2
.if (bias == 1)
* copy the NMOS reference into the PMOS diode
xmb1 pbias nbias 0 0 sg13_lv_nmos w=8u l={lcopy} ng=2
.else
ibiasp pbias 0 {iptat/ratio}
.endif
xmb2 pbias pbias vdd vdd sg13_lv_pmos w=8u l={lcopy} m=2
xmb5 pfeed nbias 0 0 sg13_lv_nmos w=8u l={lcopy} ng=2
xmb6 pfeed pfeed vdd vdd sg13_lv_pmos w=8u l={lfeed} m=2

* input pair, PMOS on the rail
xm1 in in 0 0 sg13_lv_nmos w={fingersn*10u} l={lpair} ng={fingersn} m={wide}
xm7 in in vr vdd sg13_lv_pmos w={fingersp*10u} l={lpair} ng={fingersp}

* output copy
xm2 out in 0 0 sg13_lv_nmos w={fingersn*10u} l={lpair} ng={fingersn}
xm8 out in vr vdd sg13_lv_pmos w={fingersp*10u} l={lpair} ng={fingersp}

* NMOS replica at the level node
xm1r vcm vcm 0 0 sg13_lv_nmos w={fingersn*10u/ratio} l={lpair} ng={fingersn/ratio}
xmb3 vcm pbias vdd vdd sg13_lv_pmos w=8u l={lcopy} m=2

* PMOS replica controls the rail, its drain current is held by the sink
xm7r control vcm vr vdd sg13_lv_pmos w={fingersp*10u/ratio} l={lpair} ng={fingersp/ratio}
xmb4 control nbias 0 0 sg13_lv_nmos w=8u l={lcopy} ng=2

.if (regulator == 1)
* series pass device driven by the replica drain
xmpass vr control vdd vdd sg13_lv_pmos w={wpass} l=0.13u ng=20
.else
* shunt follower, rail fed from a PTAT source
xmfeed vr pfeed vdd vdd sg13_lv_pmos w=8u l={lfeed} m={feed}
xmshunt vr control 0 0 sg13_lv_nmos w={wshunt} l=0.13u ng=4
.endif

* rail decoupling
xcdecouple vr 0 cap_cmim w=30u l=30u m={ndecouple}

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

* input drive, rail probe and output held at vcm through 20 ohm
iin 0 in dc 0 ac 1
iprobe 0 vr dc 0 ac 0
ehold hold 0 vcm 0 1
vout out load 0
rload load hold 20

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
let vrail = v(vr)
let dropout = v(vdd) - v(vr)
let vds2 = v(out)
let margin2 = v(out) - @n.xm2.nsg13_lv_nmos[vdss] - 0.1
let vsd8 = v(vr) - v(out)
let margin8 = v(vr) - v(out) - @n.xm8.nsg13_lv_pmos[vdss] - 0.1
let ipair = @n.xm1.nsg13_lv_nmos[ids]*1e6
echo "idd_ma = $&idd_ma"
echo "ipair_ua = $&ipair"
echo "vcm_v = $&level"
echo "vin_v = $&vin"
echo "vr_v = $&vrail"
echo "dropout_v = $&dropout"
echo "vds2_v = $&vds2"
echo "margin2_v = $&margin2"
echo "vsd8_v = $&vsd8"
echo "margin8_v = $&margin8"

* rail impedance with the input source idle
alter iin acmag = 0
alter iprobe acmag = 1
ac lin 50 1meg 50meg
let z = abs(v(vr))
let z1 = z[0]
let z10 = z[9]
let z50 = z[49]
let zpeak = vecmax(z)
echo "zrail_1mhz_ohm = $&z1"
echo "zrail_10mhz_ohm = $&z10"
echo "zrail_50mhz_ohm = $&z50"
echo "zrail_peak_ohm = $&zpeak"
alter iprobe acmag = 0
alter iin acmag = 1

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
