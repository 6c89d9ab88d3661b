Monitor start-up from a cold supply

xdut vbe1 vbe8 ring vdd vss monitor
.param ramp=10n low=0 fine=1
vdd vdd 0 dc {vdd} pwl(0 {low} {ramp} {vdd})
vss vss 0 0

* pace the time step from t = fine on
* ngspice keeps one maximum step for a whole run. A 2 GHz sine on a bench capacitor holds the
* step near 50 ps from t = fine on, so the ring is resolved where it is measured and the 100 us
* ramp stays affordable. The PWL corner sets a breakpoint, because the sine's delay sets none.
vpace pace 0 sin(0 1 2g {fine})
cpace pace 0 1p
vmark mark 0 pwl(0 0 {fine + 1p} 0 {fine + 2p} 1)
cmark mark 0 1p

.control
set num_threads=1

* Gear, steps of at most 200 ps and 50 iterations a step. With 1 ns steps the ring is aliased, and
* at ss_cold, ss_hot and ff_cold the core's turn-on then ends the run with "timestep too small"
* in an npn13G2.
option method=gear itl4=50

* paced part of each run, lead + window
* The ring and dVBE are measured over the window. It must hold three rising edges, and 400 ns
* holds seven at 18.8 MHz, the ring's slowest corner (ss_cold). The times after the ramps cover the slowest start,
* 3.5 us at ss_cold after the 10 ns ramp.
set lead = 50n
set window = 400n
set after_fast = 5u
set after_slow = 1u

* operating point as the reference
op
let dvbe = v(vbe1) - v(vbe8)
set dvbe_op = "$&dvbe"
let half = v(vdd)/2
set half = "$&half"
let dip = v(vdd) - 0.1
set dip = "$&dip"
let dvbe_op_mv = dvbe*1000
echo "dvbe_op_mv = $&dvbe_op_mv"

* ramp 0 is the reference: from the operating point, VDD dipped by 100 mV and back in 10 ns,
* because the ring rests at its balanced point in a DC solution and needs a kick
set ring_ref = 0
foreach ramp 0 10n 100u
  if $ramp = 0
    alterparam low = $dip
    alterparam ramp = 10n
    let stop = $lead + $window
  else
    alterparam low = 0
    alterparam ramp = $ramp
    if $ramp = 10n
      let stop = $ramp + $after_fast + $lead + $window
    else
      let stop = $ramp + $after_slow + $lead + $window
    end
  end
  let paced = stop - $lead - $window
  set stop = "$&stop"
  alterparam fine = $&paced
  reset
  save v(vbe1) v(vbe8) v(ring)

  if $ramp = 0
    tran 20p $stop
  else
    tran 10n $stop 0 200p uic
  end

  * rising crossings of ring through half the supply inside the window
  let begin = $stop - $window
  let level = v(ring) - $half
  let last = length(level) - 1
  let early = level[0, last - 1]
  let late = level[1, last]
  let before = time[0, last - 1]
  let after = time[1, last]
  let rising = (early lt 0)*(late ge 0)*(before ge begin)
  let crossing = before + (after - before)*(0 - early)/(late - early + 1 - rising)
  let edges = mean(rising)*length(rising)
  let first = vecmin(crossing*rising + $stop*(1 - rising))
  let final = vecmax(crossing*rising)

  * frequency of the edges, zero unless they span the window to within two periods at each end
  let frequency = 0
  if edges > 2
    let period = (final - first)/(edges - 1)
    let gap = first - begin
    if $stop - final > gap
      let gap = $stop - final
    end
    if gap < 2*period
      let frequency = 1/period
    end
  end
  let ring_mhz = frequency/1e6

  if $ramp = 0
    set ring_ref = "$&frequency"
    echo "ring_ref_mhz = $&ring_mhz"
  else
    echo "ring_mhz = $&ring_mhz"

    * ring against the reference, 100 % when either does not toggle
    let ring_error = 100
    if $ring_ref > 0
      let ring_error = abs(frequency/$ring_ref - 1)*100
    end
    echo "ring_error_pct = $&ring_error"

    * dVBE averaged over the window, against the operating point
    let dvbe = v(vbe1) - v(vbe8)
    let inside = time ge begin
    let dvbe_end = mean(dvbe*inside)/mean(inside)
    let dvbe_error = abs(dvbe_end/$dvbe_op - 1)*100
    let dvbe_mv = dvbe_end*1000
    echo "dvbe_mv = $&dvbe_mv"
    echo "dvbe_error_pct = $&dvbe_error"

    * settling: last time dVBE leaves the 1 % band, after the ramp
    let outside = abs(dvbe/$dvbe_op - 1) gt 0.01
    let settle = (vecmax(time*outside) - $ramp)*1e6
    if settle < 0
      let settle = 0
    end
    echo "settle_us = $&settle"
  end
end
.endc
.end
