* COMET sensor chain: sensor, ctrl and the sensed line with its real cells, clocked as the macro clocks them
*
* The program that runs this deck writes chain_setup.spice (corner header, leaf cells and the
* kit's standard cells) and chain_run.spice (the .control block: its searches and measures).
* Everything else is here, so the deck opens and runs as it stands once those two exist.
*
* Each transient starts from the operating point with CLK low after a B write, which is the
* low-phase reset: hold nodes at VDD, pair gates at vcm, preamp offset on the latch inputs.
* Rising CLK edges follow 20 ns apart from 2 ns:
*   2 ns   A write (TSEL=0)
*   22 ns  B write (TSEL=1, TCMP=1), compared at its falling edge at 32 ns
*   42 ns  A write, 62 ns B write compared at 72 ns, and so on, for a transient of up to
*          four compares
* Every cycle is a guarded test write on line 0 (row pair 0, even columns), so the address,
* TEST and the line compare stay fixed and ctrl opens a window in every cycle. A writes go to
* row 0 and B writes to row 1, each writing the whole word DIN, whose eight bits all sit on
* line 0. Every cell starts at 0, so a bit at 1 flips its cell (Q rising) and a bit at 0
* rewrites what the cell holds. The cell of row 0, bit 1 carries a pull-up drain open of
* ropen; bit 3's pair is fault-free.

.include chain_setup.spice

vdd VDD 0 {vdd}

* clock through a buffer like the macro's clock tree
vclk clk_in 0 pulse(0 {vdd} 2n 50p 50p 9.95n 20n)
xbclk CK clk_in VDD 0 sg13g2_buf_4

* registered inputs, 0.25 ns after each rising edge as the input flip-flops give them
vtsel tsel_in 0 pwl(0 {vdd} 2.25n {vdd} 2.3n 0 22.25n 0 22.3n {vdd}
+ 42.25n {vdd} 42.3n 0 62.25n 0 62.3n {vdd} 82.25n {vdd} 82.3n 0
+ 102.25n 0 102.3n {vdd} 122.25n {vdd} 122.3n 0 142.25n 0 142.3n {vdd})
xbtsel tselq tsel_in VDD 0 sg13g2_buf_2
vtcmp tcmp_in 0 pwl(0 0 22.25n 0 22.3n {vdd}
+ 42.25n {vdd} 42.3n 0 62.25n 0 62.3n {vdd} 82.25n {vdd} 82.3n 0
+ 102.25n 0 102.3n {vdd} 122.25n {vdd} 122.3n 0 142.25n 0 142.3n {vdd})
xbtcmp tcmpq tcmp_in VDD 0 sg13g2_buf_2

* trim code and CAL, set by alter from the control block
vtrim0 trim0 0 dc 0
vtrim1 trim1 0 dc 0
vtrim2 trim2 0 dc 0
vtrim3 trim3 0 dc 0
vcal cal 0 dc 0

* word written in every cycle, set by alter from the control block; each bit is held for the
* whole transient, so a 1 kOhm source resistance stands for its input flip-flop
vd0 d0_in 0 dc 0
rd0 d0_in dq0 1k
vd1 d1_in 0 dc 0
rd1 d1_in dq1 1k
vd2 d2_in 0 dc 0
rd2 d2_in dq2 1k
vd3 d3_in 0 dc 0
rd3 d3_in dq3 1k
vd4 d4_in 0 dc 0
rd4 d4_in dq4 1k
vd5 d5_in 0 dc 0
rd5 d5_in dq5 1k
vd6 d6_in 0 dc 0
rd6 d6_in dq6 1k
vd7 d7_in 0 dc 0
rd7 d7_in dq7 1k

* row select: row 0 in A writes, row 1 in B writes, as rowdec gives them from the registered
* address; the fourteen other word lines stay low
xbrs1 rs1 tsel_in VDD 0 sg13g2_buf_2
xirs0 rs0 tsel_in VDD 0 sg13g2_inv_2
xwl0 rs0 WLEN WL0 VDD 0 wldrv
xwl1 rs1 WLEN WL1 VDD 0 wldrv
* word-line wire 10 fF, and the access gates of the eight odd-column cells of the row, which
* sit on a line of their own, est. 17 fF (2.2 fF a cell, ac at tt)
cwl0 WL0 0 27f
cwl1 WL1 0 27f

* timing: CEN, WEN, TEST and the previous TEST high, line 0 now and before
xctrl CK VDD VDD VDD tselq tcmpq VDD 0 0 0 0 0 0 0 0 WLEN PREB WE SAE RST SMPA SMPB KICK SENSEN CMPCLK
+ VDD 0 ctrl
* control wires as in comet; the fourteen word-line drivers not drawn here load WLEN with
* est. 40 fF of gate, and the sense amplifiers load SAE with est. 40 fF
cwlen WLEN 0 70f
* the eight odd-column precharges est. 12 fF of gate
cpreb PREB 0 42f
cwe WE 0 20f
csae SAE 0 60f
csensen SENSEN 0 20f

* the sensed line, as cellsupply draws line 0 while it is addressed: the NOR that keeps its
* bypass off while SENSEN is low (its other input, the line's select, low), the 6u bypass and
* the 1u select onto VS. The fifteen lines not addressed keep their selects off, and their
* drain junctions and wires on VS are est. 15 fF; those lines sit on their bypasses at VDD.
xnsel sel SENSEN 0 0 sg13_lv_nmos w=1u l=0.13u
xpsel0 sel 0 selx VDD sg13_lv_pmos w=2u l=0.13u
xpsel1 selx SENSEN VDD VDD sg13_lv_pmos w=2u l=0.13u
xpby VDDA0 sel VDD VDD sg13_lv_pmos w=6u l=0.13u
xpse VDDA0 0 VS VDD sg13_lv_pmos w=1u l=0.13u
cidle VS 0 15f
cwvs VS 0 10f
* line wire, as in the array
cwline0 VDDA0 0 10f

* write half of colmux: the column decode and write pass as colmux.spice has them, with
* ADDR[0] low; the read pass is held off as a write holds it, and the odd columns sit
* precharged at VDD, so colmux's read decode is left out to save devices
.subckt colmux_write BL0 BLB0 WBL WBLB VDD VSS
xna0 a0b VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpa0 a0b VSS VDD VDD sg13_lv_pmos w=1u l=0.13u
xprd0 BL0 VDD VDD VDD sg13_lv_pmos w=1u l=0.13u
xprd0b BLB0 VDD VDD VDD sg13_lv_pmos w=1u l=0.13u
xnwr0 BL0 a0b WBL VSS sg13_lv_nmos w=2u l=0.13u
xnwr0b BLB0 a0b WBLB VSS sg13_lv_nmos w=2u l=0.13u
xnwr1 VDD VSS WBL VSS sg13_lv_nmos w=2u l=0.13u
xnwr1b VDD VSS WBLB VSS sg13_lv_nmos w=2u l=0.13u
.ends colmux_write

* bit b: column 2b with its two cells on line 0, its precharge, mux and write driver
* Each bitline carries 8 fF of wire and the fourteen idle cells of rows 2 to 15 (their own
* lines, word lines low), est. 11 fF (0.67 fF a cell at VDD by ac at tt, more as it falls).
xc0_0 BL0 BLB0 WL0 VDDA0 VDD 0 bitcell
xc1_0 BL0 BLB0 WL1 VDDA0 VDD 0 bitcell
xpre0 BL0 BLB0 PREB VDD precharge
xmux0 BL0 BLB0 wbl0 wblb0 VDD 0 colmux_write
xwd0 dq0 WE wbl0 wblb0 VDD 0 wrdrv
cbl0 BL0 0 19f
cblb0 BLB0 0 19f
xc0_1 BL2 BLB2 WL0 VDDA0 VDD 0 bitcell_open
xc1_1 BL2 BLB2 WL1 VDDA0 VDD 0 bitcell
xpre2 BL2 BLB2 PREB VDD precharge
xmux1 BL2 BLB2 wbl1 wblb1 VDD 0 colmux_write
xwd1 dq1 WE wbl1 wblb1 VDD 0 wrdrv
cbl2 BL2 0 19f
cblb2 BLB2 0 19f
xc0_2 BL4 BLB4 WL0 VDDA0 VDD 0 bitcell
xc1_2 BL4 BLB4 WL1 VDDA0 VDD 0 bitcell
xpre4 BL4 BLB4 PREB VDD precharge
xmux2 BL4 BLB4 wbl2 wblb2 VDD 0 colmux_write
xwd2 dq2 WE wbl2 wblb2 VDD 0 wrdrv
cbl4 BL4 0 19f
cblb4 BLB4 0 19f
xc0_3 BL6 BLB6 WL0 VDDA0 VDD 0 bitcell
xc1_3 BL6 BLB6 WL1 VDDA0 VDD 0 bitcell
xpre6 BL6 BLB6 PREB VDD precharge
xmux3 BL6 BLB6 wbl3 wblb3 VDD 0 colmux_write
xwd3 dq3 WE wbl3 wblb3 VDD 0 wrdrv
cbl6 BL6 0 19f
cblb6 BLB6 0 19f
xc0_4 BL8 BLB8 WL0 VDDA0 VDD 0 bitcell
xc1_4 BL8 BLB8 WL1 VDDA0 VDD 0 bitcell
xpre8 BL8 BLB8 PREB VDD precharge
xmux4 BL8 BLB8 wbl4 wblb4 VDD 0 colmux_write
xwd4 dq4 WE wbl4 wblb4 VDD 0 wrdrv
cbl8 BL8 0 19f
cblb8 BLB8 0 19f
xc0_5 BL10 BLB10 WL0 VDDA0 VDD 0 bitcell
xc1_5 BL10 BLB10 WL1 VDDA0 VDD 0 bitcell
xpre10 BL10 BLB10 PREB VDD precharge
xmux5 BL10 BLB10 wbl5 wblb5 VDD 0 colmux_write
xwd5 dq5 WE wbl5 wblb5 VDD 0 wrdrv
cbl10 BL10 0 19f
cblb10 BLB10 0 19f
xc0_6 BL12 BLB12 WL0 VDDA0 VDD 0 bitcell
xc1_6 BL12 BLB12 WL1 VDDA0 VDD 0 bitcell
xpre12 BL12 BLB12 PREB VDD precharge
xmux6 BL12 BLB12 wbl6 wblb6 VDD 0 colmux_write
xwd6 dq6 WE wbl6 wblb6 VDD 0 wrdrv
cbl12 BL12 0 19f
cblb12 BLB12 0 19f
xc0_7 BL14 BLB14 WL0 VDDA0 VDD 0 bitcell
xc1_7 BL14 BLB14 WL1 VDDA0 VDD 0 bitcell
xpre14 BL14 BLB14 PREB VDD precharge
xmux7 BL14 BLB14 wbl7 wblb7 VDD 0 colmux_write
xwd7 dq7 WE wbl7 wblb7 VDD 0 wrdrv
cbl14 BL14 0 19f
cblb14 BLB14 0 19f

* bench stimulus for the threshold bisection only: a current drawn from the line during the B
* write, zero in every other compare, set by alter from the control block
idelta VDDA0 0 pulse(0 0 22.2n 50p 50p 4.3n 100n)

* sensor, as the macro connects it
xs VDD 0 VS VDD RST SMPA SMPB KICK CMPCLK trim0 trim1 trim2 trim3 cal FLAG sensor
* FLAG load, one gate and est. 10 fF of wire
xflagload flagload FLAG VDD 0 sg13g2_inv_1
cflag FLAG 0 10f

.ic v(xc0_0.q)=0 v(xc0_0.qb)={vdd} v(xc0_1.q)=0 v(xc0_1.qb)={vdd} v(xc0_2.q)=0 v(xc0_2.qb)={vdd} v(xc0_3.q)=0 v(xc0_3.qb)={vdd} v(xc0_4.q)=0 v(xc0_4.qb)={vdd} v(xc0_5.q)=0 v(xc0_5.qb)={vdd} v(xc0_6.q)=0 v(xc0_6.qb)={vdd} v(xc0_7.q)=0 v(xc0_7.qb)={vdd} v(xc1_0.q)=0 v(xc1_0.qb)={vdd} v(xc1_1.q)=0 v(xc1_1.qb)={vdd} v(xc1_2.q)=0 v(xc1_2.qb)={vdd} v(xc1_3.q)=0 v(xc1_3.qb)={vdd} v(xc1_4.q)=0 v(xc1_4.qb)={vdd} v(xc1_5.q)=0 v(xc1_5.qb)={vdd} v(xc1_6.q)=0 v(xc1_6.qb)={vdd} v(xc1_7.q)=0 v(xc1_7.qb)={vdd}
+ v(xs.flagq)=0 v(xs.flagqb)={vdd} v(xs.holda)={vdd} v(xs.holdb)={vdd} v(xs.lata)={vdd} v(xs.latb)={vdd}

.include chain_run.spice
.end
