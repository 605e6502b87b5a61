* Snavel start-up from a supply step
* KLU halves the factor time of the extracted core; transients only, since it breaks .noise
.option klu

* nominal setting
.param vtune=0.6 bit0=0 bit1=1
.include benches/stepped.sp

* rest of the prescaler; DIV4's edges and duty are judged with the counter's flop in the prescaler bench
Xback lq lqb div4 vddp 0 prescaler_back
.ic v(xback.m2)=0 v(xback.m2b)=10m

.control
set wr_vecnames
set wr_singlescale
save v(outp) v(outn) v(vt) v(xdut.tp) v(xdut.tn) i(vsup) v(xdut.xc.xv.qp) v(xdut.xc.xv.qn) v(div4) i(vddp)
tran 1p 70n 0 3p uic
let vbuf = v(outp) - v(outn)
let vtank = v(xdut.tp) - v(xdut.tn)
let isup = -i(vsup)
let qcm = (v(xdut.xc.xv.qp) + v(xdut.xc.xv.qn)) / 2
let iddp = -i(vddp)
wrdata startup.dat vbuf vtank v(vt) isup qcm v(div4) iddp
.endc
.end
