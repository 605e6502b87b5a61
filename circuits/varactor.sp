* Head-to-tail PMOS varactor with a tracking bias
.subckt varactor P N VT VDD VSS

* coupling to the tank
* About 11 pF a side, 4.7 times the varactor's largest capacitance (2.3 pF at tt), so the
* coupled node keeps 0.82 to 0.89 of the tank's swing. The bottom plate goes on the tank, where
* its parasitic counts as fixed capacitance. Each is drawn as two equal halves, since one MIM
* may hold at most 5625 um^2.
XCCP1 QP P cap_cmim w=57.8u l=62.5u
XCCP2 QP P cap_cmim w=57.8u l=62.5u
XCCN1 QN N cap_cmim w=57.8u l=62.5u
XCCN2 QN N cap_cmim w=57.8u l=62.5u

* B devices, gate on the common node, well on the coupled node and strips on VSS
* Their accumulation edge tunes most of each band, from VT 0.5 to 1.1 V. Drawn, the kit's
* post-layout card takes 23 % of an 0.2 um device's span away, so the width is 1.3 times the
* schematic design's 1000 um. The strips sit on VSS, below the gate at every VT, so no channel
* can form: with them on the well, the swing drew an inversion layer at the bottom of VT, whose
* capacitance fell as VT rose and folded the bands at ff, 1.08 V and 105 C.
XBP VSS COM VSS QP sg13_lv_pmos w=1300u l=0.2u ng=520
XBN VSS COM VSS QN sg13_lv_pmos w=1300u l=0.2u ng=520

* A devices, gate on the coupled node and well on the common node
* Their inversion edge adds the steep middle of each band, near VT 0.5 V. At 0.2 um, the B
* devices' length, the post-layout card keeps more of their span than at 0.16 um, and the edge
* lies lower in VT, so each band gains about 20 MHz inside a pump window of VT 0.2 to 0.9 V.
XAP COM QP COM COM sg13_lv_pmos w=300u l=0.2u ng=120
XAN COM QN COM COM sg13_lv_pmos w=300u l=0.2u ng=120

* common node from VT
* About 130 ohm, so the common node settles in a few ns after the swing shifts its charge. With
* the B devices' gate overlap now on VSS, 400 ohm left the nominal setting's frequency still
* moving 20 ppm in the start-up window at ss_hot on the schematic.
XRC VT COM VSS rppd w=6u l=3u b=0

* tracking bias, 0.172 V at 1.2 V rising 0.84 mV/K at tt
* XRB is ten rsil segments in series, as drawn, since the segments' ends add resistance and the
* precharge replica is set to the level that they give.
* Both edges of the PMOS valley move toward zero bias by about 0.75 mV/K as the die heats, so
* the coupled node rises against the common node by as much. rhigh (-2300 ppm/K) over rsil
* (+3100 ppm/K) gives that slope at 13.7 % of VDD, about 100 uA. The level sits a little high
* for the edges' drift alone, because the tank's frequency falls faster above 79 C at ff.
XRT VDD VQ VSS rhigh w=1u l=6.65u b=0
XRB1 VQ VB1 VSS rsil w=1u l=23u b=0
XRB2 VB1 VB2 VSS rsil w=1u l=23u b=0
XRB3 VB2 VB3 VSS rsil w=1u l=23u b=0
XRB4 VB3 VB4 VSS rsil w=1u l=23u b=0
XRB5 VB4 VB5 VSS rsil w=1u l=23u b=0
XRB6 VB5 VB6 VSS rsil w=1u l=23u b=0
XRB7 VB6 VB7 VSS rsil w=1u l=23u b=0
XRB8 VB7 VB8 VSS rsil w=1u l=23u b=0
XRB9 VB8 VB9 VSS rsil w=1u l=23u b=0
XRB10 VB9 VSS VSS rsil w=1u l=23u b=0
XCQ VQ VSS cap_cmim w=20u l=20u

* coupled node bias
* About 110 kohm each. With the coupling and varactor capacitance the corner is near 110 kHz,
* so their noise reaches the varactor far below the 1 MHz offset. The off dump switches leak
* tens of nA at ff and 105 C, and the drop across these resistors cuts the tracking slope there,
* so they are no larger.
XRQP VQ QP VSS rhigh w=0.5u l=35u b=0
XRQN VQ QN VSS rhigh w=0.5u l=35u b=0

* power-up pulses
* Each RC node starts at VSS after the supply step and rises through its rppd, which spreads
* less over the resistor corners than rhigh. Its inverter, skewed to switch near 60 % of VDD,
* holds the pulse at VDD until then: about 4 ns for DUMP and 10 ns for PC at tt.
XRDS VDD DS VSS rppd w=0.5u l=15u b=0
XCDS DS VSS cap_cmim w=17u l=17u
XIDP DUMP DS VDD VDD sg13_lv_pmos w=16u l=0.13u ng=2
XIDN DUMP DS VSS VSS sg13_lv_nmos w=4u l=0.13u
XRCS VDD CS VSS rppd w=0.5u l=55u b=0
XCCS CS VSS cap_cmim w=17u l=15u

* PC through three inverters
* PC must fall in about 0.2 ns, a fraction of the tank's period, or the kick below rings the
* tank only weakly and the switches damp it while they turn off. A single inverter driven by the
* slow RC node took about 6 ns. The last stage's 24 um NMOS discharges the 0.6 pF of switch and
* footer gates, and the first stage keeps the 60 % threshold.
XIC1P PA CS VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2
XIC1N PA CS VSS VSS sg13_lv_nmos w=2u l=0.13u
XIC2P PB PA VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2
XIC2N PB PA VSS VSS sg13_lv_nmos w=4u l=0.13u
XIC3P PC PB VDD VDD sg13_lv_pmos w=16u l=0.13u ng=2
XIC3N PC PB VSS VSS sg13_lv_nmos w=24u l=0.13u ng=6

* precharge of the coupled nodes
* The supply step lifts each coupled node to about 1 V through its coupling capacitor, and
* the bias resistors alone would take microseconds to bring it back. DUMP first empties both
* nodes to VSS while the tank rises. PC then connects them to a 40x replica of the bias
* divider, which lifts them to the bias level in a few ns. The replica's footer stays on after
* the switches open, because its source sits at VSS and theirs at the bias level. The switches
* damp the tank while they are on, so the 22 fF from PC to QP kicks it by about 2 mV as PC
* falls, and the oscillation restarts from a known seed.
* The dump switches are 10 um, a quarter of the first cut's, because an off switch leaks tens
* of nA at ff and 105 C and its drop across the bias resistors bends the TC at ff_wcs. At
* minimum length the halo implant keeps the threshold highest; a longer switch leaked more.
XDP QP DUMP VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2
XDN QN DUMP VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2
XRRT VDD VR VSS rhigh w=20u l=3.4u b=0
* The bottom leg is 5 % long, so the coupled nodes sit about 3 mV over the bias before PC falls
* and the switches' channel charge takes them back to it.
XRRB VR VF VSS rsil w=4u l=21u b=0
XMRF VF PC VSS VSS sg13_lv_nmos w=400u l=0.13u ng=80
XSP QP PC VR VSS sg13_lv_nmos w=80u l=0.13u ng=16
XSN QN PC VR VSS sg13_lv_nmos w=80u l=0.13u ng=16
XKP QP PC cap_cmim w=3.8u l=3.8u

.ends varactor
