* Single-PMOS comparison varactor
* One PMOS a side, gate on the tank and well on the common node, as the simple varactor of
* "A New Temperature Compensation Method for a 2.5 GHz Integrated VCO", section 4. Its width
* gives the compensated varactor's span at tt (0.61 pF a side from VT 0.1 to 1.1 V, .ac at
* 2.5 GHz), so only the head-to-tail wiring differs.
.subckt varactor_single P N VT VSS
XAP COM P COM COM sg13_lv_pmos w=630u l=0.2u ng=252
XAN COM N COM COM sg13_lv_pmos w=630u l=0.2u ng=252
XRC VT COM VSS rppd w=2u l=3u b=0
XCWP P VSS cparasitic c=15f
XCWN N VSS cparasitic c=15f
XCWC COM VSS cparasitic c=10f
.ends varactor_single
