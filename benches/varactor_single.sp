* Single-PMOS comparison varactor
* One PMOS a side, gate on the tank and well on the common node, as the simple varactor of
* "A New Temperature Compensation Method for a 2.5 GHz Integrated VCO", section 4. It has no
* tracking bias and no coupling, and its width gives the compensated varactor's span at tt
* (0.69 pF a side from VT 0.1 to 1.1 V, against 0.68 pF, .ac at 2.5 GHz).
.subckt varactor_single P N VT VDD VSS
XAP COM P COM COM sg13_lv_pmos w=710u l=0.2u ng=284
XAN COM N COM COM sg13_lv_pmos w=710u l=0.2u ng=284
XRC VT COM VSS rppd w=2u l=3u b=0
XCWP P VSS cparasitic c=15f
XCWN N VSS cparasitic c=15f
XCWC COM VSS cparasitic c=10f
.ends varactor_single
