Smoke bench: copy ratio of smoke_mr_cascode

* fixed current into the reference, output held at its drain voltage,
* cascode gate 0.25 V above the reference drain
iref 0 f0 10u
vm0 f0 g 0
e1 f1 0 g 0 1
vm1 f1 d1 0
egc gc lift g 0 1
vlift lift 0 0.25
vs s 0 0
vb b 0 0
xdut g d1 s gc b smoke_mr_cascode

.control
op

* output of 10 units against the 3-unit reference
let i0 = i(vm0)
let i1 = i(vm1)
let value = i0*1e6
echo "iref_ua = $&value"
let copy = i1/i0/(10/3)
echo "ratio = $&copy"
let error = abs(copy - 1)*100
echo "ratio_error_pct = $&error"
.endc
.end
