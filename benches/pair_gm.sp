* Snavel pair transconductance
* Each device carries half of the 2.5 mA tail, gates and drains at VDD as in the oscillator.
Vdd vdd 0 {vdd}
Vdp dp 0 {vdd}
Vdn dn 0 {vdd}
Vgp gp 0 dc {vdd} ac 0.5
Vgn gn 0 dc {vdd} ac 0.5 180
Itail s 0 2.5m
Xdut dp dn gp gn s 0 pair

.control
ac lin 1 1meg 1meg
* drain current of one side for 0.5 V of its own gate drive
let gm_ms = 2 * mag(i(vdp)) * 1000
echo "gm_ms = $&gm_ms"
.endc
.end
