* Snavel tracking divider of the varactor at 0, 27 and 105 C
* The tank pins sit on the supply, so the operating point alone sets the coupled nodes.
Vsup vdd 0 {vdd}
Vtune vt 0 0.6
Xv vdd vdd vt vdd 0 varactor

.control
* read the divider at each end of the range
option temp=0
op
let level = v(xv.vq)
set cold = "$&level"
option temp=105
op
let level = v(xv.vq)
set hot = "$&level"

* read the divider, a coupled node and the supply at 27 C
option temp=27
op
let share = 100 * v(xv.vq) / v(vdd)
let slope = 1e3 * ($hot - $cold) / 105
let level = v(xv.vq)
let coupled = v(xv.qp)
echo "vq_v = $&level"
echo "vq_share_pct = $&share"
echo "vq_slope_mv_per_k = $&slope"
echo "qp_v = $&coupled"
.endc
.end
