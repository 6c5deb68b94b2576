* COMET control block
.subckt ctrl CLK CENQ WENQ TESTQ TSELQ TCMPQ TESTP LQ0 LQ1 LQ2 LQ3 LP0 LP1 LP2 LP3 WLEN PREB WE SAE RST SMPA SMPB KICK SENSEN CMPCLK VDD VSS

* buffer the clock, each copy drives about 10 fF of gates
xclkb CLK clkb VDD VSS ctrl_inv wn=1u wp=2u
xclkt clkb clkt VDD VSS ctrl_inv wn=1u wp=2u
xrrst CLK rrst VDD VSS ctrl_inv wn=1u wp=2u

* build the delay line, one tap per timing edge (rise times after CLK at tt)
* Each MIM stage is a small inverter into a MIM load, so the delay follows the drive current over
* corners. ta closes the input settling time and tb the decode settling time, so no gate opens on
* stale inputs from the previous cycle.
* ta 0.46 ns, after the input registers have settled
* At ss_cold a ta of 0.26 ns (tt) came before WENQ had fallen after a write, so WE pulsed in
* the next read and wrote the read cell. A MIM stage now comes first, then a tapered chain
* because a MIM stage is too slow into the 20 fF fanout of ta.
xd0 clkt ta0 VDD VSS ctrl_delay cw=3u
xd1a ta0 ta1 VDD VSS ctrl_inv wn=0.3u wp=0.6u
xd1b ta1 ta2 VDD VSS ctrl_inv wn=0.5u wp=1u
xd1c ta2 ta3 VDD VSS ctrl_inv wn=1u wp=2u
xd1d ta3 ta VDD VSS ctrl_inv wn=2u wp=4u
* tb 0.59 ns, after the guard decode has settled (about 0.3 ns after CLK at tt)
xd2 ta tb VDD VSS ctrl_delay cw=1.14u
* tc 0.75 ns
xd3 tb tc VDD VSS ctrl_delay cw=1.6u
* tr 1.15 ns, opens the sample window, 0.55 ns after the bypass has let go of the line
xd3r tc tr VDD VSS ctrl_delay cw=5.4u
* tw 1.45 ns, starts a test-write word line, after the hold node has settled onto VS
xd3w tr tw VDD VSS ctrl_delay cw=4.4u
* td 1.29 ns, sense enable after a 100 mV bit line split
xd4a tc tcd VDD VSS ctrl_delay cw=4u
xd4b tcd td VDD VSS ctrl_delay cw=4u
* te 1.4 ns, ends the read word line
xd5a td tdb VDD VSS ctrl_inv wn=0.5u wp=1u
xd5b tdb te VDD VSS ctrl_inv wn=1u wp=2u
* tf 1.5 ns
xd6 te tf VDD VSS ctrl_delay cw=1u
* tg 2.66 ns, ends the write word line, 1.2 ns after a test write started it at tw
xd7a tf tfg VDD VSS ctrl_delay cw=7u
xd7b tfg tg VDD VSS ctrl_delay cw=7u
* th 2.82 ns, ends SAE, WE and GRST
xd8 tg th VDD VSS ctrl_delay cw=1.7u
* ti 2.94 ns, precharge resumes a stage after SAE has fallen
xd9 th ti VDD VSS ctrl_delay cw=1.4u

* invert the taps that close windows
xthn th thn VDD VSS ctrl_inv wn=1u wp=2u
xtin ti tin VDD VSS ctrl_inv wn=1u wp=2u

* delay the sample start by two gates
xtr1 tr tr1 VDD VSS ctrl_inv wn=0.5u wp=1u
xtr2 tr1 tr2 VDD VSS ctrl_inv wn=1u wp=2u

* decode the cycle type
* The decode is sized for speed (1 to 2 um), because the test outputs wait for it at tb.
xwenn WENQ wenn VDD VSS ctrl_inv wn=1u wp=2u
xwrn CENQ WENQ wrn VDD VSS ctrl_nand2 wn=1.5u wp=1.5u
xwr wrn wr VDD VSS ctrl_inv wn=1u wp=2u
xtseln TSELQ tseln VDD VSS ctrl_inv wn=1u wp=2u
xtstn TESTQ TESTP tstn VDD VSS ctrl_nand2 wn=1.5u wp=1.5u

* compare the sensed line (row pair and column parity) with the previous cycle
xlqn0 LQ0 lqn0 VDD VSS ctrl_inv wn=1u wp=2u
xlpn0 LP0 lpn0 VDD VSS ctrl_inv wn=1u wp=2u
xeq0 LQ0 lpn0 lqn0 LP0 eq0 VDD VSS ctrl_aoi22 wn=2u wp=4u
xlqn1 LQ1 lqn1 VDD VSS ctrl_inv wn=1u wp=2u
xlpn1 LP1 lpn1 VDD VSS ctrl_inv wn=1u wp=2u
xeq1 LQ1 lpn1 lqn1 LP1 eq1 VDD VSS ctrl_aoi22 wn=2u wp=4u
xlqn2 LQ2 lqn2 VDD VSS ctrl_inv wn=1u wp=2u
xlpn2 LP2 lpn2 VDD VSS ctrl_inv wn=1u wp=2u
xeq2 LQ2 lpn2 lqn2 LP2 eq2 VDD VSS ctrl_aoi22 wn=2u wp=4u
* LQ3 is the column parity, which picks one of the two lines of a row pair
xlqn3 LQ3 lqn3 VDD VSS ctrl_inv wn=1u wp=2u
xlpn3 LP3 lpn3 VDD VSS ctrl_inv wn=1u wp=2u
xeq3 LQ3 lpn3 lqn3 LP3 eq3 VDD VSS ctrl_aoi22 wn=2u wp=4u
xgokn eq0 eq1 eq2 eq3 gokn VDD VSS ctrl_nand4 wn=2u wp=2u

* decode the guarded test write and the compare cycle within it
* A test write needs TESTP high as well, because TESTQ differing from TESTP is guarded.
xtwg wrn tstn gokn twg VDD VSS ctrl_nor3 wn=1u wp=4u
xcmpn twg TSELQ TCMPQ cmpn VDD VSS ctrl_nand3 wn=1u wp=1u
xcmp cmpn cmp VDD VSS ctrl_inv wn=1u wp=2u

* turn precharge off from ta to ti
* driver sized for an 80 ps edge into 90 fF
xpren CENQ ta tin pren VDD VSS ctrl_nand3 wn=3u wp=2u
xpreb pren PREB VDD VSS ctrl_inv wn=5u wp=10u

* raise the word line at ta, or at tw in a test write so that the hold node has settled onto VS first
* A test write ends at tg as well, which leaves it 1.2 ns of word line.
xtwrn TESTQ WENQ twrn VDD VSS ctrl_nand2 wn=1u wp=1u
xtwr twrn twr VDD VSS ctrl_inv wn=0.5u wp=1u
xendn wenn te WENQ tg endn VDD VSS ctrl_aoi22 wn=2u wp=4u
xwlen1 ta CENQ endn twrn wlen1 VDD VSS ctrl_nand4 wn=4u wp=2u
xwlen2 CENQ endn tw twr wlen2 VDD VSS ctrl_nand4 wn=3u wp=2u
* final NAND2 sized for an 80 ps edge into 75 fF, two levels from ta
xwlen wlen1 wlen2 WLEN VDD VSS ctrl_nand2 wn=8u wp=6u

* enable the write drivers from ta to th
xwen wr ta thn wen VDD VSS ctrl_nand3 wn=2u wp=1.5u
* driver sized for 40 fF
xwe wen WE VDD VSS ctrl_inv wn=2.5u wp=5u

* enable the sense amplifiers from td to th, reads only
* SAE falls before precharge resumes at ti, so PREB never fights a latched sense amplifier.
xsaen CENQ wenn td thn saen VDD VSS ctrl_nand4 wn=3u wp=1.5u
* driver sized for 60 fF
xsae saen SAE VDD VSS ctrl_inv wn=3u wp=6u

* sample from tr until the replica cell has flipped and the close delay has passed
* sensor drivers sized for 50 ps into 15 fF
xtwgn twg twgn VDD VSS ctrl_inv wn=1u wp=2u
xtwga twgn TSELQ twga VDD VSS ctrl_nor2 wn=1u wp=2u
xtwgb twgn tseln twgb VDD VSS ctrl_nor2 wn=1u wp=2u
xsman twga tr2 detm clkt sman VDD VSS ctrl_nand4 wn=1.5u wp=1u
xsma sman SMPA VDD VSS ctrl_inv wn=1u wp=2u
xsmbn twgb tr2 detm clkt smbn VDD VSS ctrl_nand4 wn=1.5u wp=1u
xsmb smbn SMPB VDD VSS ctrl_inv wn=1u wp=2u

* put the sensed line back on its bypass once the window has closed, until the falling edge
* SENSEN rises at the kick's tap, after both sample switches are off, so whatever the line draws
* later in the write never reaches the sense element, and falls at the falling edge, so the
* sense element alone feeds the line again long before the next window. In every other cycle
* of test mode the addressed line stays on the sense element.
xsensen twg tb detkn clkt sensenint VDD VSS ctrl_nand4 wn=1.5u wp=1u
xsense0 sensenint senseb VDD VSS ctrl_inv wn=0.5u wp=1u
xsense1 senseb sense VDD VSS ctrl_inv wn=1u wp=2u
* driver sized for the sixteen bypass gates' NOR inputs (est. 80 fF)
xsense2 sense SENSEN VDD VSS ctrl_inv wn=2u wp=4u

* kick once both sample switches are off, until the detector resets in the low phase
xdetkn detk detkn VDD VSS ctrl_inv wn=0.5u wp=1u
xkickn cmp detkn smbn kickn VDD VSS ctrl_nand3 wn=1u wp=1u
xkick kickn KICK VDD VSS ctrl_inv wn=1u wp=2u

* reset the hold nodes, pair gates and latch inputs through the low phase
* Every cycle but an A test write resets, from about 1 ns after the falling edge (after the
* compare has decided and KICK has fallen) to the next rising edge. The preamp outputs then
* settle for several time constants before the offset is stored.
xlow clkb lowd VDD VSS ctrl_delay cw=7u
xtwgan twga twgan VDD VSS ctrl_inv wn=0.5u wp=1u
xresetn clkb lowd twgan resetn VDD VSS ctrl_nand3 wn=1u wp=1u
xreset resetn RST VDD VSS ctrl_inv wn=1u wp=2u

* clock the comparator from the falling edge until the reset starts, about 1 ns
* The latch precharges as CMPCLK falls, and its input devices' gate capacitance kicks the latch
* inputs by about 0.45 V. Falling at the rising edge, as RST released the latch inputs, that
* kick landed on the stored offset and moved the next compare by about 6 mV; falling as RST
* rises, it lands while the latch inputs are still held. The latch has decided within 0.5 ns.
xlowdn lowd lowdn VDD VSS ctrl_inv wn=0.5u wp=1u
xcmpclkn cmp clkb lowdn cmpclkn VDD VSS ctrl_nand3 wn=1u wp=1u
xcmpclk cmpclkn CMPCLK VDD VSS ctrl_inv wn=1u wp=2u

* drive the replica bit line low from tb in a guarded test write, high while CLK is low
xrwen twg tb clkt rwen VDD VSS ctrl_nand3 wn=1u wp=1u
xrwe rwen rwe VDD VSS ctrl_inv wn=1u wp=2u
* write-driver-like pull-down, 1 um like an array write driver, with a precharge-like pull-up
xrbln rbl rwe VSS VSS sg13_lv_nmos w=1u l=0.13u
xrblp rbl rwe VDD VDD sg13_lv_pmos w=1u l=0.13u

* drive the replica word line like an array row, plus a reset leg
* The WLEN-and-select leg matches the array NAND2, so the replica word line rises with the array ones.
* The reset leg holds the replica word line high while CLK is low, when BL high and BLB low write Q=1.
xrwln WLEN twg rrst rwln VDD VSS ctrl_aoi21 wn=2u wp=2u
* sized for a 0.15 ns rise into the row load below
xrwl rwln rwl VDD VSS ctrl_inv wn=3u wp=6u

* place the replica cell and its row load
* The row load is the access devices of 15 more cells, half on a low node and half on a high one.
* Whole dummy cells would draw read current from tied bit lines for the full reset phase.
xrep rbl rblb rwl VDD VDD VSS bitcell
xrowl1 VSS rwl VSS VSS sg13_lv_nmos w=0.8u l=0.2u
xrowh1 VDD rwl VDD VSS sg13_lv_nmos w=0.8u l=0.2u
xrowl2 VSS rwl VSS VSS sg13_lv_nmos w=0.8u l=0.2u
xrowh2 VDD rwl VDD VSS sg13_lv_nmos w=0.8u l=0.2u
xrowl3 VSS rwl VSS VSS sg13_lv_nmos w=0.8u l=0.2u
xrowh3 VDD rwl VDD VSS sg13_lv_nmos w=0.8u l=0.2u
xrowl4 VSS rwl VSS VSS sg13_lv_nmos w=0.8u l=0.2u
xrowh4 VDD rwl VDD VSS sg13_lv_nmos w=0.8u l=0.2u
xrowl5 VSS rwl VSS VSS sg13_lv_nmos w=0.8u l=0.2u
xrowh5 VDD rwl VDD VSS sg13_lv_nmos w=0.8u l=0.2u
xrowl6 VSS rwl VSS VSS sg13_lv_nmos w=0.8u l=0.2u
xrowh6 VDD rwl VDD VSS sg13_lv_nmos w=0.8u l=0.2u
xrowl7 VSS rwl VSS VSS sg13_lv_nmos w=0.8u l=0.2u
xrowh7 VDD rwl VDD VSS sg13_lv_nmos w=0.8u l=0.2u
xrowl8 VSS rwl VSS VSS sg13_lv_nmos w=0.8u l=0.2u
xrowh8 VDD rwl VDD VSS sg13_lv_nmos w=0.8u l=0.2u
xrowl9 VSS rwl VSS VSS sg13_lv_nmos w=0.8u l=0.2u
xrowh9 VDD rwl VDD VSS sg13_lv_nmos w=0.8u l=0.2u
xrowl10 VSS rwl VSS VSS sg13_lv_nmos w=0.8u l=0.2u
xrowh10 VDD rwl VDD VSS sg13_lv_nmos w=0.8u l=0.2u
xrowl11 VSS rwl VSS VSS sg13_lv_nmos w=0.8u l=0.2u
xrowh11 VDD rwl VDD VSS sg13_lv_nmos w=0.8u l=0.2u
xrowl12 VSS rwl VSS VSS sg13_lv_nmos w=0.8u l=0.2u
xrowh12 VDD rwl VDD VSS sg13_lv_nmos w=0.8u l=0.2u
xrowl13 VSS rwl VSS VSS sg13_lv_nmos w=0.8u l=0.2u
xrowh13 VDD rwl VDD VSS sg13_lv_nmos w=0.8u l=0.2u
xrowl14 VSS rwl VSS VSS sg13_lv_nmos w=0.8u l=0.2u
xrowh14 VDD rwl VDD VSS sg13_lv_nmos w=0.8u l=0.2u
xrowl15 VSS rwl VSS VSS sg13_lv_nmos w=0.8u l=0.2u
xrowh15 VDD rwl VDD VSS sg13_lv_nmos w=0.8u l=0.2u

* detect the flip on the replica BLB
* BLB is discharged while CLK is low. In the window a weak pull-up loses to the cell while QB is low
* and takes BLB to VDD once QB has risen, so the detector swings fully even where VDD - VTN is small.
* reset device, three times the keeper
xrstn rblb rrst VSS VSS sg13_lv_nmos w=1u l=0.13u
* weak pull-up, 25 uA class against about 100 uA of cell current, on only while the replica
* word line is high in a test write
xpull1 pull rwen VDD VDD sg13_lv_pmos w=0.5u l=0.3u
xpull2 rblb rwln pull VDD sg13_lv_pmos w=0.5u l=0.3u
* detector, skewed low so it trips soon after BLB passes the NMOS threshold
xdetn detn rblb VSS VSS sg13_lv_nmos w=2u l=0.13u
xdetp detn rblb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
* keeper, snaps BLB to VDD once the detector starts to trip and holds it after the word line falls
xkeep rblb detn VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* close the window one MIM stage after the detector, about 0.3 ns at tt
* The open's deficit builds late in the write, so a close right at the replica flip has no
* early margin. The stage scales with the corner as the replica does.
xclose detn detm VDD VSS ctrl_delay cw=4u
* wait for the sample switches to be fully off before the kick and the bypass edge
xoff detm detk VDD VSS ctrl_delay cw=4u
.ends ctrl

.subckt ctrl_inv a y vdd vss wn=0.5u wp=1u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends ctrl_inv

.subckt ctrl_nand2 a b y vdd vss wn=1u wp=1u
xna y a n1 vss sg13_lv_nmos w={wn} l=0.13u
xnb n1 b vss vss sg13_lv_nmos w={wn} l=0.13u
xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends ctrl_nand2

.subckt ctrl_nand3 a b c y vdd vss wn=1u wp=1u
xna y a n1 vss sg13_lv_nmos w={wn} l=0.13u
xnb n1 b n2 vss sg13_lv_nmos w={wn} l=0.13u
xnc n2 c vss vss sg13_lv_nmos w={wn} l=0.13u
xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpc y c vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends ctrl_nand3

.subckt ctrl_nand4 a b c d y vdd vss wn=1u wp=1u
xna y a n1 vss sg13_lv_nmos w={wn} l=0.13u
xnb n1 b n2 vss sg13_lv_nmos w={wn} l=0.13u
xnc n2 c n3 vss sg13_lv_nmos w={wn} l=0.13u
xnd n3 d vss vss sg13_lv_nmos w={wn} l=0.13u
xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpc y c vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpd y d vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends ctrl_nand4

.subckt ctrl_nor3 a b c y vdd vss wn=0.5u wp=3u
xna y a vss vss sg13_lv_nmos w={wn} l=0.13u
xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u
xnc y c vss vss sg13_lv_nmos w={wn} l=0.13u
xpa p1 a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpb p2 b p1 vdd sg13_lv_pmos w={wp} l=0.13u
xpc y c p2 vdd sg13_lv_pmos w={wp} l=0.13u
.ends ctrl_nor3

.subckt ctrl_nor2 a b y vdd vss wn=1u wp=2u
xna y a vss vss sg13_lv_nmos w={wn} l=0.13u
xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u
xpa p1 a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpb y b p1 vdd sg13_lv_pmos w={wp} l=0.13u
.ends ctrl_nor2

* y = not(a1 a2 + b1 b2)
.subckt ctrl_aoi22 a1 a2 b1 b2 y vdd vss wn=1u wp=2u
xna1 y a1 na vss sg13_lv_nmos w={wn} l=0.13u
xna2 na a2 vss vss sg13_lv_nmos w={wn} l=0.13u
xnb1 y b1 nb vss sg13_lv_nmos w={wn} l=0.13u
xnb2 nb b2 vss vss sg13_lv_nmos w={wn} l=0.13u
xpa1 p a1 vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpa2 p a2 vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpb1 y b1 p vdd sg13_lv_pmos w={wp} l=0.13u
xpb2 y b2 p vdd sg13_lv_pmos w={wp} l=0.13u
.ends ctrl_aoi22

* y = not(a1 a2 + b)
.subckt ctrl_aoi21 a1 a2 b y vdd vss wn=1u wp=2u
xna1 y a1 na vss sg13_lv_nmos w={wn} l=0.13u
xna2 na a2 vss vss sg13_lv_nmos w={wn} l=0.13u
xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u
xpa1 p a1 vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpa2 p a2 vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpb y b p vdd sg13_lv_pmos w={wp} l=0.13u
.ends ctrl_aoi21

* small inverter into a MIM load, then a restoring inverter for the tap fanout
.subckt ctrl_delay a y vdd vss cw=2u wn2=1u wp2=2u
xn1 m a vss vss sg13_lv_nmos w=0.3u l=0.13u
xp1 m a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xc m vss cap_cmim w={cw} l={cw}
xn2 y m vss vss sg13_lv_nmos w={wn2} l=0.13u
xp2 y m vdd vdd sg13_lv_pmos w={wp2} l=0.13u
.ends ctrl_delay
