Monitor start-up from a cold supply

xdut vbe1 vbe8 ring vdd vss monitor
.param ramp=10n low=0 fine=1
* slow=1 runs the 100 us ramp at every corner (signoff sim ... startup --at slow=1), not only at
* ss_cold
.param slow=0
.csparam slow={slow}

* largest step in the 100 us ramp
.param slowstep=3n
.csparam slowstep={slowstep}
vdd vdd 0 dc {vdd} pwl(0 {low} {ramp} {vdd})
vss vss 0 0

* circuit temperature in degrees C
bcelsius celsius 0 v=temper

* Hold one stage low in the reference run's operating point, as the ring bench does. In the
* runs from all-zero nodes the same node starts at zero anyway.
.ic v(xdut.xring.n1)=0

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

* paced part of each run, lead + window
* The ring and dVBE are measured over the window. It must hold three rising edges, and 400 ns
* holds ten at 25 MHz, the ring's slowest corner (ss_cold). The ring settles about ten periods
* after the reference's kick.
set lead = 50n
set lead_ref = 1u
set window = 400n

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

* The 100 us ramp runs at 1.08 V and -40 C (ss_cold), the start-up's design corner, and at every
* corner with slow=1. The ring runs through most of that ramp, and a run at ff takes about 22
* minutes, so CI runs it at ss_cold only. The TTD's start-up bench ramps the same bias in 100 us
* at every corner.
* dVBE settles 7.2 us after the 10 ns ramp at ss_cold and within 1 us at the other corners. A
* dVBE that has not settled by the window voids the run, so the shorter wait cannot pass it.
set ramps = ( 0 10n )
let wait = 3u
let celsius = v(celsius)
if celsius < 0
  if v(vdd) < 1.1
    set ramps = ( 0 10n 100u )
    let wait = 12u
  end
end
if slow > 0
  set ramps = ( 0 10n 100u )
end
set wait = "$&wait"

* ramp 0 is the reference: from the kicked operating point, with VDD dipped by 100 mV and back
* in 10 ns
set ring_ref = 0
foreach ramp $ramps
  if $ramp = 0
    alterparam low = $dip
    alterparam ramp = 10n
    let stop = $lead_ref + $window
  else
    alterparam low = 0
    alterparam ramp = $ramp
    let stop = $ramp + $wait + $lead + $window
  end
  let paced = stop - $lead - $window
  set stop = "$&stop"
  alterparam fine = $&paced
  reset
  save v(vbe1) v(vbe8) v(ring)

  * set the method after reset, which drops options set here
  * Gear and 50 iterations a step. Steps of at most 200 ps in the reference and after the 10 ns
  * ramp, and slowstep (3 ns) in the 100 us ramp.
  option method=gear itl4=50

  if $ramp = 0
    tran 10n $stop 0 200p
  else
    if $ramp = 10n
      tran 10n $stop 0 200p uic
    else
      let stepmax = slowstep
      tran 10n $stop 0 $&stepmax uic
    end
  end

  * give no figure of a run that tran left early
  let ended = vecmax(time)
  if ended < $stop - 1p
    echo "error: the run of the $ramp ramp ended at $&ended s, before $stop s"
    continue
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
    * Where it leaves the band inside the window, the run ends before dVBE settles and its
    * settling time is not known, so the run is void rather than given the run's length.
    let outside = abs(dvbe/$dvbe_op - 1) gt 0.01
    let leaves = vecmax(time*outside)
    if leaves ge begin
      echo "error: dVBE leaves the 1 % band inside the window, after the $ramp ramp"
    else
      let settle = (leaves - $ramp)*1e6
      if settle < 0
        let settle = 0
      end
      echo "settle_us = $&settle"
    end
  end
end
.endc
.end
