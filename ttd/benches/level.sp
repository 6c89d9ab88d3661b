TTD gain with the output off its level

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

* signal current in, output held 50 mV off vcm through 20 ohm
iin 0 in dc 0 ac 1
* The next stage's common-mode loop is slow, so out is held at vcm low-passed to 1 kHz
efollow level 0 vcm 0 1
rfilter level filtered 1meg
cfilter filtered 0 159p
ehold shifted 0 filtered 0 1
vshift hold shifted 0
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

* every code at 10 MHz, output 50 mV below and above vcm
foreach shift -0.05 0.05
  alter vshift dc = $shift
  foreach bit 0 1 2 3 4 5 6 7 8 9
    alter vb$bit dc = 0
  end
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
        ac lin 1 10meg 10meg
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
    let gain = db(i(vout))
    echo "gain_db = $&gain"
  end
end
.endc
.end
