* Tail mirror
.subckt tail IREF S VB B0 B1 VSS

* Every mirror device repeats the unit w=8u l=0.96u. Its W/L of 8.3 keeps VDSsat near 0.2 V,
* and its area, 0.64 of the former 10u/1.2u unit's, keeps tau under 4 ns at every corner.

* reference branch
XRL IREF D VSS rppd w=1u l=5u b=0                        ; 1.35 kohm, IREF x R puts X near 0.3 V, just over the diode's VDSsat
XMCR D IREF X VSS sg13_lv_nmos w=20u l=0.3u ng=2         ; 2 cascode units of 10u/0.3u, short and wide for VDSsat under 0.23 V
XMD1 X D M1 VSS sg13_lv_nmos w=96u l=0.96u ng=12         ; 12 parallel by 3 in series: the W/L of 4 units with the gate area of 36
XMD2 M1 D M2 VSS sg13_lv_nmos w=96u l=0.96u ng=12        ; the diode's flicker noise dominates the tail's drain noise, so its area sets the corner
XMD3 M2 D VSS VSS sg13_lv_nmos w=96u l=0.96u ng=12

* filter to the tail gate
* The tail's 2.1 pF of gate capacitance and the diode's 1/gm set most of the time constant,
* so the resistor and capacitor are small trims. The resistor's noise is part of the white floor.
XR D G VSS rppd w=2u l=1u b=0
XC G VSS cap_cmim w=10u l=10u

* tail and its cascode
XMT T G VSS VSS sg13_lv_nmos w=320u l=0.96u ng=40        ; 40 units for 2.5 mA, 10x the diode's 4-unit equivalent
XMCT S IREF T VSS sg13_lv_nmos w=200u l=0.3u ng=20       ; 20 cascode units, 10x the reference's, hold T at X whatever S does

* extra branch for code 3
* Code 3 has the coil's smallest parallel resistance, so both bits add 8 units (about 0.45 mA)
* to the tail. The switches sit in the unit's source, where their gates see the full supply, and
* their 20 ohm in series takes about a tenth off the branch. The units share the tail's cascode,
* since a cascode of their own put 20 fF more on S, which moved the TC at ff_wcs by 1.2 ppm/C.
* The swing row bounds the branch, since code 3 at VT 0.1 V reaches about 280 mV at ff_cold.
XMTX T G SX VSS sg13_lv_nmos w=64u l=0.96u ng=8          ; 8 units, a fifth of the tail
XSX0 SX B0 SY VSS sg13_lv_nmos w=80u l=0.13u ng=16
XSX1 SY B1 VSS VSS sg13_lv_nmos w=80u l=0.13u ng=16

* VB feed to the buffer sinks
* VB is taken from the diode node, so that IREF charges the sinks' gates directly and their
* kickback reaches the tail gate only through the filter. The resistor isolates the route.
XRB D VB VSS rppd w=1u l=1u b=0

.ends tail
