* Divider clock input load
.subckt divload INP INN VDDL VSS

* set the gate common mode
XRTOP VDDL CM VSS rppd w=1u l=9u b=0          ; gates at 0.8 of VDDL leave the tail 0.2 to 0.4 V
XRBOT CM VSS VSS rppd w=1u l=36u b=0          ; about 100 uA in the divider at 1.2 V

* couple the clock onto the gates
XCCP INP GP cap_cmim w=12u l=12u              ; about 220 fF, over 10x the clock gate
XCCN INN GN cap_cmim w=12u l=12u
XRGP CM GP VSS rppd w=0.5u l=20u b=0          ; about 10 kohm, corner near 70 MHz
XRGN CM GN VSS rppd w=0.5u l=20u b=0

* clock pair
XMCP DP GP S VSS sg13_lv_nmos w=12u l=0.13u ng=6   ; 0.3 mA a side at typical, about 25 fF seen through the coupling
XMCN DN GN S VSS sg13_lv_nmos w=12u l=0.13u ng=6

* stand in for the latches
XRLP VDDL DP VSS rppd w=2u l=8u b=0           ; about 1 kohm, 0.3 V drop at 0.3 mA
XRLN VDDL DN VSS rppd w=2u l=8u b=0

* bias the tail
XRB VDDL TB VSS rppd w=1u l=22u b=0           ; about 100 uA into the diode at 1.2 V
XMTB TB TB VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2
XMT S TB VSS VSS sg13_lv_nmos w=24u l=0.5u ng=12   ; 6x the diode, 0.6 mA at typical
.ends divload
