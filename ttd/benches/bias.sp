TTD bias: PTAT current and start-up from a cold supply

xdut vdd vss pb ttd_bias
.param ramp=10n
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vss vss 0 0

* one copy of the unit current, as the core's M9 takes it
xcopy d pb vdd vdd sg13_lv_pmos w=24u l=4u ng=6
vcopy d 0 0.6

.control
set num_threads=1

* operating point
op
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
