* 6T bit cell
* N-well on VDD, so the pull-ups see body bias when the row-pair line droops in test mode.
* Sizes target the neighbor mismatch budget rather than density (A_VT 3.9 mV um NMOS, 2.2 mV um PMOS).
.subckt bitcell BL BLB WL VCC VDD VSS

* pull-ups, long channel for contention-current matching
xpu1 Q QB VCC VDD sg13_lv_pmos w=0.5u l=0.26u
xpu2 QB Q VCC VDD sg13_lv_pmos w=0.5u l=0.26u

* pull-downs, cell ratio 1.5 over the access devices for read stability
xpd1 Q QB VSS VSS sg13_lv_nmos w=1.2u l=0.2u
xpd2 QB Q VSS VSS sg13_lv_nmos w=1.2u l=0.2u

* access devices, several times the pull-up for write margin
xpg1 BL WL Q VSS sg13_lv_nmos w=0.8u l=0.2u
xpg2 BLB WL QB VSS sg13_lv_nmos w=0.8u l=0.2u
.ends bitcell
