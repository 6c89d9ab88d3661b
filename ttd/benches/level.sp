TTD gain with the output off its level

xdut in out vcm b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 vdd vss ttd
vdd vdd 0 {vdd}
vss vss 0 0
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0
vb6 b6 0 0
vb7 b7 0 0
vb8 b8 0 0
vb9 b9 0 0

* signal current in, output held 50 mV off vcm through 20 ohm
iin 0 in dc 0 ac 1
* The next stage's common-mode loop is slow, so out is held at vcm low-passed to 1 kHz
efollow level 0 vcm 0 1
rfilter level filtered 1meg
cfilter filtered 0 159p
ehold shifted 0 filtered 0 1
vshift hold shifted 0
rhold hold sense 20
vout sense out 0

.control
set num_threads=1

* Read the bit level from the supply source, because an operating point costs seconds here.
let high = @vdd[dc]
set high = "$&high"

* every code at 10 MHz, output 50 mV below and above vcm
foreach shift -0.05 0.05
  alter vshift dc = $shift
  foreach bit 0 1 2 3 4 5 6 7 8 9
    alter vb$bit dc = 0
  end
  foreach code 0 1 2 3 4 5 6 7 8 9 10
    if $code > 0
      let bit = $code - 1
      set bit = "$&bit"
      alter vb$bit dc = $high
    end
    ac lin 1 10meg 10meg
    let gain = db(i(vout))
    echo "gain_db = $&gain"
  end
end
.endc
.end
