* Snavel tuning range of the four bands
* KLU halves the factor time of the extracted core; transients only, since it breaks .noise
.option klu
.param vtune=0.6 bit0=0 bit1=0
.include benches/powered.sp

.control
set wr_vecnames
set wr_singlescale
save v(xdut.tp) v(xdut.tn) v(vt) v(xdut.xc.xv.qp) v(xdut.xc.xv.qn)
let supply = @vsup[dc]
foreach code 0 1 2 3
  let bit0 = $code % 2
  let bit1 = floor($code / 2)
  alter vbit0 dc = bit0 * supply
  alter vbit1 dc = bit1 * supply
  foreach tune 0.1 0.2 0.3 0.45 0.6 0.75 0.9 1.1
    alter vtune dc = $tune
    tran 1p 30n 0 3p
    let vtank = v(xdut.tp) - v(xdut.tn)
    let qcm = (v(xdut.xc.xv.qp) + v(xdut.xc.xv.qn)) / 2
    wrdata tuning_{$code}_{$tune}.dat vtank v(vt) qcm
    destroy
  end
end
.endc
.end
