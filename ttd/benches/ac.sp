TTD small-signal delay, steps, gain and input resistance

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

* Read the bit level from the supply source, because an operating point costs seconds here.
let high = @vdd[dc]
set high = "$&high"

* each code at 10 MHz, in thermometer order
* Plots change with every analysis, so results are carried in shell variables.
foreach code 0 1 2 3 4 5 6 7 8 9 10
  if $code > 0
    let bit = $code - 1
    set bit = "$&bit"
    alter vb$bit dc = $high
  end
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
  let h = i(vout)
  let phase = cph(h)
  let delay = -(phase[2] - phase[0])/(2*pi*0.1e6)*1e12
  let gain = db(h[1])
  echo "gain_db = $&gain"
  set delay$code = "$&delay"
  if $code > 0
    let step = delay - $previous
    echo "step_ps = $&step"
  end
  set previous = "$&delay"

  * input resistance and C_0 at code 0, delay at 1 MHz at code 0
  if $code = 0
    let zin = v(in)
    let rin = mag(zin[1])
    let c0 = imag(1/zin[1])/(2*pi*10e6)*1e15
    echo "rin_ohm = $&rin"
    echo "c0_ff = $&c0"
    * the sweep, again at another gmin if its operating point is not a DC solution
    set done = 0
    foreach gtry 1e-10 3e-11 3e-10
      if $done = 0
        option gmin=$gtry
        ac lin 3 0.995meg 1.005meg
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
    let early = -(phase[2] - phase[0])/(2*pi*0.01e6)*1e12
    set early$code = "$&early"
  end
end

* delay at full code from 1 MHz to 5 MHz, on one grid of 5 kHz
* Every AC sweep solves its own operating point, so the points 1 % apart around 1 MHz, 2 MHz
* and 5 MHz share one sweep. They are points 0 and 2, 199 and 203, and 796 and 806.
* the sweep, again at another gmin if its operating point is not a DC solution
set done = 0
foreach gtry 1e-10 3e-11 3e-10
  if $done = 0
    option gmin=$gtry
    ac lin 807 0.995meg 5.025meg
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
let early = -(phase[2] - phase[0])/(2*pi*0.01e6)*1e12
set early10 = "$&early"
let gd = -(phase[203] - phase[199])/(2*pi*0.02e6)*1e12
set band2 = "$&gd"
let gd = -(phase[806] - phase[796])/(2*pi*0.05e6)*1e12
set band5 = "$&gd"
echo "delay_full_ps = $delay10"

* steps by name for the mismatch rows
let step = $delay1 - $delay0
echo "step01_ps = $&step"
let step = $delay2 - $delay1
echo "step02_ps = $&step"
let step = $delay3 - $delay2
echo "step03_ps = $&step"
let step = $delay4 - $delay3
echo "step04_ps = $&step"
let step = $delay5 - $delay4
echo "step05_ps = $&step"
let step = $delay6 - $delay5
echo "step06_ps = $&step"
let step = $delay7 - $delay6
echo "step07_ps = $&step"
let step = $delay8 - $delay7
echo "step08_ps = $&step"
let step = $delay9 - $delay8
echo "step09_ps = $&step"
let step = $delay10 - $delay9
echo "step10_ps = $&step"
let tune = $early10 - $early0
echo "tune_ps = $&tune"

* delay at full code from 20 MHz to 50 MHz, on one grid of 50 kHz
* The points 1 % apart around 20, 30, 40 and 50 MHz are 0 and 4, 199 and 205, 398 and 406, and
* 597 and 607.
* the sweep, again at another gmin if its operating point is not a DC solution
set done = 0
foreach gtry 1e-10 3e-11 3e-10
  if $done = 0
    option gmin=$gtry
    ac lin 608 19.9meg 50.25meg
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
let gd = -(phase[4] - phase[0])/(2*pi*0.2e6)*1e12
set band20 = "$&gd"
let gd = -(phase[205] - phase[199])/(2*pi*0.3e6)*1e12
set band30 = "$&gd"
let gd = -(phase[406] - phase[398])/(2*pi*0.4e6)*1e12
set band40 = "$&gd"
let gd = -(phase[607] - phase[597])/(2*pi*0.5e6)*1e12
set band50 = "$&gd"

* group delay over the band at full code
* The value at 10 MHz is the full-code delay of the code sweep, at the same operating point.
set least = $early10
set most = $early10
foreach gd $band2 $band5 $delay10 $band20 $band30 $band40 $band50
  let least = min($least, $gd)
  let most = max($most, $gd)
  set least = "$&least"
  set most = "$&most"
end
let change = ($most - $least)/$early10*100
echo "gd_change_pct = $&change"
.endc
.end
