* COMET sensor chain: sensor, ctrl and the sensed line, clocked as the macro clocks them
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
*   42 ns  A write, 62 ns B write compared at 72 ns, for a transient of two compares
* Every cycle is a guarded test write on line 0 (row pair 0, even columns), so the address,
* TEST and the line compare stay fixed and ctrl opens a window in every cycle.

.include chain_setup.spice

vdd VDD 0 {vdd}

* clock through a buffer like the macro's clock tree
vclk clk_in 0 pulse(0 {vdd} 2n 50p 50p 9.95n 20n)
xbclk CK clk_in VDD 0 sg13g2_buf_4

* registered inputs, 0.25 ns after each rising edge as the input flip-flops give them
vtsel tsel_in 0 pwl(0 {vdd} 2.25n {vdd} 2.30n 0 22.25n 0 22.30n {vdd} 42.25n {vdd} 42.30n 0
+ 62.25n 0 62.30n {vdd})
xbtsel tselq tsel_in VDD 0 sg13g2_buf_2
vtcmp tcmp_in 0 pwl(0 0 22.25n 0 22.30n {vdd} 42.25n {vdd} 42.30n 0 62.25n 0 62.30n {vdd})
xbtcmp tcmpq tcmp_in VDD 0 sg13g2_buf_2

* trim code and CAL, set by alter from the control block
vtrim0 trim0 0 dc 0
vtrim1 trim1 0 dc 0
vtrim2 trim2 0 dc 0
vtrim3 trim3 0 dc 0
vcal cal 0 dc 0

* timing: CEN, WEN, TEST and the previous TEST high, line 0 now and before
xctrl CK VDD VDD VDD tselq tcmpq VDD 0 0 0 0 0 0 0 0 WLEN PREB WE SAE RST SMPA SMPB KICK SENSEN CMPCLK
+ VDD 0 ctrl
* loads of the ctrl outputs that reach the rest of the macro: wires as in comet, gates est.
cwlen WLEN 0 75f
cpreb PREB 0 90f
cwe WE 0 40f
csae SAE 0 60f
csensen SENSEN 0 20f

* the sensed line, as cellsupply draws line 0 while it is addressed: the NOR that keeps its
* bypass off while SENSEN is low (its other input, the line's select, low), the 6u bypass and
* the 0.5u select onto VS. The fifteen lines not addressed keep their selects off, and their
* drain junctions and wires on VS are est. 7.5 fF; those lines sit on their bypasses at VDD.
xnsel sel SENSEN 0 0 sg13_lv_nmos w=1u l=0.13u
xpsel0 sel 0 selx VDD sg13_lv_pmos w=2u l=0.13u
xpsel1 selx SENSEN VDD VDD sg13_lv_pmos w=2u l=0.13u
xpby VDDA0 sel VDD VDD sg13_lv_pmos w=6u l=0.13u
xpse VDDA0 0 VS VDD sg13_lv_pmos w=0.5u l=0.13u
cidle VS 0 7.5f
cwvs VS 0 10f
* 16 cells on the line at about 7.5 fF a cell, as the array measured
cline0 VDDA0 0 120f

* a written cell's current on line 0, from the word line's rise until the replica has flipped
* A writes draw v(base) in uA, B writes v(base) plus v(delta), the input that a search sets.
* The replica detector ends it, so the charge follows the window's own close over corners.
vbase base 0 dc 20
vdelta delta 0 dc 0
bwrite VDDA0 0 i = 1e-6 * (v(base) + v(delta) * v(tselq) / {vdd}) * v(WLEN) / {vdd} * v(xctrl.detn) / {vdd}

* sensor, as the macro connects it
xs VDD 0 VS VDD RST SMPA SMPB KICK CMPCLK trim0 trim1 trim2 trim3 cal FLAG sensor
* FLAG load, one gate and est. 10 fF of wire
xflagload flagload FLAG VDD 0 sg13g2_inv_1
cflag FLAG 0 10f

.ic v(xs.flagq)=0 v(xs.flagqb)={vdd} v(xs.holda)={vdd} v(xs.holdb)={vdd} v(xs.lata)={vdd} v(xs.latb)={vdd}

.include chain_run.spice
.end
