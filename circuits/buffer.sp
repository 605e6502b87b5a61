* Output buffer
.subckt buffer INP INN OUTP OUTN VB VDD VSS

* followers
XMFP VDD INP OUTP OUTP sg13_lv_nmos w=40u l=0.13u ng=8   ; min L, width sets VGS for sink headroom at about 20 fF on the tank
XMFN VDD INN OUTN OUTN sg13_lv_nmos w=40u l=0.13u ng=8   ; bulk on source in its own isolated p-well, no body effect

* isolate the follower wells
XIBP OUTP VDD VSS isolbox w=12u l=12u                    ; encloses one follower and its p-well ring, n-well ring on VDD
XIBN OUTN VDD VSS isolbox w=12u l=12u                    ; its p-well junction loads the output, not the tank

* current sinks
XMSP OUTP VB VSS VSS sg13_lv_nmos w=96u l=0.96u ng=12   ; 12 tail units (8u/0.96u), 3x the diode's 4-unit equivalent, 0.75 mA
XMSN OUTN VB VSS VSS sg13_lv_nmos w=96u l=0.96u ng=12   ; 12 tail units (8u/0.96u), 3x the diode's 4-unit equivalent, 0.75 mA

.ends buffer
