* Snavel varactor bias after slow supply ramps and a supply dip
* The tank pins sit on the supply, so nothing oscillates and the coupled nodes show only their bias.
.param ramp=10u dip=0 vtune=0.6

* ramp the supply from zero, then dip it for 100 ns once the bias has settled
* The DC value serves the .op alone, and every transient starts from the PWL's zero.
Vsup vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd} {ramp+60u} {vdd} {ramp+60u+1n} {vdd-dip} {ramp+60.101u} {vdd-dip} {ramp+60.102u} {vdd})
Vtune vt 0 {vtune}

Xv vdd vdd vt vdd 0 varactor

.option method=gear reltol=1e-4

.control
set wr_vecnames
set wr_singlescale

* find the final bias at the full supply
op
let qp_bias = v(xv.qp)
let qn_bias = v(xv.qn)
echo "qp_bias_op = $&qp_bias" > bias.txt
echo "qn_bias_op = $&qn_bias" >> bias.txt
destroy all

* ramp over 1, 10 and 100 us, each followed by 80 us at the full supply
foreach length 1 10 100
  alterparam ramp = {$length}u
  alterparam dip = 0
  reset
  save v(vdd) v(xv.qp) v(xv.qn) v(xv.dump) v(xv.pc)
  let stop = ($length + 80) * 1e-6
  let tmax = $length * 0.5e-9
  tran $&tmax $&stop 0 $&tmax
  wrdata ramp_{$length}us.dat v(vdd) v(xv.qp) v(xv.qn) v(xv.dump) v(xv.pc)
  destroy all
end

* dip to 0.8, 0.6, 0.5 and 0.4 V for 100 ns, 60 us after a 10 us ramp
foreach bottom 0.8 0.6 0.5 0.4
  alterparam ramp = 10u
  alterparam dip = 0
  reset
  let depth = @vsup[dc] - $bottom
  alterparam dip = $&depth
  reset
  save v(vdd) v(xv.qp) v(xv.qn) v(xv.dump) v(xv.pc)
  tran 5n 130u 0 5n
  wrdata dip_{$bottom}.dat v(vdd) v(xv.qp) v(xv.qn) v(xv.dump) v(xv.pc)
  destroy all
end
.endc
.end
