Switch study for the TTD capacitor bank

.lib cornerMOSlv.lib mos_ss
.lib cornerCAP.lib cap_typ
.include ../ttd_capbank.spice
.param width=3u
.temp -40

* on resistance at 10 mV across the drain, gate at the low supply
vgate gate 0 1.08
vdrain drain 0 0.01
xon drain gate 0 0 sg13_lv_nmos w={width} l=0.13u ng=2

* drain capacitance of an open switch
voff open 0 dc 0 ac 1
xoff open 0 0 0 sg13_lv_nmos w={width} l=0.13u ng=2

* full-code group delay with a 245 ohm input against ideal switches
iin 0 node dc 0 ac 1
rin node 0 245
xbank node hi hi hi hi hi hi hi hi hi hi 0 ttd_capbank
vhi hi 0 1.08
iref 0 ref dc 0 ac 1
rref ref 0 245
.subckt unit_ideal top
xc top 0 cap_cmim w=5.72u l=5.72u
.ends
x0 ref unit_ideal
x1 ref unit_ideal
x2 ref unit_ideal
x3 ref unit_ideal
x4 ref unit_ideal
x5 ref unit_ideal
x6 ref unit_ideal
x7 ref unit_ideal
x8 ref unit_ideal
x9 ref unit_ideal

.control
foreach size 2u 3u 4u 8u
  alterparam width=$size
  reset
  op
  let ron = 0.01/(-i(vdrain))
  echo "width = $size  ron_ohm = $&ron"
  ac lin 1 10meg 10meg
  let coff = -imag(i(voff))/(2*pi*10e6)*1e15
  echo "width = $size  coff_ff = $&coff"
end

* delay at 10 MHz and change from 1 to 50 MHz, bank against ideal switches
alterparam width=3u
reset
ac lin 3 9.9meg 10.1meg
let delay = -(ph(v(node))[2] - ph(v(node))[0])/(2*pi*0.2meg)*1e12
let delay_ideal = -(ph(v(ref))[2] - ph(v(ref))[0])/(2*pi*0.2meg)*1e12
let difference = (delay - delay_ideal)/delay_ideal*100
echo "delay_ps = $&delay  delay_ideal_ps = $&delay_ideal  difference_pct = $&difference"
ac lin 3 49.5meg 50.5meg
let late = -(ph(v(node))[2] - ph(v(node))[0])/(2*pi*1meg)*1e12
let late_ideal = -(ph(v(ref))[2] - ph(v(ref))[0])/(2*pi*1meg)*1e12
echo "delay_50mhz_ps = $&late  delay_50mhz_ideal_ps = $&late_ideal"
.endc
.end
