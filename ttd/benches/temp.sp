TTD delay drift against a plain CMOS bias

* the cell at full code
xdut in out vcm vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vss ttd

* the same signal path on a beta multiplier
xbeta vdd vss pbb ttd_bias_beta
xmirb pbb pmb pcb vcmb vdd vss ttd_mirrors
xinb inb outb vss vss ttd_pair_in
xsrcb pmb s7b s8b vdd vdd ttd_pair_src
xcascb pcb inb outb s7b s8b vdd ttd_pair_casc
xbankb inb vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vss ttd_capbank
vdd vdd 0 {vdd}
vss vss 0 0

* signal currents in, outputs held at their vcm through 20 ohm
iin 0 in dc 0 ac 1
* The next stage's common-mode loop is slow, so out is held at vcm low-passed to 1 kHz
efollow level 0 vcm 0 1
rfilter level filtered 1meg
cfilter filtered 0 159p
ehold hold 0 filtered 0 1
rhold hold sense 20
vout sense out 0
iinb 0 inb dc 0 ac 1
efollowb levelb 0 vcmb 0 1
rfilterb levelb filteredb 1meg
cfilterb filteredb 0 159p
eholdb holdb 0 filteredb 0 1
rholdb holdb senseb 20
voutb senseb outb 0

* beta multiplier, K = 4, on the same PMOS unit as the PTAT bias
.subckt ttd_bias_beta vdd vss pb

* beta multiplier, K = 4
XM1 n1 n1 vss vss sg13_lv_nmos w=1u l=2u
XM2 pb n1 r vss sg13_lv_nmos w=4u l=2u
XR r vss vss rppd w=0.5u l=46.25u

* PMOS mirror
XM3 n1 pb vdd vdd sg13_lv_pmos w=24u l=4u ng=6
XM4 pb pb vdd vdd sg13_lv_pmos w=24u l=4u ng=6

* start-up
XM5 s vss vdd vdd sg13_lv_pmos w=0.15u l=20u
XM6 s n1 vss vss sg13_lv_nmos w=1u l=2u
XM7 pb s n1 vss sg13_lv_nmos w=2u l=0.5u
.ends

.control
set num_threads=1

* full-code delay at 10 MHz over temperature
foreach celsius -40 0 27 85 125
  option temp=$celsius
  ac lin 3 9.95meg 10.05meg
  let phase = cph(i(vout))
  let delay = -(phase[2] - phase[0])/(2*pi*0.1e6)*1e12
  let phase = cph(i(voutb))
  let delayb = -(phase[2] - phase[0])/(2*pi*0.1e6)*1e12
  echo "$celsius C: full-code delay $&delay ps, on the beta multiplier $&delayb ps"
  if $celsius = -40
    set least = "$&delay"
    set most = "$&delay"
    set leastb = "$&delayb"
    set mostb = "$&delayb"
  end
  if $celsius = 27
    set room = "$&delay"
    set roomb = "$&delayb"
  end
  let least = min($least, delay)
  let most = max($most, delay)
  let leastb = min($leastb, delayb)
  let mostb = max($mostb, delayb)
  set least = "$&least"
  set most = "$&most"
  set leastb = "$&leastb"
  set mostb = "$&mostb"
end
let drift = ($most - $least)/$room*100
let driftb = ($mostb - $leastb)/$roomb*100
let ratio = drift/driftb
echo "drift_pct = $&drift"
echo "beta_drift_pct = $&driftb"
echo "drift_ratio = $&ratio"
.endc
.end
