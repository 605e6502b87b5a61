* Snavel start-up from a supply step
* KLU halves the factor time of the extracted core; transients only, since it breaks .noise
.option klu
.include circuits/coil.sp
.include circuits/vco.sp
.include benches/divload.sp

* nominal setting
.param vtune=0.6 bit0=0 bit1=1

* supply, reference and controls, stepped together
Vsup vdd 0 pwl(0 0 1n {vdd})
Vload vddl 0 pwl(0 0 1n {vdd})
Iref 0 iref pwl(0 0 1n 250u)
Rref iref 0 1meg
Vtune tune 0 {vtune}
Rtune tune vt 1k
Vbit0 bit0 0 pwl(0 0 1n {bit0*vdd})
Rbit0 bit0 b0 1k
Vbit1 bit1 0 pwl(0 0 1n {bit1*vdd})
Rbit1 bit1 b1 1k

Xdut vdd 0 vt b0 b1 iref outp outn vco
Xload outp outn vddl 0 divload

* 1 mV of imbalance, loop filter precharged
.ic v(xdut.tp)=1m v(xdut.tn)=0 v(vt)={vtune}

.option method=gear reltol=1e-4
.control
set wr_vecnames
set wr_singlescale
save v(outp) v(outn) v(vt) v(xdut.tp) v(xdut.tn) i(vsup) v(xdut.xc.xv.qp) v(xdut.xc.xv.qn)
tran 1p 70n 0 3p uic
let vbuf = v(outp) - v(outn)
let vtank = v(xdut.tp) - v(xdut.tn)
let isup = -i(vsup)
let qcm = (v(xdut.xc.xv.qp) + v(xdut.xc.xv.qn)) / 2
wrdata startup.dat vbuf vtank v(vt) isup qcm
.endc
.end
