Monitor supply current with the ring running

xdut vbe1 vbe8 ring vdd vss monitor
vdd vdd 0 {vdd}
vss vss 0 0

* Hold one stage low for the operating point only. An operating point alone
* would leave the ring at its metastable point and its current with it.
.ic v(xdut.xring.n1)=0

* stop the transient at the 31st rising edge of the output
.option autostop
.meas tran stop_s when v(ring)={vdd/2} rise=31

.control
set num_threads=1
tran 0.1n 2.4u

* average over the twenty whole periods between rising edges 10 and 30
let half = v(vdd)[0]/2
let edge_first = 0
let edge_last = 0
meas tran edge_first when v(ring)=$&half rise=10
meas tran edge_last when v(ring)=$&half rise=30
if edge_first <= 0
  echo "error: ring has no 10th rising edge"
end
if edge_last <= edge_first
  echo "error: ring has no 30th rising edge"
end
meas tran supply_mean avg i(vdd) from=$&edge_first to=$&edge_last
let idd_ua = -supply_mean*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
