TTD ripple: output spur from a 100 MHz square on VDD

* set the cell to full code
* The bits have their own sources, so only the cell's supply carries the ripple.
xdut in out vcm b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 vdd vss ttd
vb0 b0 0 {vdd}
vb1 b1 0 {vdd}
vb2 b2 0 {vdd}
vb3 b3 0 {vdd}
vb4 b4 0 {vdd}
vb5 b5 0 {vdd}
vb6 b6 0 {vdd}
vb7 b7 0 {vdd}
vb8 b8 0 {vdd}
vb9 b9 0 {vdd}
vvss vss 0 0

* drive the carrier into in
iin 0 in sin(0 20u 10meg)

* hold out at vcm through 20 ohm
* The next stage's common-mode loop is slow, so out is held at vcm low-passed to 1 kHz
efollow level 0 vcm 0 1
rfilter level filtered 1meg
cfilter filtered 0 159p
ecopy hold 0 filtered 0 1
rload out sense 20
vout sense hold 0

* add the square to the supply when ripple is 1
* The square is symmetric about {vdd} so that the mean supply, and with it the carrier, is the
* same in both runs. Both runs use the same pulse source, which keeps their breakpoints equal.
.param ripple=0
vdd vdd 0 pulse({vdd - ripple*25m} {vdd + ripple*25m} 0 0.5n 0.5n 4.5n 10n)

.control
set num_threads=1

* The FFT pads to a power of two, so the window after 1 us of settling holds exactly 16384
* samples of 1u/16384 (1 us less one step). It is coherent, with bin k at k MHz, and needs
* no taper.
set specwindow=rectangular

* run without ripple
set before = $curplot
tran 61.03515625p 1.99993896484375u 1u 61.03515625p
linearize
let out = i(vout)
fft out
set quiet = $curplot

* stop if the run left no spectrum of its own
strcmp fresh $before $quiet
if $fresh = 0
  echo "spur: the run without ripple failed"
  quit 1
end

* run with ripple
alterparam ripple=1
reset
tran 61.03515625p 1.99993896484375u 1u 61.03515625p
linearize
let out = i(vout)
fft out
set noisy = $curplot

* stop if the run left no spectrum of its own
* A failed run leaves the previous spectrum current, and the difference would then read 300 dB.
strcmp fresh $quiet $noisy
if $fresh = 0
  echo "spur: the run with ripple failed"
  quit 1
end

* compare the largest difference line from 1 MHz to 500 MHz with the 10 MHz carrier
* A floor of 1e-15 of the carrier keeps two identical runs at 300 dB instead of a division by zero.
let quiet = {$quiet}.out
let carrier = mag(quiet[10])
let band = (frequency gt 0.5meg) * (frequency lt 500.5meg)
let spur = vecmax(mag(out - quiet) * band)
let spur_rejection_db = 20*log10(carrier/(spur + 1e-15*carrier))
echo "spur_rejection_db = $&spur_rejection_db"
.endc
.end
