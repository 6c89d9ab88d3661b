Monitor ring frequency at the corner supply, 1.08 V and 1.32 V

xdut vbe1 vbe8 ring vdd vss monitor
vdd vdd 0 {vdd}
vss vss 0 0

* Hold one stage low for the operating point only, so the transient starts
* away from the ring's metastable point.
.ic v(xdut.xring.n1)=0

* stop each transient at the 31st rising edge of the output
* The threshold is the corner supply's, which the output crosses at 1.08 V and 1.32 V too.
.option autostop
.meas tran stop_s when v(ring)={vdd/2} rise=31

.control
set num_threads=1

* read the corner supply
op
let level = v(vdd)
set nominal = "$&level"

* A supply equal to the corner's reuses the first run.
set pass = 0
foreach supply $nominal 1.08 1.32
  if $pass > 0 and $supply = $nominal
    set frequency = "$frequency_nominal"
  else
    alter vdd dc = $supply
    tran 0.1n 2.4u

    * Rising edges 10 and 30 bound twenty whole periods, after the bias has
    * recovered from the kick. The run stops at edge 31, and at 2.4 us at the
    * latest, which holds 30 periods down to 12.5 MHz, against 25 MHz at ss_cold.
    let half = $supply/2
    let edge_first = 0
    let edge_middle = 0
    let edge_last = 0
    meas tran edge_first when v(ring)=$&half rise=10
    meas tran edge_middle when v(ring)=$&half rise=20
    meas tran edge_last when v(ring)=$&half rise=30
    if edge_first <= 0
      echo "error: ring has no 10th rising edge at $supply V"
    end
    if edge_last <= edge_first
      echo "error: ring has no 30th rising edge at $supply V"
    end

    * The two halves of the window must agree, or the ring had not settled.
    let halves = abs((edge_middle - edge_first) - (edge_last - edge_middle))
    if halves > 0.005*(edge_last - edge_first)
      echo "error: ring period not settled at $supply V"
    end
    let frequency = 20/(edge_last - edge_first)/1e6
    set frequency = "$&frequency"

    * dVBE over the same window, at the corner supply
    if $pass = 0
      set frequency_nominal = "$frequency"
      let difference = v(vbe1) - v(vbe8)
      meas tran dvbe_mean avg difference from=$&edge_first to=$&edge_last
      let dvbe = dvbe_mean*1000
      set dvbe = "$&dvbe"
    end
  end
  if $pass = 1
    set frequency_low = "$frequency"
  end
  if $pass = 2
    set frequency_high = "$frequency"
  end
  let next = $pass + 1
  set pass = "$&next"
end

echo "freq_mhz = $frequency_nominal"
echo "freq_low_mhz = $frequency_low"
echo "freq_high_mhz = $frequency_high"
echo "dvbe_mv = $dvbe"
.endc
.end
