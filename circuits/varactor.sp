* Head-to-tail PMOS varactor
.subckt varactor P N VT VSS

* A devices, gate on the tank and well on the common node
* They carry most of the tuning, from VT 0.1 to 0.6 V, so 2.5 GHz sits near the top of the
* nominal band and the bands above it stay narrow. l=0.2u keeps the 2:1 accumulation swing.
XAP COM P COM COM sg13_lv_pmos w=540u l=0.2u ng=216
XAN COM N COM COM sg13_lv_pmos w=540u l=0.2u ng=216

* B devices, gate on the common node and well on the tank
* Small on purpose, since their inversion edge drifts fastest with heat. Their slope near
* zero bias still keeps the tuning monotonic at VT 1.1 V and 1.08 V.
XBP P COM P P sg13_lv_pmos w=100u l=0.16u ng=40
XBN N COM N N sg13_lv_pmos w=100u l=0.16u ng=40

* common node bias from VT
* About 400 ohm, so the common node settles in a few ns after the swing shifts its charge.
XRC VT COM VSS rppd w=2u l=3u b=0

* estimated wire loads
XCWP P VSS cparasitic c=15f
XCWN N VSS cparasitic c=15f
XCWC COM VSS cparasitic c=10f
.ends varactor
