* Prescaler, divide by 4

* First-stage latch
* The clock drives the tails themselves, so the stack is two devices high and holds at 1.08 V.
.subckt latch1 D DB Q QB CK CKB VDDP VSS
XRP VDDP Q VSS rppd w=2u l=28u b=0                    ; about 3.6 kohm, 0.27 V a side at 75 uA
XRN VDDP QB VSS rppd w=2u l=28u b=0
XMKT ST CK VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2     ; track tail, 1.5x the bias diode, 75 uA at rest
XMKL SL CKB VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2    ; hold tail
XMTP QB D ST VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMTN Q DB ST VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMLP QB Q SL VSS sg13_lv_nmos w=8u l=0.13u ng=4       ; twice the track pair: regenerates at ss_hot and
XMLN Q QB SL VSS sg13_lv_nmos w=8u l=0.13u ng=4       ; sets the free-running output near 1.3 GHz
.ends latch1

* Second-stage latch, half the first stage's current at half its rate
.subckt latch2 D DB Q QB CK CKB VDDP VSS
XRP VDDP Q VSS rppd w=1u l=28u b=0                    ; about 7 kohm, 0.27 V a side at 37 uA
XRN VDDP QB VSS rppd w=1u l=28u b=0
XMKT ST CK VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1   ; track tail, 0.75x the bias diode
XMKL SL CKB VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1  ; hold tail
XMTP QB D ST VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMTN Q DB ST VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMLP QB Q SL VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMLN Q QB SL VSS sg13_lv_nmos w=4u l=0.13u ng=2
.ends latch2

* Input coupling, bias and first divide-by-2, which alone loads the buffer in most benches
.subckt prescaler_front CKP CKN Q QB VDDP VSS

* bias diode from VDDP
XRB VDDP VB VSS rppd w=0.5u l=22u b=0                 ; about 12 kohm, 50 uA at 1.2 V
XMB VB VB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1      ; same length as the tails it mirrors
XCB VB VSS cap_cmim w=10u l=10u                       ; about 150 fF, holds VB against the clock's kick

* couple the buffer onto the tails
XCCP CKP GP cap_cmim w=12u l=12u                      ; about 220 fF, over 10x the two tails it drives
XCCN CKN GN cap_cmim w=12u l=12u
XRGP VB GP VSS rppd w=0.5u l=20u b=0                  ; about 10 kohm, corner near 70 MHz
XRGN VB GN VSS rppd w=0.5u l=20u b=0

* master tracks on CKP, slave on CKN, slave fed back crossed
XM QB Q M MB GP GN VDDP VSS latch1
XS M MB Q QB GN GP VDDP VSS latch1
.ends prescaler_front

* Second divide-by-2 and the converter to CMOS
.subckt prescaler_back Q1 QB1 DIV4 VDDP VSS

* bias diode of the second stage and the converter
XRB2 VDDP VB2 VSS rppd w=0.5u l=22u b=0               ; about 12 kohm, 50 uA at 1.2 V
XMB2 VB2 VB2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XCB2 VB2 VSS cap_cmim w=10u l=10u

* couple the first stage onto the second's tails
XCC2P Q1 G2P cap_cmim w=8u l=8u                       ; about 100 fF
XCC2N QB1 G2N cap_cmim w=8u l=8u
XRG2P VB2 G2P VSS rppd w=0.5u l=40u b=0               ; about 20 kohm, corner near 80 MHz
XRG2N VB2 G2N VSS rppd w=0.5u l=40u b=0

* second divide-by-2
XM2 Q2B Q2 M2 M2B G2P G2N VDDP VSS latch2
XS2 M2 M2B Q2 Q2B G2N G2P VDDP VSS latch2

* CML to CMOS: mirror-loaded pair, then two inverters
XMAP A Q2 SA VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMAN AB Q2B SA VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMAT SA VB2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2     ; 2x the diode, 0.1 mA
XMLA AB AB VDDP VDDP sg13_lv_pmos w=4u l=0.13u ng=2
XMLB A AB VDDP VDDP sg13_lv_pmos w=4u l=0.13u ng=2
XI1P Y A VDDP VDDP sg13_lv_pmos w=3u l=0.13u ng=2     ; 3:1 puts the threshold where A's slow rise and
XI1N Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1       ; fast fall give DIV4 about 51 % duty
XI2P DIV4 Y VDDP VDDP sg13_lv_pmos w=6u l=0.13u ng=3  ; drives the counter's first flop and its wire
XI2N DIV4 Y VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
.ends prescaler_back

* Whole prescaler
.subckt prescaler CKP CKN DIV4 VDDP VSS
XF CKP CKN Q1 QB1 VDDP VSS prescaler_front
XB Q1 QB1 DIV4 VDDP VSS prescaler_back
.ends prescaler
