* Snavel tail filter time constant
.include circuits/prescaler.sp

* supply and reference with its source resistance
Vsup vdd 0 {vdd}
Iref 0 iref dc 250u ac 1
Rref iref 0 1meg

* tail at code 2 with its real loads: the pair at its balanced point, the buffer and the prescaler's first stage on VB
Vbit0 b0 0 0
Vbit1 b1 0 {vdd}
Xtail iref s vb b0 b1 0 tail
Xpair vdd vdd vdd vdd s 0 pair
Xbuf vdd vdd outp outn vb vdd 0 buffer
Xload outp outn lq lqb vdd 0 prescaler_front

.control
ac dec 100 1k 10g
let gate = mag(v(xtail.g))
meas ac gdc find gate at=1e3
let level = gdc / sqrt(2)

* find the -3 dB point and print nothing when it is missing
let f3 = -1
meas ac f3 when gate=$&level fall=1
if f3 > 0
  let tau = 1e9 / (2 * pi * f3)
  echo "tau_ns = $&tau"
else
  echo "no -3 dB point found"
end
.endc
.end
