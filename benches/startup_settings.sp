* Snavel start-up from a supply step at every code and both ends of VT
* KLU halves the factor time of the extracted core; transients only, since it breaks .noise
.option klu
.param vtune=0.6 bit0=0 bit1=1
.include benches/stepped.sp

* Change the setting with alterparam and reset, since the bits are PWL steps and the
* precharge of VT is an .ic, neither of which alter reaches.
.control
set wr_vecnames
set wr_singlescale
foreach code 0 1 2 3
  let low = $code % 2
  let high = floor($code / 2)
  foreach tune 0.1 1.1
    alterparam bit0 = $&low
    alterparam bit1 = $&high
    alterparam vtune = $tune
    reset
    save v(outp) v(outn) v(vt) v(b0) v(b1) v(xdut.xc.xv.qp) v(xdut.xc.xv.qn) v(xdut.tp) v(xdut.tn) v(xdut.xc.xv.pc) v(xdut.xc.xv.vq)
    tran 1p 70n 0 3p uic
    let vbuf = v(outp) - v(outn)
    let qcm = (v(xdut.xc.xv.qp) + v(xdut.xc.xv.qn)) / 2
    let vtank = v(xdut.tp) - v(xdut.tn)
    let pc = v(xdut.xc.xv.pc)
    let vq = v(xdut.xc.xv.vq)
    wrdata startup_{$code}_{$tune}.dat vbuf v(vt) v(b0) v(b1) qcm vtank pc vq
    destroy
  end
end
.endc
.end
