TTD source pair: M8 to M7 current ratio at equal drain voltage

xdut pm s7 s8 vdd vdd ttd_pair_src
vdd vdd 0 {vdd}

* gate line from a 4u/1u diode at M7's finger current
xref pm pm vdd vdd sg13_lv_pmos w=4u l=1u ng=1
iref pm 0 5.375u

* both drains 0.3 V below vdd
vs7 vdd s7 0.3
vs8 vdd s8 0.3

.control
set num_threads=1
op
let ratio = i(vs8)/i(vs7)
let error = abs(ratio/(42/40) - 1)*100
let current = -i(vs7)*1e6
echo "m7_ua = $&current"
echo "ratio = $&ratio"
echo "ratio_error_pct = $&error"
.endc
.end
