TTD bias currents under mismatch

xdut in out vcm vss vss vss vss vss vss vss vss vss vss vdd vss ttd
vdd vdd 0 {vdd}
vss vss 0 0

* no signal, output held at vcm through 20 ohm
iin 0 in 0
ehold hold 0 vcm 0 1
rhold hold out 20

.control
set num_threads=1
op

* PTAT unit current, PMOS line current and input device current in uA
let unit = abs(@n.xdut.xmir.xm9.nsg13_lv_pmos[ids])*1e6
let line = abs(@n.xdut.xmir.xm12.nsg13_lv_pmos[ids])*1e6
let input = abs(@n.xdut.xin.xm1.nsg13_lv_nmos[ids])*1e6
echo "unit_ua = $&unit"
echo "line_ua = $&line"
echo "input_ua = $&input"
.endc
.end
