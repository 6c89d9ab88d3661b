TTD bias start-up from a cold supply

xdut in out vcm vss vss vss vss vss vss vss vss vss vss vdd vss ttd
.param ramp=10n
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vss vss 0 0

* no signal, output held at vcm through 20 ohm
iin 0 in 0
ehold hold 0 vcm 0 1
rhold hold out 20

* copy M9 on pb, on a supply of its own that ramps with vdd
* Hold the copy's drain at 0.3 V, because nb is no label of the top cell. nb sits at 0.21 V to
* 0.35 V over the corners, and M9 loses only 0.15 % to 0.3 % of its current per 100 mV of drain.
* The gate follows pb through a buffer, so the copy adds no load to pb during the start.
egate gate 0 xdut.pb 0 1
xcopy drain gate supply supply sg13_lv_pmos w=24u l=4u ng=6
vsupply supply 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vdrain drain 0 0.3

* operating-point check of the bench, outside the cell
* Two equal diode branches fed from a copy of vdd through 100 Mohm, one with 159 pF on its diode,
* a time constant of about 0.5 ms. In a DC solution they sit at one voltage. When every stepping
* method fails, ngspice takes the end of a short transient from zero instead, and there the slow
* branch lags far behind (doc/design_review.rst, L6). A reference that lags is solved again at
* another gmin.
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

* operating point as the reference, again at another gmin if it is not a DC solution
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
let final = i(vdrain)*1e6
set final = "$&final"

* start from all-zero nodes, supply ramped in 10 ns and in 100 us
foreach ramp 10n 100u
  alterparam ramp = $ramp
  reset
  save i(vdrain)

  * Gear integration, because trapezoidal steps put a false ripple of about 0.6 uA on iref
  option method=gear
  if $ramp = 10n
    tran 1n 20u 0 10n uic
  else
    tran 10n 150u 0 100n uic
  end
  let iref = i(vdrain)*1e6
  let last = iref[length(iref) - 1]
  let error = abs(last/$final - 1)*100
  echo "iref_ua = $&last"
  echo "iref_error_pct = $&error"

  * settling: last time iref leaves the 1 % band, after the ramp
  let outside = abs(iref/$final - 1) gt 0.01
  let times = time*outside
  let settle = (vecmax(times) - $ramp)*1e6
  let settle = max(settle, 0)
  echo "settle_us = $&settle"
end
.endc
.end
