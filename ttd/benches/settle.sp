TTD settling after an input step and a supply step

xdut in out vcm b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 vdd vss ttd
vss vss 0 0

* supply at vdd, or stepped up from 0.9 vdd in 10 ns when supply is 1
* A start from 0 V takes 1.1 us to 6.2 us to bring out and pm within their bands, longer than
* the window, and the startup bench covers it. The supply step starts from a running bias.
.param supply=0 bits=0
vdd vdd 0 dc {vdd} pwl(0 {(1 - 0.1*supply)*vdd} 10n {vdd})

* code 0, or code 10 when bits is 1
vb0 b0 0 {bits*vdd}
vb1 b1 0 {bits*vdd}
vb2 b2 0 {bits*vdd}
vb3 b3 0 {bits*vdd}
vb4 b4 0 {bits*vdd}
vb5 b5 0 {bits*vdd}
vb6 b6 0 {bits*vdd}
vb7 b7 0 {bits*vdd}
vb8 b8 0 {bits*vdd}
vb9 b9 0 {bits*vdd}

* input current stepped by 20 uA in 1 ns, or none under the supply step
iin 0 in dc {(1 - supply)*20u} pwl(0 0 1n {(1 - supply)*20u})

* out held at vcm through 20 ohm
* The 1 Mohm in the copy of vcm lets the operating point at ff_cold converge (doc/design_review.rst,
* L6): with out held on vcm itself, the operating point on the extracted netlist fell back to a
* transient in 10 of 24 cases, and in none of 40 with the 1 Mohm. No current flows in it.
efollow level 0 vcm 0 1
rfilter level filtered 1meg
ehold hold 0 filtered 0 1
rhold hold sense 20
vout sense out 0

* operating-point check of the bench, outside the cell
* Two equal diode branches fed from a copy of vdd through 100 Mohm, one with 159 pF on its diode,
* a time constant of about 0.5 ms. In a DC solution their voltages are equal. When every
* stepping method fails, ngspice takes the end of a short transient from zero instead, and there
* the slow branch lags far behind (doc/design_review.rst, L6). An analysis whose operating point
* lags is run again at another gmin.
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

foreach bits 0 1
  foreach supply 0 1
    alterparam supply = $supply
    alterparam bits = $bits
    reset

    * final values at the full input current and supply, again at another gmin if the operating
    * point is not a DC solution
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
    if $done = 0
      echo "error: code $bits, supply step $supply: no DC operating point at the final values"
    end
    let out_final = i(vout)
    let pm_final = v(xdut.pm)
    set out_final = "$&out_final"
    set pm_final = "$&pm_final"

    * set the dc values to the start of the waveforms
    * The transient's own operating point takes the dc values, not the waveforms at time 0.
    let start = (1 - 0.1*$supply)*v(vdd)
    set start = "$&start"
    alter vdd dc = $start
    alter iin dc = 0

    * run 1 us in steps of 0.2 ns at most, again at another gmin if the operating point at its
    * start is not a DC solution
    * Keep the trapezoidal method, because Gear damps a ringing of a few steps per period. A
    * 480 MHz ringing of 0.62 mV on pm reads 0.49 mV with Gear.
    set done = 0
    foreach gtry 1e-10 3e-11 3e-10
      if $done = 0
        option gmin=$gtry
        tran 0.1n 1u 0 0.2n
        let lag = abs(v(cana)[0] - v(canb)[0])
        let sag = abs(1 - v(canary)[0]/@vdd[dc])
        if lag < 1e-4 & sag < 1e-2
          set done = 1
        else
          echo "no DC operating point at gmin $gtry, the canary lags by $&lag V, its supply is off by $&sag of one"
        end
      end
    end
    if $done = 0
      echo "error: code $bits, supply step $supply: no DC operating point at the start of the step"
    end
    let change = (i(vout)[0] - $out_final)/20u*100
    echo "code $bits, supply step $supply: out starts $&change % of the input step from its final value"

    * worst error and peak-to-peak ripple over the last 100 ns
    let tail = time ge 0.9u
    let out = i(vout)
    let pm = v(xdut.pm)
    let out_error_pct = vecmax(abs(out - $out_final)*tail)/20u*100
    let out_ripple_pct = (vecmax(out - (1 - tail)) - vecmin(out + (1 - tail)))/20u*100
    let pm_error_mv = vecmax(abs(pm - $pm_final)*tail)*1e3
    let pm_ripple_mv = (vecmax(pm - 10*(1 - tail)) - vecmin(pm + 10*(1 - tail)))*1e3
    echo "out_error_pct = $&out_error_pct"
    echo "out_ripple_pct = $&out_ripple_pct"
    echo "pm_error_mv = $&pm_error_mv"
    echo "pm_ripple_mv = $&pm_ripple_mv"
  end
end
.endc
.end
