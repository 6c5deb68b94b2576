* Write driver
* Pulls one side low while WE is high and leaves the other side precharged.
.subckt wrdrv D WE WBL WBLB VDD VSS

* data complement
xnd db D VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpd db D VDD VDD sg13_lv_pmos w=1u l=0.13u

* stacked pull-downs, 2 x 3u in series match the 2u write pass for a 0.2 ns bitline fall at tt
xnwa WBL db x1 VSS sg13_lv_nmos w=3u l=0.13u
xnwb x1 WE VSS VSS sg13_lv_nmos w=3u l=0.13u
xnwc WBLB D x2 VSS sg13_lv_nmos w=3u l=0.13u
xnwd x2 WE VSS VSS sg13_lv_nmos w=3u l=0.13u
.ends wrdrv
