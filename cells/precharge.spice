* Bitline precharge
.subckt precharge BL BLB PREB VDD

* restores est. 30 fF of bitline (16 cells, 50 um) in under 0.3 ns at tt, ron pmos tt 1978 ohm um
xpbl BL PREB VDD VDD sg13_lv_pmos w=1u l=0.13u
xpblb BLB PREB VDD VDD sg13_lv_pmos w=1u l=0.13u

* equalize
xpeq BL PREB BLB VDD sg13_lv_pmos w=0.5u l=0.13u
.ends precharge
