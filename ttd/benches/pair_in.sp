TTD input pair: M2 to M1 current ratio at equal drain voltage

xdut in out vss vss ttd_pair_in
vss vss 0 0

* M1 at its operating current, out held at the voltage of in
iin 0 in 215u
eout hold 0 in 0 1
vout hold out 0

.control
set num_threads=1
op
let ratio = i(vout)/215e-6
let error = abs(ratio/(21/20) - 1)*100
echo "ratio = $&ratio"
echo "ratio_error_pct = $&error"
.endc
.end
