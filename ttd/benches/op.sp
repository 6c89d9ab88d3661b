TTD operating point: supply and reference currents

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

* no signal, output held at vcm through 20 ohm
iin 0 in 0
* The 1 Mohm in the copy of vcm lets the operating point at ff_cold converge (doc/design_review.rst,
* L6). No current flows in it at DC.
efollow level 0 vcm 0 1
rfilter level filtered 1meg
ehold hold 0 filtered 0 1
rhold hold out 20

* copy M9 on pb, on a supply of its own so that idd leaves the copy out
* Hold the copy's drain at 0.3 V, because nb is no label of the top cell. nb sits at 0.21 V to
* 0.35 V over the corners, and M9 loses only 0.15 % to 0.3 % of its current per 100 mV of drain.
egate gate 0 xdut.pb 0 1
xcopy drain gate supply supply sg13_lv_pmos w=24u l=4u ng=6
vsupply supply 0 {vdd}
vdrain drain 0 0.3

* operating-point check of the bench, outside the cell
* Two equal diode branches fed from a copy of vdd through 100 Mohm, one with 159 pF on its diode,
* a time constant of about 0.5 ms. In a DC solution their voltages are equal. When every
* stepping method fails, ngspice takes the end of a short transient from zero instead, and there
* the slow branch lags far behind (doc/design_review.rst, L6). An operating point that lags is
* solved again at another gmin.
* The copy of vdd also gives the supply that the point was solved at. After a transient
* fallback ngspice can leave every source scaled down for the analyses that follow, and a point
* whose supply is more than 1 % off the source's value is solved again too
* (doc/design_review.rst, L9).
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

* code 0
* the operating point, again at another gmin if it is not a DC solution
set done = 0
foreach gtry 1e-10 3e-11 3e-10
  if $done = 0
    option gmin=$gtry
    op
    let lag = abs(v(cana) - v(canb))
    let sag = abs(1 - v(canary)/@vdd[dc])
    if lag < 1e-4 & sag < 1e-2
      set done = 1
    else
      echo "no DC operating point at gmin $gtry, the canary lags by $&lag V, its supply is off by $&sag of one"
    end
  end
end
option gmin=1e-10
if $done = 0
  echo "error: no DC operating point at any of three gmin values"
end
let idd = -i(vdd)*1e3
let iref = i(vdrain)*1e6
echo "idd_ma = $&idd"
echo "iref_ua = $&iref"
let high = v(vdd)
set high = "$&high"

* code 10
foreach bit 0 1 2 3 4 5 6 7 8 9
  alter vb$bit dc = $high
end
* the operating point, again at another gmin if it is not a DC solution
set done = 0
foreach gtry 1e-10 3e-11 3e-10
  if $done = 0
    option gmin=$gtry
    op
    let lag = abs(v(cana) - v(canb))
    let sag = abs(1 - v(canary)/@vdd[dc])
    if lag < 1e-4 & sag < 1e-2
      set done = 1
    else
      echo "no DC operating point at gmin $gtry, the canary lags by $&lag V, its supply is off by $&sag of one"
    end
  end
end
option gmin=1e-10
if $done = 0
  echo "error: no DC operating point at any of three gmin values"
end
let idd = -i(vdd)*1e3
echo "idd_ma = $&idd"
.endc
.end
