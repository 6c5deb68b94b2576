* Output latch and driver
* NAND set-reset latch on the sense-amplifier nodes. Both nodes sit high between reads,
* which holds the latch, so DOUT keeps its value until the next read.
.subckt dout SO SOB DOUT VDD VSS

* set-reset latch
xn1a q SO n1 VSS sg13_lv_nmos w=0.5u l=0.13u
xn1b n1 qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xp1a q SO VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xp1b q qb VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xn2a qb SOB n2 VSS sg13_lv_nmos w=0.5u l=0.13u
xn2b n2 q VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xp2a qb SOB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xp2b qb q VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* driver for 20 fF, delay tt Wn=2u 20 fF: 37 ps
xnb1 qbb qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpb1 qbb qb VDD VDD sg13_lv_pmos w=1u l=0.13u
xnb2 DOUT qbb VSS VSS sg13_lv_nmos w=2u l=0.13u
xpb2 DOUT qbb VDD VDD sg13_lv_pmos w=4u l=0.13u
.ends dout
