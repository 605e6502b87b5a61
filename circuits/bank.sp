* Band bank, fixed part and two switched bits
.subckt bank P N B0 B1 VDD VSS

* fixed oxide part, PMOS in strong inversion
* Gate at VSS and well on the tank hold it in strong inversion at every supply. Its
* capacitance falls about 180 ppm/K there and carries most of the tank's compensation.
XFP P VSS P P sg13_lv_pmos w=325u l=0.2u ng=130
XFN N VSS N N sg13_lv_pmos w=325u l=0.2u ng=130

* fixed cap_cmim between the tank nodes
* 0.19 pF across, 0.37 pF a side. Sized against the oxide so that the 2.5 GHz setting
* keeps its VT within 0.03 V from ss to ff at 1.2 V.
XCF P N cap_cmim w=11.1u l=11.1u

* bit 0, one unit of 0.45 pF a side
* The switch width balances on-Q (41 at tt) against off residue (9.9 % at tt).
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

* estimated wire loads
XCWP P VSS cparasitic c=15f
XCWN N VSS cparasitic c=15f
.ends bank
