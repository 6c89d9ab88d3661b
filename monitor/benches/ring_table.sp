Monitor ring frequency and dVBE for the corner table

xdut vbe1 vbe8 ring vdd vss monitor
vdd vdd 0 {vdd}
vss vss 0 0

* stop the transient at the seventeenth rising edge of the output
.option autostop
.meas tran stop_s when v(ring)={vdd/2} rise=17

.control
set num_threads=1

* dVBE at the run's temperature
op
let dvbe_mv = (v(vbe1) - v(vbe8))*1000
echo "dvbe_mv = $&dvbe_mv"
let half = v(vdd)/2
set half = "$&half"

* ring frequency over ten periods after the start-up edges
tran 20p 2u
meas tran edge_first when v(ring)=$half rise=6
meas tran edge_last when v(ring)=$half rise=16
let freq_mhz = 10/(edge_last - edge_first)/1e6
echo "freq_mhz = $&freq_mhz"
.endc
.end
