Monitor ring frequency and dVBE for the corner table

xdut vbe1 vbe8 ring vdd vss monitor
vdd vdd 0 {vdd}
vss vss 0 0

* Hold one stage low for the operating point only, as the ring bench does.
.ic v(xdut.xring.n1)=0

* stop the transient at the 31st rising edge of the output
.option autostop
.meas tran stop_s when v(ring)={vdd/2} rise=31

.control
set num_threads=1

* dVBE at the run's temperature
op
let dvbe_mv = (v(vbe1) - v(vbe8))*1000
echo "dvbe_mv = $&dvbe_mv"
let half = v(vdd)/2
set half = "$&half"

* ring frequency over rising edges 10 to 30, the ring bench's window
tran 0.1n 2.4u
meas tran edge_first when v(ring)=$half rise=10
meas tran edge_last when v(ring)=$half rise=30
let freq_mhz = 20/(edge_last - edge_first)/1e6
echo "freq_mhz = $&freq_mhz"
.endc
.end
