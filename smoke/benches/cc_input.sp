Smoke bench: B against A in smoke_cc_input

* A diode-connected at a fixed current, B's drain held at A's drain voltage
iref 0 fa 250u
vma fa da 0
edb fb 0 da 0 1
vmb fb db 0
vs s 0 0
vb b 0 0
xdut da db s b smoke_cc_input

.control
op

* B carries 21/20 of A, from its one extra finger
let ia = i(vma)
let ib = i(vmb)
let ratio = ib/ia
let value = ia*1e6
echo "ia_ua = $&value"
let value = ib*1e6
echo "ib_ua = $&value"
let error = abs(ratio/(21/20) - 1)*100
echo "current_error_pct = $&error"
.endc
.end
