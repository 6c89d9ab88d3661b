Smoke bench: B against A in smoke_cc_source_rows

* A diode-connected at a fixed current, B's drain held at A's drain voltage
vdd vdd 0 {vdd}
iref fa 0 250u
vma da fa 0
edb fb 0 da 0 1
vmb db fb 0
xdut da da db vdd vdd smoke_cc_source_rows

.control
op

* B carries 42/40 of A, from its two extra fingers
let ia = i(vma)
let ib = i(vmb)
let value = ia*1e6
echo "ia_ua = $&value"
let value = ib*1e6
echo "ib_ua = $&value"
let error = abs(ib/ia/(42/40) - 1)*100
echo "current_error_pct = $&error"
.endc
.end
