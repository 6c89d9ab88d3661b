TTD cascode pair: M6 to M5 current ratio at equal terminal voltages

xdut pc in out s7 s8 vdd ttd_pair_casc
vdd vdd 0 {vdd}

* sources 0.3 V below vdd, gate line from a 4u/0.5u diode on s7 at M5's finger current
vs7 vdd s7 0.3
vs8 vdd s8 0.3
xref pc pc s7 vdd sg13_lv_pmos w=4u l=0.5u ng=1
iref pc 0 26.9u

* drains at the input level
vin in 0 0.36
vout out 0 0.36

.control
set num_threads=1
op
let ratio = i(vout)/i(vin)
let error = abs(ratio - 1)*100
let current = i(vin)*1e6
echo "m5_ua = $&current"
echo "ratio = $&ratio"
echo "ratio_error_pct = $&error"
.endc
.end
