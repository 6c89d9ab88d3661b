Smoke bench: copy ratios of smoke_mr_bias

* reference diode-connected here at a fixed current, copies held at its drain voltage
vdd vdd 0 {vdd}
iref f0 0 10u
vm0 g f0 0
e1 f1 0 g 0 1
vm1 d1 f1 0
e2 f2 0 g 0 1
vm2 d2 f2 0
xdut g g d1 d2 vdd vdd smoke_mr_bias

.control
op

* every copy carries the reference current
let i0 = i(vm0)
let copy = vector(2)
let copy[0] = i(vm1)/i0
let copy[1] = i(vm2)/i0
let value = i0*1e6
echo "iref_ua = $&value"
let value = copy[0]
echo "ratio = $&value"
let value = copy[1]
echo "ratio = $&value"
let error = vecmax(abs(copy - 1))*100
echo "ratio_error_pct = $&error"
.endc
.end
