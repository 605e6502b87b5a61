* Snavel varactor Q and span
* Tank nodes at VDD, driven in antiphase; VT from 0.1 to 1.1 V.
Vdd vdd 0 {vdd}
Vp p 0 dc {vdd} ac 0.5
Vn n 0 dc {vdd} ac 0.5 180
Vvt vt 0 0.6
Xdut p n vt vdd 0 varactor

.control
let qmin = 1e9
let cmax = 0
let cmin = 1e9
foreach tune 0.1 0.35 0.6 0.85 1.1
  alter vvt dc = $tune
  ac lin 1 2.5g 2.5g
  let y = -i(vp) / 0.5
  let q = real(imag(y) / real(y))
  let c = real(imag(y) / (2 * pi * 2.5e9) * 1e12)
  echo "vt $tune: q = $&q c_pf = $&c"
  if q < qmin
    let qmin = q
  end
  if c > cmax
    let cmax = c
  end
  if c < cmin
    let cmin = c
  end
  destroy
end
let span_pf = cmax - cmin
echo "q_min = $&qmin"
echo "span_pf = $&span_pf"
.endc
.end
