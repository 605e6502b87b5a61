* Snavel VCO top level

* Core with the pair's gates as ports, so the noise bench can hold them at bias
.subckt vco_core VDD VSS VT B0 B1 IREF OUTP OUTN TP TN GP GN

* tank
XL TP TN VDD coil
XV TP TN VT VDD VSS varactor
XK TP TN B0 B1 VDD VSS bank

* negative resistance
XP TP TN GP GN S VSS pair

* bias
XT IREF S VB B0 B1 VSS tail

* output
XB TP TN OUTP OUTN VB VDD VSS buffer

* estimated wire loads
* The tank runs about 60 um from the core to the coil's ports in top metal.
XWP TP VSS cparasitic c=12f
XWN TN VSS cparasitic c=12f
XWS S VSS cparasitic c=5f
XWB VB VSS cparasitic c=8f
.ends vco_core

* Oscillator, pair gates wired across
.subckt vco VDD VSS VT B0 B1 IREF OUTP OUTN
XC VDD VSS VT B0 B1 IREF OUTP OUTN TP TN TN TP vco_core
.ends vco
