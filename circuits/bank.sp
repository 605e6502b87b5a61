* Band bank, fixed part and two switched bits
.subckt bank P N B0 B1 VDD VSS

* fixed oxide part, PMOS in strong inversion
* Well on the tank and gate about 0.8 V below it, so the channel stays inverted over the whole
* swing. Its gate-to-channel voltage peaks at VDD less 0.4 V plus the swing. The width
* centres the bands on the extracted core, where the post-layout card gives less oxide
* capacitance for each um than the schematic's.
XFP P FG P P sg13_lv_pmos w=700u l=0.2u ng=280
XFN N FG N N sg13_lv_pmos w=700u l=0.2u ng=280

* fixed part gate bias, 0.38 V at 1.2 V, rising about 1.4 mV/K
* The gate's rise moves the oxide toward its inversion shoulder, so the capacitance falls with
* heat and carries the coil's share of the compensation. The top leg is all rhigh, whose
* -2300 ppm/K against rsil gives the steepest slope that kit resistors allow at this level. The
* level moves by +36 and -24 mV at res bcs and wcs.
* 200 uA keeps the gate node's time constant near 5 ns.
XRT VDD FT VSS rhigh w=2u l=1.6u b=0
XRU FT FG VSS rhigh w=1u l=2.15u b=0
* The rsil leg is drawn folded, as 11 equal pieces in series (143 um in all).
XRB1 FG FB1 VSS rsil w=0.5u l=13u b=0
XRB2 FB1 FB2 VSS rsil w=0.5u l=13u b=0
XRB3 FB2 FB3 VSS rsil w=0.5u l=13u b=0
XRB4 FB3 FB4 VSS rsil w=0.5u l=13u b=0
XRB5 FB4 FB5 VSS rsil w=0.5u l=13u b=0
XRB6 FB5 FB6 VSS rsil w=0.5u l=13u b=0
XRB7 FB6 FB7 VSS rsil w=0.5u l=13u b=0
XRB8 FB7 FB8 VSS rsil w=0.5u l=13u b=0
XRB9 FB8 FB9 VSS rsil w=0.5u l=13u b=0
XRB10 FB9 FB10 VSS rsil w=0.5u l=13u b=0
XRB11 FB10 VSS VSS rsil w=0.5u l=13u b=0

* bit 0, one unit of 0.45 pF a side
* The switch width balances on-Q against off residue.
XC0P P P0 cap_cmim w=17.3u l=17.3u
XC0N N N0 cap_cmim w=17.3u l=17.3u
XS0 P0 B0 N0 VSS sg13_lv_nmos w=96u l=0.13u ng=48

* bit 0 plate bias, VSS when on and VDD when off
* The pull-downs are short so an on plate discharges in a few ns after the supply step.
* They carry only common mode, so their resistance costs no Q.
XL0P P0 B0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XL0N N0 B0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XH0P P0 B0 VDD VDD sg13_lv_pmos w=0.3u l=1u
XH0N N0 B0 VDD VDD sg13_lv_pmos w=0.3u l=1u

* bit 1, two units
XC1P P P1 cap_cmim w=24.5u l=24.5u
XC1N N N1 cap_cmim w=24.5u l=24.5u
XS1 P1 B1 N1 VSS sg13_lv_nmos w=200u l=0.13u ng=100

* bit 1 plate bias
XL1P P1 B1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XL1N N1 B1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XH1P P1 B1 VDD VDD sg13_lv_pmos w=0.3u l=1u
XH1N N1 B1 VDD VDD sg13_lv_pmos w=0.3u l=1u

* damping of the two upper bands
* With bit 1 off the PMOS joins the resistors across the tank, about 1.3 kohm in all. The
* coil's Rp grows as f^2, so codes 0 and 1 would otherwise swing past 300 mV. The value keeps
* code 1 at VT 1.1 V, the weakest setting, over 200 mV at the buffer at ss_hot. The switch sits
* at the differential midpoint and sees only common mode. The nominal band is not damped.
XRLP P LP VSS rppd w=2u l=4.8u b=0
XSL LP B1 LN VDD sg13_lv_pmos w=20u l=0.13u ng=4
XRLN LN N VSS rppd w=2u l=4.8u b=0

* damping of every band
* About 6 kohm across the tank holds the nominal band's swing under 300 mV at VT 0.1 V cold.
* It costs about 0.5 dB of phase noise.
XRD P N VSS rppd w=0.66u l=15u b=0

.ends bank
