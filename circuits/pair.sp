* Cross-coupled pair
.subckt pair DP DN GP GN S VSS

* Switching devices
* Minimum L gives the most gm for each fF on the tank. At W=200u the negative conductance,
* gds included, just reaches 2 / Rp at ss_hot. 10u fingers give about 2 % more gm than 5u.
XM1 DP GP S VSS sg13_lv_nmos w=200u l=0.13u ng=20
XM2 DN GN S VSS sg13_lv_nmos w=200u l=0.13u ng=20
.ends pair
