* Head-to-tail PMOS varactor
.subckt varactor P N VT VSS

* A devices, gate on the tank and well on the common node
* l=0.2u gives the accumulation branch its 2:1 swing while keeping the channel short for Q.
XAP COM P COM COM sg13_lv_pmos w=220u l=0.2u ng=88
XAN COM N COM COM sg13_lv_pmos w=220u l=0.2u ng=88

* B devices, gate on the common node and well on the tank
* Three times the A width at l=0.16u. The B devices then hold the net drift near zero from
* VT 0.3 to 0.6 V, and their slope at zero bias keeps the tuning monotonic up to VT = VDD.
XBP P COM P P sg13_lv_pmos w=660u l=0.16u ng=264
XBN N COM N N sg13_lv_pmos w=660u l=0.16u ng=264

* common node bias from VT
* About 2 kohm, since its noise reaches the common node unfiltered, as the VT source's does.
XRC VT COM VSS rppd w=2u l=3u b=0

* estimated wire loads
XCWP P VSS cparasitic c=15f
XCWN N VSS cparasitic c=15f
XCWC COM VSS cparasitic c=10f
.ends varactor
