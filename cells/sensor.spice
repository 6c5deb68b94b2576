* IDDT sensor and comparator
.subckt sensor VDD VSS VS TEN HRSTA HRSTB SMPA SMPB KICK XFER GRST CMPCLK TRIM0 TRIM1 TRIM2 TRIM3 FLAG

* sense element
* About 3.7 kOhm at tt and 5 kOhm at ss_cold. The written cell draws about 6 fC and the
* line, VS and hold node carry about 500 fF, so the drop follows charge rather than
* current. Slower devices add little signal and leave VS recovering into the next window.
xsense VS VSS VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* control complements
xinv_ten_n tenb TEN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xinv_ten_p tenb TEN VDD VDD sg13_lv_pmos w=1u l=0.13u
xinv_hrsta_n hrstab HRSTA VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xinv_hrsta_p hrstab HRSTA VDD VDD sg13_lv_pmos w=1u l=0.13u
xinv_hrstb_n hrstbb HRSTB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xinv_hrstb_p hrstbb HRSTB VDD VDD sg13_lv_pmos w=1u l=0.13u
xinv_smpa_n smpab SMPA VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xinv_smpa_p smpab SMPA VDD VDD sg13_lv_pmos w=1u l=0.13u
xinv_smpb_n smpbb SMPB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xinv_smpb_p smpbb SMPB VDD VDD sg13_lv_pmos w=1u l=0.13u
xinv_grst_n grstb GRST VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xinv_grst_p grstb GRST VDD VDD sg13_lv_pmos w=1u l=0.13u
xinv_xfer_n xferb XFER VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xinv_xfer_p xferb XFER VDD VDD sg13_lv_pmos w=1u l=0.13u
xinv_kick_n kickb KICK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xinv_kick_p kickb KICK VDD VDD sg13_lv_pmos w=1u l=0.13u
xinv_trim0_n trim0b TRIM0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xinv_trim0_p trim0b TRIM0 VDD VDD sg13_lv_pmos w=1u l=0.13u
xinv_trim1_n trim1b TRIM1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xinv_trim1_p trim1b TRIM1 VDD VDD sg13_lv_pmos w=1u l=0.13u
xinv_trim2_n trim2b TRIM2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xinv_trim2_p trim2b TRIM2 VDD VDD sg13_lv_pmos w=1u l=0.13u
xinv_trim3_n trim3b TRIM3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xinv_trim3_p trim3b TRIM3 VDD VDD sg13_lv_pmos w=1u l=0.13u

* sample and reset switches, A and B matched
* A 4 um sample switch gained only 0.3 mV of held signal in the smoke bench, so it stays at
* 2 um.
xsmpa holda smpab VS VDD sg13_lv_pmos w=2u l=0.13u
xsmpb holdb smpbb VS VDD sg13_lv_pmos w=2u l=0.13u
* half-width dummies on the hold side of each sample switch, turned on as it turns off
* Without them the switch's channel charge lifted the hold node by 12 to 15 mV at the close,
* which cost about 3.6 mV of an 8 mV signal (smoke bench at tt, schematic). Dummies on the VS
* side as well stopped the sensor bench twice in 40 runs on a too small time step at VS, and
* VS's own charge does not reach a hold node that is already cut off, so there are none.
xinv_smpa_dn smpad smpab VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xinv_smpa_dp smpad smpab VDD VDD sg13_lv_pmos w=1u l=0.13u
xinv_smpb_dn smpbd smpbb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xinv_smpb_dp smpbd smpbb VDD VDD sg13_lv_pmos w=1u l=0.13u
xdsmpa_h holda smpad holda VDD sg13_lv_pmos w=1u l=0.13u
xdsmpb_h holdb smpbd holdb VDD sg13_lv_pmos w=1u l=0.13u
* reset settles 160 fF to 1 % within the 0.4 ns pulse, so no drop carries over
xrsta holda hrstab VDD VDD sg13_lv_pmos w=6u l=0.13u
xrstb holdb hrstbb VDD VDD sg13_lv_pmos w=6u l=0.13u
* half-width dummies on the hold side of each reset switch, turned on as it turns off
* Without them the reset's channel charge lifted the hold node by tens of mV, which the
* opening sample switch shared onto VS just before the write.
xinv_hrsta_dn hrstad hrstab VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xinv_hrsta_dp hrstad hrstab VDD VDD sg13_lv_pmos w=1u l=0.13u
xinv_hrstb_dn hrstbd hrstbb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xinv_hrstb_dp hrstbd hrstbb VDD VDD sg13_lv_pmos w=1u l=0.13u
xdrsta holda hrstad holda VDD sg13_lv_pmos w=3u l=0.13u
xdrstb holdb hrstbd holdb VDD sg13_lv_pmos w=3u l=0.13u

* hold capacitors, 60 fF each
* Kept small because the hold node loads VS during the window, and the drop is set by charge.
* Top plate on the hold node, so the bottom plate's substrate parasitic lands on VDD.
xcha holda VDD cap_cmim w=6.3u l=6.3u
xchb holdb VDD cap_cmim w=6.3u l=6.3u

* kick reference tap, about 0.067 VDD below VDD, off with TEN low
* The tap and every kick plate sit at or near VDD, so each hold node is referred to VDD through
* its kick units as well as through its hold capacitor. With the plates at VSS about half of
* each hold node hung on VSS, and a supply that moved between the A and B samples (20 mV at
* 10 MHz in the ripple bench) shifted the held difference by 5.4 mV.
xrtap_top VDD tap VSS rppd w=0.5u l=25u b=0
xrtap_bot tap tapn VSS rppd w=0.5u l=350u b=0
xtap_en tapn TEN VSS VSS sg13_lv_nmos w=1u l=0.13u

* threshold kick on A, dummy on B
* The plates idle at VDD and step down to the tap when KICK rises, which adds to A's held drop.
* A falls by about 1.4 mV, which with the half step of the trim banks gives about 3.5 mV at
* code 8, midway between the held difference of a fault-free pair (about 0.3 mV) and of
* a pair whose A cell carries the 500 kOhm pull-up open (about 6.6 mV) in the smoke bench
* at tt. 1.22 um is just over the 1.14 um MIM minimum.
* KICK must stay high until XFER has fallen, because its falling edge kicks the hold nodes back.
* The plate switches are PMOS, 1 um, which pass the near-VDD tap with full overdrive.
xcth_a holda kth_a cap_cmim w=1.22u l=1.22u
xkth_a_dn kth_a kickb tap VDD sg13_lv_pmos w=1u l=0.13u
xkth_a_up kth_a KICK VDD VDD sg13_lv_pmos w=1u l=0.13u
xcth_b holdb VDD cap_cmim w=1.22u l=1.22u

* trim bank A, plate i steps down when KICK and TRIMi
xka0_dn1 ka0 kickb ka0s VDD sg13_lv_pmos w=1u l=0.13u
xka0_dn2 ka0s trim0b tap VDD sg13_lv_pmos w=1u l=0.13u
xka0_up1 ka0 KICK VDD VDD sg13_lv_pmos w=1u l=0.13u
xka0_up2 ka0 TRIM0 VDD VDD sg13_lv_pmos w=1u l=0.13u
xka1_dn1 ka1 kickb ka1s VDD sg13_lv_pmos w=1u l=0.13u
xka1_dn2 ka1s trim1b tap VDD sg13_lv_pmos w=1u l=0.13u
xka1_up1 ka1 KICK VDD VDD sg13_lv_pmos w=1u l=0.13u
xka1_up2 ka1 TRIM1 VDD VDD sg13_lv_pmos w=1u l=0.13u
xka2_dn1 ka2 kickb ka2s VDD sg13_lv_pmos w=1u l=0.13u
xka2_dn2 ka2s trim2b tap VDD sg13_lv_pmos w=1u l=0.13u
xka2_up1 ka2 KICK VDD VDD sg13_lv_pmos w=1u l=0.13u
xka2_up2 ka2 TRIM2 VDD VDD sg13_lv_pmos w=1u l=0.13u
xka3_dn1 ka3 kickb ka3s VDD sg13_lv_pmos w=1u l=0.13u
xka3_dn2 ka3s trim3b tap VDD sg13_lv_pmos w=1u l=0.13u
xka3_up1 ka3 KICK VDD VDD sg13_lv_pmos w=1u l=0.13u
xka3_up2 ka3 TRIM3 VDD VDD sg13_lv_pmos w=1u l=0.13u

* trim bank B, plate i steps down when KICK and not TRIMi
xkb0_dn1 kb0 kickb kb0s VDD sg13_lv_pmos w=1u l=0.13u
xkb0_dn2 kb0s TRIM0 tap VDD sg13_lv_pmos w=1u l=0.13u
xkb0_up1 kb0 KICK VDD VDD sg13_lv_pmos w=1u l=0.13u
xkb0_up2 kb0 trim0b VDD VDD sg13_lv_pmos w=1u l=0.13u
xkb1_dn1 kb1 kickb kb1s VDD sg13_lv_pmos w=1u l=0.13u
xkb1_dn2 kb1s TRIM1 tap VDD sg13_lv_pmos w=1u l=0.13u
xkb1_up1 kb1 KICK VDD VDD sg13_lv_pmos w=1u l=0.13u
xkb1_up2 kb1 trim1b VDD VDD sg13_lv_pmos w=1u l=0.13u
xkb2_dn1 kb2 kickb kb2s VDD sg13_lv_pmos w=1u l=0.13u
xkb2_dn2 kb2s TRIM2 tap VDD sg13_lv_pmos w=1u l=0.13u
xkb2_up1 kb2 KICK VDD VDD sg13_lv_pmos w=1u l=0.13u
xkb2_up2 kb2 trim2b VDD VDD sg13_lv_pmos w=1u l=0.13u
xkb3_dn1 kb3 kickb kb3s VDD sg13_lv_pmos w=1u l=0.13u
xkb3_dn2 kb3s TRIM3 tap VDD sg13_lv_pmos w=1u l=0.13u
xkb3_up1 kb3 KICK VDD VDD sg13_lv_pmos w=1u l=0.13u
xkb3_up2 kb3 trim3b VDD VDD sg13_lv_pmos w=1u l=0.13u

* trim capacitors, binary in repeated 3.6 fF units
xca0 holda ka0 cap_cmim w=1.5u l=1.5u
xca1_0 holda ka1 cap_cmim w=1.5u l=1.5u
xca1_1 holda ka1 cap_cmim w=1.5u l=1.5u
xca2_0 holda ka2 cap_cmim w=1.5u l=1.5u
xca2_1 holda ka2 cap_cmim w=1.5u l=1.5u
xca2_2 holda ka2 cap_cmim w=1.5u l=1.5u
xca2_3 holda ka2 cap_cmim w=1.5u l=1.5u
xca3_0 holda ka3 cap_cmim w=1.5u l=1.5u
xca3_1 holda ka3 cap_cmim w=1.5u l=1.5u
xca3_2 holda ka3 cap_cmim w=1.5u l=1.5u
xca3_3 holda ka3 cap_cmim w=1.5u l=1.5u
xca3_4 holda ka3 cap_cmim w=1.5u l=1.5u
xca3_5 holda ka3 cap_cmim w=1.5u l=1.5u
xca3_6 holda ka3 cap_cmim w=1.5u l=1.5u
xca3_7 holda ka3 cap_cmim w=1.5u l=1.5u
xcb0 holdb kb0 cap_cmim w=1.5u l=1.5u
xcb1_0 holdb kb1 cap_cmim w=1.5u l=1.5u
xcb1_1 holdb kb1 cap_cmim w=1.5u l=1.5u
xcb2_0 holdb kb2 cap_cmim w=1.5u l=1.5u
xcb2_1 holdb kb2 cap_cmim w=1.5u l=1.5u
xcb2_2 holdb kb2 cap_cmim w=1.5u l=1.5u
xcb2_3 holdb kb2 cap_cmim w=1.5u l=1.5u
xcb3_0 holdb kb3 cap_cmim w=1.5u l=1.5u
xcb3_1 holdb kb3 cap_cmim w=1.5u l=1.5u
xcb3_2 holdb kb3 cap_cmim w=1.5u l=1.5u
xcb3_3 holdb kb3 cap_cmim w=1.5u l=1.5u
xcb3_4 holdb kb3 cap_cmim w=1.5u l=1.5u
xcb3_5 holdb kb3 cap_cmim w=1.5u l=1.5u
xcb3_6 holdb kb3 cap_cmim w=1.5u l=1.5u
xcb3_7 holdb kb3 cap_cmim w=1.5u l=1.5u

* transfer and gate reset
xxfera gatea xferb holda VDD sg13_lv_pmos w=1u l=0.13u
xxferb gateb xferb holdb VDD sg13_lv_pmos w=1u l=0.13u
xgrsta gatea grstb VDD VDD sg13_lv_pmos w=2u l=0.13u
xgrstb gateb grstb VDD VDD sg13_lv_pmos w=2u l=0.13u

* bias, 5 uA reference, off with TEN low
xbias_en rtop tenb VDD VDD sg13_lv_pmos w=1u l=0.13u
xrref rtop bias VSS rppd w=0.5u l=300u b=0
xbias_diode bias bias VSS VSS sg13_lv_nmos w=2u l=2u
xbias_off bias tenb VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* preamp, 20 uA tail (4x mirror), tail at gmid nmos tt L=2.0u gm/ID=17
* W L = 16 um2 per side for 1.4 mV input sigma, 10 uA a side sits at gmid nmos tt L=1.0u gm/ID=21 (0.58 uA/um).
xtail tail bias VSS VSS sg13_lv_nmos w=8u l=2u ng=4
xpaira outa gatea tail VSS sg13_lv_nmos w=16u l=1u ng=4
xpairb outb gateb tail VSS sg13_lv_nmos w=16u l=1u ng=4
xloada VDD outa VSS rppd w=1u l=77u b=0
xloadb VDD outb VSS rppd w=1u l=77u b=0

* output filter caps, 100 fF each
* They absorb the comparator kickback, which otherwise swamps the preamp output difference.
xcouta outa VDD cap_cmim w=8.2u l=8.2u
xcoutb outb VDD cap_cmim w=8.2u l=8.2u

* latch comparator, precharged while CMPCLK is low
* outb above outa (drop B larger) pulls saon low.
xsa_tail sat CMPCLK VSS VSS sg13_lv_nmos w=2u l=0.13u
xsa_inp sax outb sat VSS sg13_lv_nmos w=2u l=0.5u
xsa_inn say outa sat VSS sg13_lv_nmos w=2u l=0.5u
xsa_ln saon saop sax VSS sg13_lv_nmos w=1u l=0.13u
xsa_lp saop saon say VSS sg13_lv_nmos w=1u l=0.13u
xsa_pn saon saop VDD VDD sg13_lv_pmos w=1u l=0.13u
xsa_pp saop saon VDD VDD sg13_lv_pmos w=1u l=0.13u
xsa_pre_on saon CMPCLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xsa_pre_op saop CMPCLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xsa_pre_x sax CMPCLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xsa_pre_y say CMPCLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* comparator output inverters
* Give both comparator outputs the same load whatever state the flag latch holds.
* Driving the latch gates directly biased the decision toward the previous FLAG.
xset_in_n setp saon VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xset_in_p setp saon VDD VDD sg13_lv_pmos w=1u l=0.13u
xrst_in_n rstp saop VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xrst_in_p rstp saop VDD VDD sg13_lv_pmos w=1u l=0.13u

* flag latch, NOR pair, holds while both pulses are low
xq_n1 flagq rstp VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xq_n2 flagq flagqb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xq_p1 nq rstp VDD VDD sg13_lv_pmos w=1u l=0.13u
xq_p2 flagq flagqb nq VDD sg13_lv_pmos w=1u l=0.13u
xqb_n1 flagqb setp VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xqb_n2 flagqb flagq VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xqb_p1 nqb setp VDD VDD sg13_lv_pmos w=1u l=0.13u
xqb_p2 flagqb flagq nqb VDD sg13_lv_pmos w=1u l=0.13u

* output driver for about 20 fF
xout_n FLAG flagqb VSS VSS sg13_lv_nmos w=1u l=0.13u
xout_p FLAG flagqb VDD VDD sg13_lv_pmos w=2u l=0.13u
.ends sensor
