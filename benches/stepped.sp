* Snavel start from a supply step for the startup benches
* The deck that includes this file sets vtune, bit0 and bit1.
.include circuits/coil.sp
.include circuits/vco.sp
.include circuits/prescaler.sp

* supply, reference and controls, stepped together
Vsup vdd 0 pwl(0 0 1n {vdd})
Vddp vddp 0 pwl(0 0 1n {vdd})
Iref 0 iref pwl(0 0 1n 250u)
Rref iref 0 1meg
Vtune tune 0 {vtune}
Rtune tune vt 1k
Vbit0 bit0 0 pwl(0 0 1n {bit0*vdd})
Rbit0 bit0 b0 1k
Vbit1 bit1 0 pwl(0 0 1n {bit1*vdd})
Rbit1 bit1 b1 1k

Xdut vdd 0 vt b0 b1 iref outp outn vco
Xload outp outn lq lqb vddp 0 prescaler_front

* 1 mV of imbalance, loop filter precharged
.ic v(xdut.tp)=1m v(xdut.tn)=0 v(vt)={vtune}

* Start the divider's master 10 mV apart, as noise would in silicon
.ic v(xload.m)=0 v(xload.mb)=10m

.option method=gear reltol=1e-4
