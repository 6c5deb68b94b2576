* IDDT sensor and comparator
.subckt sensor VDD VSS VS TEN RST SMPA SMPB KICK CMPCLK TRIM0 TRIM1 TRIM2 TRIM3 CAL FLAG

* sense element
* About 7.8 kOhm at tt. The open's charge deficit lands on the line and reaches the hold node
* through the select while the sense element refills both, so the held difference grows with
* its resistance: 0.26u held 37 to 43 % more open difference against the fault-free pair than
* 0.13u with 0.5u selects (chain deck, five corners), at about the same ripple shift.
xsense VS VSS VDD VDD sg13_lv_pmos w=0.5u l=0.26u

* control complements
xinv_ten_n tenb TEN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xinv_ten_p tenb TEN VDD VDD sg13_lv_pmos w=1u l=0.13u
xinv_smpa_n smpab SMPA VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xinv_smpa_p smpab SMPA VDD VDD sg13_lv_pmos w=1u l=0.13u
xinv_smpb_n smpbb SMPB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xinv_smpb_p smpbb SMPB VDD VDD sg13_lv_pmos w=1u l=0.13u
xinv_kick_n kickb KICK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xinv_kick_p kickb KICK VDD VDD sg13_lv_pmos w=1u l=0.13u
xinv_cal_n calb CAL VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xinv_cal_p calb CAL VDD VDD sg13_lv_pmos w=1u l=0.13u
xinv_trim0_n trim0b TRIM0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xinv_trim0_p trim0b TRIM0 VDD VDD sg13_lv_pmos w=1u l=0.13u
xinv_trim1_n trim1b TRIM1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xinv_trim1_p trim1b TRIM1 VDD VDD sg13_lv_pmos w=1u l=0.13u
xinv_trim2_n trim2b TRIM2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xinv_trim2_p trim2b TRIM2 VDD VDD sg13_lv_pmos w=1u l=0.13u
xinv_trim3_n trim3b TRIM3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xinv_trim3_p trim3b TRIM3 VDD VDD sg13_lv_pmos w=1u l=0.13u

* release the resets in order: hold nodes, pair gates, second-stage inputs, then latch inputs
* The pair output offset is stored on the first output capacitors when the second-stage inputs
* let go, so the charge that the hold and gate switches inject as they open is stored with it.
* The second stage's own offset, with whatever the first release left on its inputs, is stored
* on the latch inputs one MIM stage later.
xinv_rst_n rstb RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xinv_rst_p rstb RST VDD VDD sg13_lv_pmos w=1u l=0.13u
xinv_rstg_n rstg rstb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xinv_rstg_p rstg rstb VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xinv_rstd1_n rstd1 rstg VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xinv_rstd1_p rstd1 rstg VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xinv_rstd2_n rstd2 rstd1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xinv_rstd2_p rstd2 rstd1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xinv_rstl_n rstlb rstd2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xinv_rstl_p rstlb rstd2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
* MIM delay stage, 0.10 ns (ff_cold) to 0.31 ns (ss_cold) after rstlb
* The latch inputs are fully released 0.44 ns (ff_cold) to 1.27 ns (ss_cold) before SMPA opens
* A's window, so no part of A's sample is stored with the offsets.
xinv_rstd3_n rstd3 rstlb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xinv_rstd3_p rstd3 rstlb VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xcrstd3 rstd3 VSS cap_cmim w=3u l=3u
* restoring inverter for the two latch-input resets
xinv_rstl2_n rstl2b rstd3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xinv_rstl2_p rstl2b rstd3 VDD VDD sg13_lv_pmos w=1u l=0.13u

* sample switches, A and B matched
xsmpa holda smpab VS VDD sg13_lv_pmos w=2u l=0.13u
xsmpb holdb smpbb VS VDD sg13_lv_pmos w=2u l=0.13u
* half-width dummies on the hold side, turned on as the switch turns off
* Each keeps about 1.6 fF of channel and overlap on VSS while the node holds.
xinv_smpa_dn smpad smpab VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xinv_smpa_dp smpad smpab VDD VDD sg13_lv_pmos w=1u l=0.13u
xinv_smpb_dn smpbd smpbb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xinv_smpb_dp smpbd smpbb VDD VDD sg13_lv_pmos w=1u l=0.13u
xdsmpa_h holda smpad holda VDD sg13_lv_pmos w=1u l=0.13u
xdsmpb_h holdb smpbd holdb VDD sg13_lv_pmos w=1u l=0.13u

* hold reset to VDD
* The reset lasts most of a clock phase, so a small switch settles the node and needs no dummy.
xrsta holda rstb VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xrstb holdb rstb VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* hold node wire, est. 4 fF each, shielded to VDD
cwholda holda VDD 4f
cwholdb holdb VDD 4f
* supply reference of the hold nodes, 40 fF each to VDD
* Between A's close and B's, a 20 mV peak, 10 MHz ripple moves VDD by up to 23 mV. Without
* these, each hold node followed VDD by only about 0.81 (the series MIM ties it to gates that
* follow the supply less), and the held difference moved by 2.5 mV at ff_cold. With them the
* chain deck gives 1.3 to 1.5 mV at four corners and the same gate signal per write current,
* since the held drop follows the sense node's recovery, not the hold capacitance.
xcvdda holda VDD cap_cmim w=5.1u l=5.1u
xcvddb holdb VDD cap_cmim w=5.1u l=5.1u

* reference divider, always on (11 uA, 13 uW)
* Switched off with TEN, vcm floated toward VDD outside test mode and took several of its 16 ns
* time constants to come back after TEST rose, while the first compares reset the gates onto it.
* tap sits about 0.083 VDD below VDD for the kick plates, taph halfway to it for the CAL unit
* and its match, vcm at half VDD for the pair gates
* 0.055 VDD gave a step of 4.50 mV per code at the gates at tt (trim bench, nominal) and left
* code 0 at -29.3 mV; 0.058 VDD aimed at 4.7 mV, the top of the plan's step budget. The 40 fF
* supply references on the hold nodes cut every kick to 0.70 of that (chain deck, tt), so the
* tap moved from 0.058 to 0.083 VDD to keep the step.
xrdiv_top VDD taph VSS rppd w=0.5u l=16.5u b=0
xrdiv_toph taph tap VSS rppd w=0.5u l=16.5u b=0
xrdiv_mid tap vcm VSS rppd w=0.5u l=166u b=0
xrdiv_bot vcm VSS VSS rppd w=0.5u l=199u b=0
* vcm decoupling, holds the level while both gates are reset onto it
xcvcm vcm VSS cap_cmim w=14u l=14u
* tap wires, est. 5 fF each
cwtap tap VSS 5f
cwtaph taph VSS 5f

* calibration kick on B, one unit, and its match on A, kicked in every compare
* B's plate idles at VDD and steps down to the half tap when KICK rises while CAL is high,
* which adds q to B's held drop during the trim search only. 1.22 um is just over the 1.14 um
* MIM minimum. A's unit is B's with CAL held high, so both hold nodes carry the same
* capacitance and switch junctions, and it raises the threshold by about q at every code.
* Both step to the half tap, which puts q near 0.9 mV at the pair gates: every fault-free
* compare flips two cells and reaches the latch 1.5 to 2 mV below a compare that flips none,
* which the search uses, so that shift adds to q against false flags.
xcth_a holda kth_a cap_cmim w=1.22u l=1.22u
xkth_a_dn1 kth_a kickb kth_as VDD sg13_lv_pmos w=1u l=0.13u
xkth_a_dn2 kth_as VSS taph VDD sg13_lv_pmos w=1u l=0.13u
xkth_a_up1 kth_a KICK VDD VDD sg13_lv_pmos w=4u l=0.13u
xkth_a_up2 kth_a VDD VDD VDD sg13_lv_pmos w=1u l=0.13u
xccal_b holdb kcal_b cap_cmim w=1.22u l=1.22u
xkcal_b_dn1 kcal_b kickb kcal_bs VDD sg13_lv_pmos w=1u l=0.13u
xkcal_b_dn2 kcal_bs calb taph VDD sg13_lv_pmos w=1u l=0.13u
xkcal_b_up1 kcal_b KICK VDD VDD sg13_lv_pmos w=4u l=0.13u
xkcal_b_up2 kcal_b CAL VDD VDD sg13_lv_pmos w=1u l=0.13u

* trim bank A, plate i steps down when KICK and TRIMi
* The 4u pull-ups hold every plate at VDD through the window whatever the code. With 1u, a plate
* held by one pull-up rather than two followed the hold node more, and the zero-input difference
* at the gates moved by 1.3 mV between codes 7 and 8 (0.13 mV with 4u).
xka0_dn1 ka0 kickb ka0s VDD sg13_lv_pmos w=1u l=0.13u
xka0_dn2 ka0s trim0b tap VDD sg13_lv_pmos w=1u l=0.13u
xka0_up1 ka0 KICK VDD VDD sg13_lv_pmos w=4u l=0.13u
xka0_up2 ka0 TRIM0 VDD VDD sg13_lv_pmos w=1u l=0.13u
xka1_dn1 ka1 kickb ka1s VDD sg13_lv_pmos w=1u l=0.13u
xka1_dn2 ka1s trim1b tap VDD sg13_lv_pmos w=1u l=0.13u
xka1_up1 ka1 KICK VDD VDD sg13_lv_pmos w=4u l=0.13u
xka1_up2 ka1 TRIM1 VDD VDD sg13_lv_pmos w=1u l=0.13u
xka2_dn1 ka2 kickb ka2s VDD sg13_lv_pmos w=1u l=0.13u
xka2_dn2 ka2s trim2b tap VDD sg13_lv_pmos w=1u l=0.13u
xka2_up1 ka2 KICK VDD VDD sg13_lv_pmos w=4u l=0.13u
xka2_up2 ka2 TRIM2 VDD VDD sg13_lv_pmos w=1u l=0.13u
xka3_dn1 ka3 kickb ka3s VDD sg13_lv_pmos w=1u l=0.13u
xka3_dn2 ka3s trim3b tap VDD sg13_lv_pmos w=1u l=0.13u
xka3_up1 ka3 KICK VDD VDD sg13_lv_pmos w=4u l=0.13u
xka3_up2 ka3 TRIM3 VDD VDD sg13_lv_pmos w=1u l=0.13u

* trim bank B, plate i steps down when KICK and not TRIMi
xkb0_dn1 kb0 kickb kb0s VDD sg13_lv_pmos w=1u l=0.13u
xkb0_dn2 kb0s TRIM0 tap VDD sg13_lv_pmos w=1u l=0.13u
xkb0_up1 kb0 KICK VDD VDD sg13_lv_pmos w=4u l=0.13u
xkb0_up2 kb0 trim0b VDD VDD sg13_lv_pmos w=1u l=0.13u
xkb1_dn1 kb1 kickb kb1s VDD sg13_lv_pmos w=1u l=0.13u
xkb1_dn2 kb1s TRIM1 tap VDD sg13_lv_pmos w=1u l=0.13u
xkb1_up1 kb1 KICK VDD VDD sg13_lv_pmos w=4u l=0.13u
xkb1_up2 kb1 trim1b VDD VDD sg13_lv_pmos w=1u l=0.13u
xkb2_dn1 kb2 kickb kb2s VDD sg13_lv_pmos w=1u l=0.13u
xkb2_dn2 kb2s TRIM2 tap VDD sg13_lv_pmos w=1u l=0.13u
xkb2_up1 kb2 KICK VDD VDD sg13_lv_pmos w=4u l=0.13u
xkb2_up2 kb2 trim2b VDD VDD sg13_lv_pmos w=1u l=0.13u
xkb3_dn1 kb3 kickb kb3s VDD sg13_lv_pmos w=1u l=0.13u
xkb3_dn2 kb3s TRIM3 tap VDD sg13_lv_pmos w=1u l=0.13u
xkb3_up1 kb3 KICK VDD VDD sg13_lv_pmos w=4u l=0.13u
xkb3_up2 kb3 trim3b VDD VDD sg13_lv_pmos w=1u l=0.13u

* trim capacitors, binary in repeated 2.9 fF units
* The trim and kick units are the hold capacitance, since their plates always sit at VDD or at
* the tap, so no separate hold capacitor loads the window.
xca0 holda ka0 cap_cmim w=1.35u l=1.35u
xca1_0 holda ka1 cap_cmim w=1.35u l=1.35u
xca1_1 holda ka1 cap_cmim w=1.35u l=1.35u
xca2_0 holda ka2 cap_cmim w=1.35u l=1.35u
xca2_1 holda ka2 cap_cmim w=1.35u l=1.35u
xca2_2 holda ka2 cap_cmim w=1.35u l=1.35u
xca2_3 holda ka2 cap_cmim w=1.35u l=1.35u
xca3_0 holda ka3 cap_cmim w=1.35u l=1.35u
xca3_1 holda ka3 cap_cmim w=1.35u l=1.35u
xca3_2 holda ka3 cap_cmim w=1.35u l=1.35u
xca3_3 holda ka3 cap_cmim w=1.35u l=1.35u
xca3_4 holda ka3 cap_cmim w=1.35u l=1.35u
xca3_5 holda ka3 cap_cmim w=1.35u l=1.35u
xca3_6 holda ka3 cap_cmim w=1.35u l=1.35u
xca3_7 holda ka3 cap_cmim w=1.35u l=1.35u
xcb0 holdb kb0 cap_cmim w=1.35u l=1.35u
xcb1_0 holdb kb1 cap_cmim w=1.35u l=1.35u
xcb1_1 holdb kb1 cap_cmim w=1.35u l=1.35u
xcb2_0 holdb kb2 cap_cmim w=1.35u l=1.35u
xcb2_1 holdb kb2 cap_cmim w=1.35u l=1.35u
xcb2_2 holdb kb2 cap_cmim w=1.35u l=1.35u
xcb2_3 holdb kb2 cap_cmim w=1.35u l=1.35u
xcb3_0 holdb kb3 cap_cmim w=1.35u l=1.35u
xcb3_1 holdb kb3 cap_cmim w=1.35u l=1.35u
xcb3_2 holdb kb3 cap_cmim w=1.35u l=1.35u
xcb3_3 holdb kb3 cap_cmim w=1.35u l=1.35u
xcb3_4 holdb kb3 cap_cmim w=1.35u l=1.35u
xcb3_5 holdb kb3 cap_cmim w=1.35u l=1.35u
xcb3_6 holdb kb3 cap_cmim w=1.35u l=1.35u
xcb3_7 holdb kb3 cap_cmim w=1.35u l=1.35u

* series capacitors onto the pair gates, about 320 fF each
* About seven times the gate's own capacitance with its Miller share, so the gates keep 0.86
* (ff_cold) to 0.91 of every move of the hold nodes, and no transfer switch divides the charge.
xcsa holda gatea cap_cmim w=14.5u l=14.5u
xcsb holdb gateb cap_cmim w=14.5u l=14.5u

* gate reset to vcm, a transmission gate
* An NMOS alone could not pull a gate down from above VDD - VTN, where the series MIM leaves
* it when the hold node rises at power-up, so the gates stayed near 1.4 V in the macro.
xgrsta gatea rstg vcm VSS sg13_lv_nmos w=1u l=0.13u
xgrstb gateb rstg vcm VSS sg13_lv_nmos w=1u l=0.13u
xgrsta_p gatea rstd1 vcm VDD sg13_lv_pmos w=1u l=0.13u
xgrstb_p gateb rstd1 vcm VDD sg13_lv_pmos w=1u l=0.13u
* gate wire, est. 2 fF each, shielded to VDD like the hold nodes, so that the gates follow
* the supply with them (to VSS, the same 2 fF moved the ripple shift by 0.5 mV at ff_cold)
cwgatea gatea VDD 2f
cwgateb gateb VDD 2f

* bias, 5 uA reference, off with TEN low
xbias_en rtop tenb VDD VDD sg13_lv_pmos w=1u l=0.13u
xrref rtop bias VSS rppd w=0.5u l=300u b=0
xbias_diode bias bias VSS VSS sg13_lv_nmos w=2u l=2u
xbias_off bias tenb VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* preamp, 10 uA tail (2x mirror)
* With the gates at half VDD the pair keeps 0.28 V across drain and source at fs_hot. 5 uA a
* side at 0.8 uA/um sits at gm/ID 18 to 21, and about 100 kOhm loads give a gain of 6.1
* (sf_hot) to 8.4 (ff_cold). The pair's offset is stored on the output capacitors, so it is
* sized for gain and gate capacitance, not matching.
xtail tail bias VSS VSS sg13_lv_nmos w=4u l=2u ng=2
xpaira outa gatea tail VSS sg13_lv_nmos w=6u l=0.5u ng=2
xpairb outb gateb tail VSS sg13_lv_nmos w=6u l=0.5u ng=2
xloada VDD outa VSS rppd w=0.5u l=220u b=0
xloadb VDD outb VSS rppd w=0.5u l=220u b=0

* output offset storage, 40 fF each onto the second stage's inputs, reset to vcm
* The inputs sit at vcm like the pair gates. Near VDD they left only 26 mV across the second
* pair at tt. A transmission gate is used because the stored outputs swing both ways.
xcoa outa in2a cap_cmim w=5.1u l=5.1u
xcob outb in2b cap_cmim w=5.1u l=5.1u
xi2rsta in2a rstd2 vcm VSS sg13_lv_nmos w=0.5u l=0.13u
xi2rstb in2b rstd2 vcm VSS sg13_lv_nmos w=0.5u l=0.13u
xi2rsta_p in2a rstlb vcm VDD sg13_lv_pmos w=0.5u l=0.13u
xi2rstb_p in2b rstlb vcm VDD sg13_lv_pmos w=0.5u l=0.13u

* second stage, 10 uA tail (2x mirror), crossed so that latb rises with outb
* Its offset is stored like the first pair's, so the 2/0.26 pair is sized for input
* capacitance, about 11 fF with its Miller share on each 40 fF storage node. About 100 kOhm
* loads give a gain of 5.0 (sf_hot) to 6.7 (ff_cold) with a 1.2 to 1.7 ns time constant and
* keep 0.42 V across the pair at fs_hot. A larger drop would leave too little of that.
xtail2 tail2 bias VSS VSS sg13_lv_nmos w=4u l=2u ng=2
xpair2a out2b in2a tail2 VSS sg13_lv_nmos w=2u l=0.26u
xpair2b out2a in2b tail2 VSS sg13_lv_nmos w=2u l=0.26u
xload2a VDD out2a VSS rppd w=0.5u l=200u b=0
xload2b VDD out2b VSS rppd w=0.5u l=200u b=0

* second output offset storage, 40 fF each onto latch inputs reset to VDD
* Between A's sample and B's, the latch inputs carry A's whole signal times the chain gain, and
* lata rides up to about 0.16 V above VDD at a normal write charge. At three times that charge
* (0.27 V above VDD at sf_hot) the reset PMOS conducted backwards and moved the stored
* difference by about 20 mV in 10 ns, about 1 mV at the pair gates.
xco2a out2a lata cap_cmim w=5.1u l=5.1u
xco2b out2b latb cap_cmim w=5.1u l=5.1u
xlrsta lata rstl2b VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xlrstb latb rstl2b VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* latch comparator, precharged while CMPCLK is low
* latb above lata (drop B larger) pulls saon low. The chain from the pair gates to the latch
* inputs has a gain of about 30 at tt, which divides the latch's own offset (about 20 mV
* sigma) down to well under 1 mV at the gates. The 4/0.5 inputs put about 13 fF on each
* storage capacitor. The cross-coupled NMOS are 2/0.26: at 2/0.5 they cut a lone latch's offset
* from 22 to 15 mV sigma, but at fs_hot both outputs sat near 0.5 V through CMPCLK's 0.52 ns
* and a compare 0.5 mV beyond the threshold did not split them by half VDD before the clock
* fell (chain deck, one sample); 2/0.26 resolves it in 0.41 ns.
xsa_tail sat CMPCLK VSS VSS sg13_lv_nmos w=2u l=0.13u
xsa_inp sax latb sat VSS sg13_lv_nmos w=4u l=0.5u
xsa_inn say lata sat VSS sg13_lv_nmos w=4u l=0.5u
xsa_ln saon saop sax VSS sg13_lv_nmos w=2u l=0.26u
xsa_lp saop saon say VSS sg13_lv_nmos w=2u l=0.26u
xsa_pn saon saop VDD VDD sg13_lv_pmos w=1u l=0.26u
xsa_pp saop saon VDD VDD sg13_lv_pmos w=1u l=0.26u
xsa_pre_on saon CMPCLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xsa_pre_op saop CMPCLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xsa_pre_x sax CMPCLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xsa_pre_y say CMPCLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* comparator output inverters
* Give both comparator outputs the same load whatever state the flag latch holds.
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
