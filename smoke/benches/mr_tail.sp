Smoke bench: copy ratios of smoke_mr_tail

* fixed current into the diode reference, outputs held at its drain voltage
iref 0 f0 20u
vm0 f0 g 0
e1 f1 0 g 0 1
vm1 f1 d1 0
e2 f2 0 g 0 1
vm2 f2 d2 0
vs s 0 0
vb b 0 0
xdut g d1 d2 s b smoke_mr_tail

.control
op

* outputs of 2 and 1 units against the 4-unit reference
let i0 = i(vm0)
let copy = vector(2)
let copy[0] = i(vm1)/i0/(2/4)
let copy[1] = i(vm2)/i0/(1/4)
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
