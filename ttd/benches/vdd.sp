TTD full-code delay against the supply

xdut in out vcm vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vss ttd
vdd vdd 0 {vdd}
vss vss 0 0

* signal current in, output held through 20 ohm
iin 0 in dc 0 ac 1
* The next stage's common-mode loop is slow, so out is held at vcm low-passed to 1 kHz
efollow level 0 vcm 0 1
rfilter level filtered 1meg
cfilter filtered 0 159p
ehold hold 0 filtered 0 1
rhold hold sense 20
vout sense out 0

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

* full-code delay at 10 MHz for each supply
foreach supply 1.08 1.14 1.2 1.26 1.32
  alter vdd dc = $supply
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
  echo "supply $supply V, full-code delay $&delay ps"
  set delay$supply = "$&delay"
  if $supply = 1.08
    set least = "$&delay"
    set most = "$&delay"
  end
  let least = min($least, delay)
  let most = max($most, delay)
  set least = "$&least"
  set most = "$&most"
end
let change = ($most - $least)/$delay1.2*100
echo "delay_change_pct = $&change"
.endc
.end
