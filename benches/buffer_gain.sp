* Snavel buffer gain into the prescaler's first stage
* The inputs sit at the tank's common mode (VDD, the coil's centre tap). VB comes from the tail's
* diode, three 12-unit devices in series fed by IREF, so each sink mirrors 12 units against its
* 4-unit equivalent.
.include circuits/prescaler.sp

* supply and bias
Vdd vdd 0 {vdd}
Iref vdd vb dc 250u
XMD1 vb vb m1 0 sg13_lv_nmos w=96u l=0.96u ng=12
XMD2 m1 vb m2 0 sg13_lv_nmos w=96u l=0.96u ng=12
XMD3 m2 vb 0 0 sg13_lv_nmos w=96u l=0.96u ng=12

* differential drive at the tank's common mode
Vinp inp 0 dc {vdd} ac 0.5
Vinn inn 0 dc {vdd} ac 0.5 180
Vbuf vddb 0 {vdd}

Xdut inp inn outp outn vb vddb 0 buffer
Xload outp outn lq lqb vdd 0 prescaler_front

.control
op
* both followers carry the buffer's supply current, matched
let follower_ma = -i(vbuf) / 2 * 1000
let out_cm = (v(outp) + v(outn)) / 2
echo "follower_ma = $&follower_ma"
echo "out_cm_v = $&out_cm"
ac lin 1 2.9g 2.9g
let buffer_gain = mag(v(outp) - v(outn))
echo "buffer_gain = $&buffer_gain"
.endc
.end
