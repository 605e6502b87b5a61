* Snavel powered start for the tuning, swing, pn and tc benches
* The deck that includes this file sets vtune, bit0 and bit1.
.include circuits/coil.sp
.include circuits/vco.sp
.include circuits/prescaler.sp

* supply, reference and controls at their final values
Vsup vdd 0 {vdd}
Vddp vddp 0 {vdd}
Iref 0 iref 250u
Rref iref 0 1meg
Vtune tune 0 {vtune}
Rtune tune vt 1k
Vbit0 bit0 0 {bit0*vdd}
Rbit0 bit0 b0 1k
Vbit1 bit1 0 {bit1*vdd}
Rbit1 bit1 b1 1k

Xdut vdd 0 vt b0 b1 iref outp outn vco
Xload outp outn lq lqb vddp 0 prescaler_front

* Hold the tank 50 mV apart while the operating point is found. The coil then carries 16 mA,
* which rings the tank near its full swing when released.
.ic v(xdut.tp)={vdd+0.025} v(xdut.tn)={vdd-0.025}

* Start the divider's master apart, as noise would in silicon, since the simulated latch can sit balanced
.ic v(xload.m)={vdd-0.3} v(xload.mb)={vdd}

.option method=gear reltol=1e-4
