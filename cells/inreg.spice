* Input registers
* Static master-slave flip-flops, one per input, plus a second stage for
* TEST and the sensed-line select so ctrl can see what changed since the last cycle.
.subckt inreg_dff D CK Q VDD VSS

* local clock phases
xnck1 ckb CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpck1 ckb CK VDD VDD sg13_lv_pmos w=1u l=0.13u
xnck2 cki ckb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpck2 cki ckb VDD VDD sg13_lv_pmos w=1u l=0.13u

* master, open while CK is low
xnt1 D ckb m VSS sg13_lv_nmos w=0.5u l=0.13u
xpt1 D cki m VDD sg13_lv_pmos w=0.5u l=0.13u
xnm1 mb m VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpm1 mb m VDD VDD sg13_lv_pmos w=1u l=0.13u
* keeper inverter kept at minimum so the input gate always wins
xnm2 mf mb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpm2 mf mb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xnt2 mf cki m VSS sg13_lv_nmos w=0.3u l=0.13u
xpt2 mf ckb m VDD sg13_lv_pmos w=0.3u l=0.13u

* slave, open while CK is high
xnt3 mb cki s VSS sg13_lv_nmos w=0.5u l=0.13u
xpt3 mb ckb s VDD sg13_lv_pmos w=0.5u l=0.13u
* output inverter, 4 fanouts plus 100 um of wire
xns1 Q s VSS VSS sg13_lv_nmos w=1u l=0.13u
xps1 Q s VDD VDD sg13_lv_pmos w=2u l=0.13u
xns2 sf Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xps2 sf Q VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xnt4 sf ckb s VSS sg13_lv_nmos w=0.3u l=0.13u
xpt4 sf cki s VDD sg13_lv_pmos w=0.3u l=0.13u
.ends inreg_dff

.subckt inreg CK CEN WEN A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 TEST TSEL TCMP CAL
+ CENQ WENQ A0Q A1Q A2Q A3Q A4Q D0Q D1Q D2Q D3Q D4Q D5Q D6Q D7Q TESTQ TSELQ TCMPQ CALQ
+ TESTP LP0 LP1 LP2 LP3 VDD VSS

* control
xcen CEN CK CENQ VDD VSS inreg_dff
xwen WEN CK WENQ VDD VSS inreg_dff
xtest TEST CK TESTQ VDD VSS inreg_dff
xtsel TSEL CK TSELQ VDD VSS inreg_dff
xtcmp TCMP CK TCMPQ VDD VSS inreg_dff
xcal CAL CK CALQ VDD VSS inreg_dff

* address
xa0 A0 CK A0Q VDD VSS inreg_dff
xa1 A1 CK A1Q VDD VSS inreg_dff
xa2 A2 CK A2Q VDD VSS inreg_dff
xa3 A3 CK A3Q VDD VSS inreg_dff
xa4 A4 CK A4Q VDD VSS inreg_dff

* data
xd0 D0 CK D0Q VDD VSS inreg_dff
xd1 D1 CK D1Q VDD VSS inreg_dff
xd2 D2 CK D2Q VDD VSS inreg_dff
xd3 D3 CK D3Q VDD VSS inreg_dff
xd4 D4 CK D4Q VDD VSS inreg_dff
xd5 D5 CK D5Q VDD VSS inreg_dff
xd6 D6 CK D6Q VDD VSS inreg_dff
xd7 D7 CK D7Q VDD VSS inreg_dff

* previous cycle of TEST and line select (row pair and column parity)
xtestp TESTQ CK TESTP VDD VSS inreg_dff
xlp0 A2Q CK LP0 VDD VSS inreg_dff
xlp1 A3Q CK LP1 VDD VSS inreg_dff
xlp2 A4Q CK LP2 VDD VSS inreg_dff
xlp3 A0Q CK LP3 VDD VSS inreg_dff
.ends inreg
