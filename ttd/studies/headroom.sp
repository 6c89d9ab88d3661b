TTD headroom of the signal-path devices

xdut in out vcm b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 vdd vss ttd
vdd vdd 0 {vdd}
vss vss 0 0
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0
vb6 b6 0 0
vb7 b7 0 0
vb8 b8 0 0
vb9 b9 0 0

* out held at vcm, then 50 mV below and above it
iin 0 in 0
ehold level 0 vcm 0 1
vshift hold level 0
rhold hold out 20

.control
set num_threads=1

* drain-source voltage less the saturation voltage, least of the three output levels
set xm1 = 1e3
set xm2 = 1e3
set xm5 = 1e3
set xm6 = 1e3
set xm7 = 1e3
set xm8 = 1e3
set xm11 = 1e3
set xm11c = 1e3
set xm12 = 1e3
foreach shift 0 -0.05 0.05
  alter vshift dc = $shift
  op
  let margin = abs(@n.xdut.xin.xm1.nsg13_lv_nmos[vds]) - abs(@n.xdut.xin.xm1.nsg13_lv_nmos[vdss])
  let least = min($xm1, margin)
  set xm1 = "$&least"
  let margin = abs(@n.xdut.xin.xm2.nsg13_lv_nmos[vds]) - abs(@n.xdut.xin.xm2.nsg13_lv_nmos[vdss])
  let least = min($xm2, margin)
  set xm2 = "$&least"
  let margin = abs(@n.xdut.xcasc.xm5.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcasc.xm5.nsg13_lv_pmos[vdss])
  let least = min($xm5, margin)
  set xm5 = "$&least"
  let margin = abs(@n.xdut.xcasc.xm6.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcasc.xm6.nsg13_lv_pmos[vdss])
  let least = min($xm6, margin)
  set xm6 = "$&least"
  let margin = abs(@n.xdut.xsrc.xm7.nsg13_lv_pmos[vds]) - abs(@n.xdut.xsrc.xm7.nsg13_lv_pmos[vdss])
  let least = min($xm7, margin)
  set xm7 = "$&least"
  let margin = abs(@n.xdut.xsrc.xm8.nsg13_lv_pmos[vds]) - abs(@n.xdut.xsrc.xm8.nsg13_lv_pmos[vdss])
  let least = min($xm8, margin)
  set xm8 = "$&least"
  let margin = abs(@n.xdut.xmir.xm11.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmir.xm11.nsg13_lv_nmos[vdss])
  let least = min($xm11, margin)
  set xm11 = "$&least"
  let margin = abs(@n.xdut.xmir.xm11c.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmir.xm11c.nsg13_lv_nmos[vdss])
  let least = min($xm11c, margin)
  set xm11c = "$&least"
  let margin = abs(@n.xdut.xmir.xm12.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmir.xm12.nsg13_lv_pmos[vdss])
  let least = min($xm12, margin)
  set xm12 = "$&least"
end
echo "margin_xm1_v = $xm1"
echo "margin_xm2_v = $xm2"
echo "margin_xm5_v = $xm5"
echo "margin_xm6_v = $xm6"
echo "margin_xm7_v = $xm7"
echo "margin_xm8_v = $xm8"
echo "margin_xm11_v = $xm11"
echo "margin_xm11c_v = $xm11c"
echo "margin_xm12_v = $xm12"
.endc
.end
