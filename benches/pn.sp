* Snavel phase noise estimate at the nominal setting
.param vtune=0.6 bit0=0 bit1=1
.include benches/powered.sp

* open-loop copy: pair gates held at the tank's DC level
Vsupo vddo 0 {vdd}
Vddpo vddpo 0 {vdd}
Irefo 0 irefo 250u
Rrefo irefo 0 1meg
Rtuneo tune vto 1k
Rbit0o bit0 b0o 1k
Rbit1o bit1 b1o 1k
Vgate gate 0 {vdd}
Xopen vddo 0 vto b0o b1o irefo outpo outno tpo tno gate gate vco_core
Xloado outpo outno lqo lqbo vddpo 0 prescaler_front
Iinject tno tpo dc 0 ac 1

* tuning variable of the open-loop varactor, read only
Bxcm xcm 0 v=0.5*(v(xopen.xv.qp)+v(xopen.xv.qn))-v(xopen.xv.com)

* tail alone, drain held at the core's source voltage through a current sense
Ireft 0 ireft dc 250u ac 1
Rreft ireft 0 1meg
Xtailt ireft sense vbt b0o b1o 0 tail
Vsense drain sense 0
Vdrain drain 0 0.6
Hsense tailnoise 0 Vsense 1

.control
set wr_vecnames
set wr_singlescale

* bias the lone tail like the core
op
let source = v(xopen.s)
alter vdrain dc = source
echo "tail drain held at $&source V" > bias.log

* tank impedance with the loop open
ac lin 2001 2.0g 3.0g
let zr = real(v(tpo) - v(tno))
let zi = imag(v(tpo) - v(tno))
wrdata tank_ac.dat zr zi
meas ac f0 when zi=0 cross=1
let fstart = f0 - 50e6
let fstop = f0 + 50e6
noise v(tpo,tno) iinject lin 11 $&fstart $&fstop
setplot noise1
wrdata tank_noise.dat onoise_spectrum

* tail drain current noise
noise v(tailnoise) ireft dec 20 1k 1g
setplot noise3
wrdata tail_noise.dat onoise_spectrum

* tuning variable noise with each bias resistor's share
* Vtune is the run's input, so the ratio of the two spectra is the gain from VT to x. The summary
* at every point keeps each generator's own spectrum, which the measurement checks against 4kTR.
alter vtune acmag = 1
noise v(xcm) vtune dec 10 100k 10meg 1
setplot noise5
let rtune_ohm = 0 * frequency + @rtuneo[resistance]
let rc_ohm = 0 * frequency + @n.xopen.xv.xrc.nr1[r_dc]
* write every generator, since the drawn varactor's resistors are pieces with Magic's names
write tuning_noise.raw

* closed-loop amplitude
setplot const
save v(xdut.tp) v(xdut.tn) v(vt) v(xdut.xc.xv.qp) v(xdut.xc.xv.qn)
tran 1p 30n 0 3p
let vtank = v(xdut.tp) - v(xdut.tn)
let qcm = (v(xdut.xc.xv.qp) + v(xdut.xc.xv.qn)) / 2
wrdata pn_tran.dat vtank v(vt) qcm
destroy

* tuning gain, 25 mV either side
setplot const
let nominal = @vtune[dc]
alter vtune dc = nominal - 25m
tran 1p 30n 0 3p
let vtank = v(xdut.tp) - v(xdut.tn)
let qcm = (v(xdut.xc.xv.qp) + v(xdut.xc.xv.qn)) / 2
wrdata pn_tran_low.dat vtank v(vt) qcm
destroy
setplot const
alter vtune dc = nominal + 25m
tran 1p 30n 0 3p
let vtank = v(xdut.tp) - v(xdut.tn)
let qcm = (v(xdut.xc.xv.qp) + v(xdut.xc.xv.qn)) / 2
wrdata pn_tran_high.dat vtank v(vt) qcm
destroy
.endc
.end
