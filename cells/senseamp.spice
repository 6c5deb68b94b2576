* Latch sense amplifier
* Cross-coupled latch fed through PMOS isolation devices that open when SAE fires,
* so the bitlines are cut off and do not slow the regeneration.
.subckt senseamp SBL SBLB SAE PREB SO SOB VDD VSS

* isolation, on while SAE is low
xpi1 SBL SAE SO VDD sg13_lv_pmos w=1u l=0.13u
xpi2 SBLB SAE SOB VDD sg13_lv_pmos w=1u l=0.13u

* latch, L=0.2u on the NMOS pair keeps its offset sigma near 9 mV against a 100 mV split
xnl1 SO SOB tail VSS sg13_lv_nmos w=1u l=0.2u
xnl2 SOB SO tail VSS sg13_lv_nmos w=1u l=0.2u
xpl1 SO SOB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xpl2 SOB SO VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* tail switch
xnt tail SAE VSS VSS sg13_lv_nmos w=2u l=0.13u

* precharge of the latch nodes
xpp1 SO PREB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xpp2 SOB PREB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xpeq SO PREB SOB VDD sg13_lv_pmos w=0.5u l=0.13u
.ends senseamp
