* Tail mirror
.subckt tail IREF S VB VSS

* Reference diode, 4 units of w=10u l=1.2u
* Every mirror device repeats this unit. It keeps VDSsat near 0.2 V for the ss_cold headroom,
* and L stops at 1.2u because the gate capacitance of longer units pushes tau past 5 ns at ss_hot.
XMD IREF IREF VSS VSS sg13_lv_nmos w=40u l=1.2u ng=4

* Filter to the tail gate
* The tail's 3.3 pF of gate capacitance and the diode's 1/gm set most of the time constant,
* so the resistor and capacitor are small trims. The capacitor also holds the gate against
* the 2f0 ripple that S couples through the tail's Cgd.
XR IREF G VSS rppd w=2u l=1u b=0
XC G VSS cap_cmim w=10u l=10u

* Tail, 40 units for 2.5 mA
XMT S G VSS VSS sg13_lv_nmos w=400u l=1.2u ng=40

* VB feed to the buffer sinks
* VB is taken from the diode node, so that IREF charges the sinks' gates directly and their
* kickback reaches the tail gate only through the filter. The resistor isolates the route.
XRB IREF VB VSS rppd w=1u l=1u b=0

* Wire loads
XCWB VB VSS cparasitic c=20f
XCWD IREF VSS cparasitic c=5f
XCWG G VSS cparasitic c=5f
XCWS S VSS cparasitic c=10f
.ends tail
