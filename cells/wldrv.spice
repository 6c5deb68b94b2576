* Word-line driver
* NAND2 of the row select and the word-line pulse, then an inverter for the word line.
.subckt wldrv RS WLEN WL VDD VSS

* gate with the pulse
xna wlb RS x VSS sg13_lv_nmos w=1u l=0.13u
xnb x WLEN VSS VSS sg13_lv_nmos w=1u l=0.13u
xpa wlb RS VDD VDD sg13_lv_pmos w=1u l=0.13u
xpb wlb WLEN VDD VDD sg13_lv_pmos w=1u l=0.13u

* driver for 16 access gate pairs (est. 45 fF with 70 um of Metal1), delay tt Wn=2u 50 fF: 61 ps
xnd WL wlb VSS VSS sg13_lv_nmos w=2u l=0.13u
xpd WL wlb VDD VDD sg13_lv_pmos w=4u l=0.13u
.ends wldrv
