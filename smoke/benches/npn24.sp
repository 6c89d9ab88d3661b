Smoke bench: dVBE of smoke_npn24 against nf*(kT/q)*ln 24

* 6.4 uA into the single device and into the group of 24, as in a PTAT branch
ic1 0 c1 dc 6.4u
icn 0 cn dc 6.4u
ve e 0 0
vsub sub 0 0
xdut c1 cn e sub smoke_npn24

* circuit temperature in degrees C
bcelsius celsius 0 v=temper

.control
op

* thermal voltage at the circuit temperature
let kelvin = v(celsius) + 273.15
let thermal = 1.380649e-23 * kelvin / 1.602176634e-19

* emission coefficient nf of npn13G2_NX_vbic (tnom = 27 C), from
* libs.tech/ngspice/models/sg13g2_hbt_mod.lib line 76 of the kit
let nf = 1.018
let ideal_mv = nf * thermal * ln(24) * 1000
let dvbe_mv = (v(c1) - v(cn)) * 1000
let error_pct = (dvbe_mv - ideal_mv) / ideal_mv * 100
echo "dvbe_mv = $&dvbe_mv"
echo "ideal_mv = $&ideal_mv"
echo "error_pct = $&error_pct"
.endc
.end
