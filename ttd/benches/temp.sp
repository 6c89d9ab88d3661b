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

* operating-point check of the bench, outside the cell
* Two equal diode branches fed from a copy of vdd through 100 Mohm, one with 159 pF on its diode,
* a time constant of about 0.5 ms. In a DC solution their currents are equal. When every
* stepping method fails, ngspice takes the end of a short transient from zero instead, and there
* the slow branch lags far behind (doc/design_review.rst, L6). A sweep whose operating point
* lags is run again at another gmin.
* The fast branch also gives the supply that the point was solved at: its current through
* 100 Mohm plus its diode voltage. After a transient fallback ngspice can leave every source
* scaled down for the analyses that follow, and a sweep whose supply is more than 1 % off the
* source's value is run again too (doc/design_review.rst, L9).
ecanary canary 0 vdd 0 1
rcanarya canary cana 100meg
dcanarya cana 0 dcanary
rcanaryb canary canb 100meg
ccanaryb canb 0 159p
dcanaryb canb 0 dcanary
.model dcanary d

* Start the operating-point search with the bias's start-up node s at 10 mV, where it sits
* at every corner while the core runs (5 mV to 18 mV). Without it, gmin and source stepping
* stalled on some operating points at ff_cold (doc/design_review.rst, L8).
.nodeset v(xdut.xbias_s)=0.01

.control
set num_threads=1

* full-code delay at 10 MHz over temperature
foreach celsius -40 0 27 85 125
  option temp=$celsius
  * the sweep, again at another gmin if its operating point is not a DC solution
  set done = 0
  foreach gtry 1e-10 3e-11 3e-10
    if $done = 0
      option gmin=$gtry
      ac lin 3 9.95meg 10.05meg
      let skew = abs(@dcanarya[id] - @dcanaryb[id])/@dcanarya[id]
      let sag = abs(1 - (@dcanarya[id]*100e6 + @dcanarya[vd])/@vdd[dc])
      if skew < 1e-3 & sag < 1e-2
        set done = 1
      else
        echo "no DC operating point at gmin $gtry, the canary currents differ by $&skew of one, its supply by $&sag of one"
      end
    end
  end
  option gmin=1e-10
  if $done = 0
    echo "error: no DC operating point at any of three gmin values"
  end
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
