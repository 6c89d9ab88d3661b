TTD full-code delay against the supply

xdut in out vcm vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vss ttd
vdd vdd 0 {vdd}
vss vss 0 0

* signal current in, output held through 20 ohm
iin 0 in dc 0 ac 1
* The next stage's common-mode loop is slow, so out is held at vcm low-passed to 1 kHz
efollow level 0 vcm 0 1
rfilter level filtered 1meg
cfilter filtered 0 159p
ehold hold 0 filtered 0 1
rhold hold sense 20
vout sense out 0

.control
set num_threads=1

* full-code delay at 10 MHz for each supply
foreach supply 1.08 1.14 1.2 1.26 1.32
  alter vdd dc = $supply
  ac lin 3 9.95meg 10.05meg
  let phase = cph(i(vout))
  let delay = -(phase[2] - phase[0])/(2*pi*0.1e6)*1e12
  echo "supply $supply V, full-code delay $&delay ps"
  set delay$supply = "$&delay"
  if $supply = 1.08
    set least = "$&delay"
    set most = "$&delay"
  end
  let least = min($least, delay)
  let most = max($most, delay)
  set least = "$&least"
  set most = "$&most"
end
let change = ($most - $least)/$delay1.2*100
echo "delay_change_pct = $&change"
.endc
.end
