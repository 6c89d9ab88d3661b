PMOS current against finger width

.lib cornerMOSlv.lib mos_ss
.temp -40

* 48 um of L = 4 um PMOS at V_SG = 0.68 V, in one, eight and twelve fingers
vsource s 0 1.08
vgate g 0 0.4
vdrain d 0 0.4
xone d g s s sg13_lv_pmos w=48u l=4u ng=1
xeight d g s s sg13_lv_pmos w=48u l=4u ng=8
xtwelve d g s s sg13_lv_pmos w=48u l=4u ng=12

.control
op
let one = abs(@n.xone.nsg13_lv_pmos[ids])*1e6
let eight = abs(@n.xeight.nsg13_lv_pmos[ids])*1e6
let twelve = abs(@n.xtwelve.nsg13_lv_pmos[ids])*1e6
echo "fingers = 1 current_ua = $&one"
echo "fingers = 8 current_ua = $&eight"
echo "fingers = 12 current_ua = $&twelve"
.endc
.end
