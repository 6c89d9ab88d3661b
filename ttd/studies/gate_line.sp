TTD conductances around the M5 cascode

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

* the constants of ttd/sizing.tcl (gate_line), in siemens
let gm5 = @n.xdut.xcasc.xm5.nsg13_lv_pmos[gm]
let gmb5 = @n.xdut.xcasc.xm5.nsg13_lv_pmos[gmb]
let gds5 = @n.xdut.xcasc.xm5.nsg13_lv_pmos[gds]
let gds7 = @n.xdut.xsrc.xm7.nsg13_lv_pmos[gds]
let g_pc = @n.xdut.xmir.xm15.nsg13_lv_pmos[gm] + @n.xdut.xmir.xm15.nsg13_lv_pmos[gds] + @n.xdut.xmir.xm16.nsg13_lv_nmos[gds]
echo "gm5 = $&gm5"
echo "gmb5 = $&gmb5"
echo "gds5 = $&gds5"
echo "gds7 = $&gds7"
echo "g_pc = $&g_pc"
.endc
.end
