* Snavel bank on-Q and capacitance
* Both bits on, tank nodes at VDD, driven in antiphase so that the midpoint is an AC ground.
Vdd vdd 0 {vdd}
Vp p 0 dc {vdd} ac 0.5
Vn n 0 dc {vdd} ac 0.5 180
Vb0 b0 0 {vdd}
Vb1 b1 0 {vdd}
Xdut p n b0 b1 vdd 0 bank

.control
ac lin 1 2.5g 2.5g
let y = -i(vp) / 0.5
let q_on = real(imag(y) / real(y))
let c_side_pf = real(imag(y) / (2 * pi * 2.5e9) * 1e12)
echo "q_on = $&q_on"
echo "c_side_pf = $&c_side_pf"
.endc
.end
