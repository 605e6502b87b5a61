* Snavel supply pushing at the nominal setting
* KLU halves the factor time of the extracted core; the bench runs no .noise
.option klu
.param vtune=0.6 offset=0 step=0
.include circuits/coil.sp
.include circuits/vco.sp
.include circuits/prescaler.sp

* offset the supply from the start, or step it with a 100 ps edge at 30 ns
Vsup vdd 0 dc {vdd+offset} pwl(0 {vdd+offset} 30n {vdd+offset} 30.1n {vdd+offset+step})

* hold the prescaler, reference and VT apart from the supply
Vddp vddp 0 {vdd}
Iref 0 iref 250u
Rref iref 0 1meg
Vtune tune 0 {vtune}
Rtune tune vt 1k

* set code 2, the bits at logic levels of the VCO's own supply
Rbit0 0 b0 1k
Rbit1 vdd b1 1k

Xdut vdd 0 vt b0 b1 iref outp outn vco
Xload outp outn lq lqb vddp 0 prescaler_front

* Hold the tank 50 mV apart while the operating point is found, as in the powered runs.
.ic v(xdut.tp)={vdd+offset+0.025} v(xdut.tn)={vdd+offset-0.025} v(xload.m)={vdd-0.3} v(xload.mb)={vdd}

* put a lone varactor's tank pins on a supply that carries the AC stimulus
Vsupa vdda 0 dc {vdd} ac 1
Vtunea vta 0 {vtune}
Xva vdda vdda vta vdda 0 varactor

.option method=gear reltol=1e-4

.control
set wr_vecnames
set wr_singlescale

* sweep the transfer from the supply to the coupled node
ac dec 20 10 1g
let hr = real(v(xva.qp))
let hi = imag(v(xva.qp))
wrdata bias_ac.dat hr hi
destroy all

* start powered 20 mV either side of the supply
foreach offset -0.02 0.02
  alterparam offset = $offset
  alterparam step = 0
  alterparam vtune = 0.6
  reset
  save v(xdut.tp) v(xdut.tn) v(vt) v(vdd) v(xdut.xc.xv.qp) v(xdut.xc.xv.qn)
  tran 1p 30n 0 3p
  let vtank = v(xdut.tp) - v(xdut.tn)
  let qcm = (v(xdut.xc.xv.qp) + v(xdut.xc.xv.qn)) / 2
  wrdata dc_{$offset}.dat vtank v(vt) qcm v(vdd)
  destroy all
end

* step the supply 20 mV either way once the oscillation has settled
foreach step 0.02 -0.02
  alterparam offset = 0
  alterparam step = $step
  alterparam vtune = 0.6
  reset
  save v(xdut.tp) v(xdut.tn) v(vt) v(vdd) v(xdut.xc.xv.qp) v(xdut.xc.xv.qn)
  tran 1p 50n 0 3p
  let vtank = v(xdut.tp) - v(xdut.tn)
  let qcm = (v(xdut.xc.xv.qp) + v(xdut.xc.xv.qn)) / 2
  wrdata step_{$step}.dat vtank v(vt) qcm v(vdd)
  destroy all
end

* read the tuning gain 25 mV either side of VT
foreach tune 0.575 0.625
  alterparam offset = 0
  alterparam step = 0
  alterparam vtune = $tune
  reset
  save v(xdut.tp) v(xdut.tn) v(vt) v(vdd) v(xdut.xc.xv.qp) v(xdut.xc.xv.qn)
  tran 1p 30n 0 3p
  let vtank = v(xdut.tp) - v(xdut.tn)
  let qcm = (v(xdut.xc.xv.qp) + v(xdut.xc.xv.qn)) / 2
  wrdata vt_{$tune}.dat vtank v(vt) qcm v(vdd)
  destroy all
end
.endc
.end
