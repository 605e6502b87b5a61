* Snavel tail output current
* IREF as in the oscillator, S held where the pair puts it (0.6 V under the supply), bits at code 2.
Iref 0 iref dc 250u
Rref iref 0 1meg
Vs s 0 {vdd - 0.6}
Cvb vb 0 1p
Vbit0 b0 0 0
Vbit1 b1 0 {vdd}
Xdut iref s vb b0 b1 0 tail

.control
op
let i_ma = -i(vs) * 1000
echo "i_ma = $&i_ma"
.endc
.end
