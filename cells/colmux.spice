* Column multiplexer, 2:1
* PMOS read pass to the sense amplifier, NMOS write pass from the write driver.
* The read pass opens on reads only, so a write never reaches the sense amplifier and the output latch.
.subckt colmux BL0 BLB0 BL1 BLB1 SBL SBLB WBL WBLB A0 WEN VDD VSS

* column select, A0 high picks column 1
xna0 a0b A0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpa0 a0b A0 VDD VDD sg13_lv_pmos w=1u l=0.13u

* read select, low active: NOR then inverter gives OR(column not picked, write)
xnr0a r0 A0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xnr0b r0 WEN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpr0a r0x A0 VDD VDD sg13_lv_pmos w=1u l=0.13u
xpr0b r0 WEN r0x VDD sg13_lv_pmos w=1u l=0.13u
xnr0 rd0b r0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpr0 rd0b r0 VDD VDD sg13_lv_pmos w=1u l=0.13u
xnr1a r1 a0b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xnr1b r1 WEN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpr1a r1x a0b VDD VDD sg13_lv_pmos w=1u l=0.13u
xpr1b r1 WEN r1x VDD sg13_lv_pmos w=1u l=0.13u
xnr1 rd1b r1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpr1 rd1b r1 VDD VDD sg13_lv_pmos w=1u l=0.13u

* read pass, passes a 100 mV split near VDD with little loss
xprd0 BL0 rd0b SBL VDD sg13_lv_pmos w=1u l=0.13u
xprd0b BLB0 rd0b SBLB VDD sg13_lv_pmos w=1u l=0.13u
xprd1 BL1 rd1b SBL VDD sg13_lv_pmos w=1u l=0.13u
xprd1b BLB1 rd1b SBLB VDD sg13_lv_pmos w=1u l=0.13u

* write pass, wide so the bitline reaches 0.1 V within 0.3 ns at sf_hot, ron nmos tt 733 ohm um
xnwr0 BL0 a0b WBL VSS sg13_lv_nmos w=2u l=0.13u
xnwr0b BLB0 a0b WBLB VSS sg13_lv_nmos w=2u l=0.13u
xnwr1 BL1 A0 WBL VSS sg13_lv_nmos w=2u l=0.13u
xnwr1b BLB1 A0 WBLB VSS sg13_lv_nmos w=2u l=0.13u
.ends colmux
