TTD bias: PTAT current and start-up from a cold supply

xdut vdd vss pb ttd_bias
.param ramp=10n
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vss vss 0 0

* one copy of the unit current, as the core's M9 takes it
xcopy d pb vdd vdd sg13_lv_pmos w=24u l=4u ng=6
vcopy d 0 0.6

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

.control
set num_threads=1

* operating point, again at another gmin if it is not a DC solution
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
let final = i(vcopy)*1e6
echo "iref_ua = $&final"
set final = "$&final"

* start from all-zero nodes, supply ramped in 10 ns and in 100 us
foreach ramp 10n 100u
  alterparam ramp = $ramp
  reset
  save i(vcopy)
  option method=gear
  if $ramp = 10n
    tran 1n 20u 0 10n uic
  else
    tran 10n 150u 0 100n uic
  end
  let iref = i(vcopy)*1e6
  let last = iref[length(iref) - 1]
  let error = abs(last/$final - 1)*100
  echo "start_error_pct = $&error"
end
.endc
.end
