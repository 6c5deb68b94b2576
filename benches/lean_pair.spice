* Lean pair: what shapes a held difference of one row pair of the column under test
*
* Used by the lean false-flag attempt (benches/falseflag_lean.py), which includes this file
* and writes the register outputs, the measures and the instance line. It holds, on transistors and
* from signoff's netlist of the leaf cells: the macro's clock buffer, ctrl, cellsupply, the
* sensor, the sixteen cells of the sensed line (rows A and B of the eight even columns),
* two word-line drivers, the precharge of the nine bitline pairs it keeps, and bit 1's
* column multiplexer, write driver, sense amplifier and output stage.
*
* Left out, and why:
* - The input registers (460 devices): their outputs are driven through sg13g2 buffers
*   that switch just after each clock edge, as the registers' outputs do. They set only
*   when ctrl's inputs settle, before ctrl's first delay tap.
* - The row decoder and fourteen word-line drivers: the two kept drivers take their row
*   selects from buffers; the other word lines stay low.
* - The cells of the other fourteen rows: on another line, with their word line low, they
*   load each bitline through an off access device, kept here as one device of fourteen
*   (sixteen on column 3) with its inner end at the level that the cell stores (all 0).
* - The eight odd-column cells of rows A and B: their line is fed from VDD by its bypass,
*   so they draw nothing from the sensed line; their access gates stay on the word line as
*   one device of sixteen per row.
* - Bits 0 and 2 to 7: their cells on the sensed line stay, but their write drivers and
*   column multiplexers do not. The macro writes 0 over their stored 0 and this deck reads
*   them; neither draws charge from the line, because the high node of each cell keeps its
*   level. The gate loads that these slices put on WE, SAE, PREB and WENQ, and that the
*   dropped word-line drivers and registers put on WLEN and CK, stay as devices of the
*   same total width.
* The whole-chain cross-check of this deck against the macro is in doc/design_notes.rst
* ("Lean pair deck").
.subckt lean_pair CLK CENQ WENQ TESTQ TSELQ TCMPQ TESTP LQ0 LQ1 LQ2 LQ3 LP0 LP1 LP2 LP3 RSA RSB DQ
+ TRIM0 TRIM1 TRIM2 TRIM3 FLAG DOUT LINE VDDA0 VDDA1 VDDA2 VDDA3 VDDA4 VDDA5 VDDA6 VDDA7
+ VDDA8 VDDA9 VDDA10 VDDA11 VDDA12 VDDA13 VDDA14 VDDA15 VDD VSS

* the macro's clock buffer (comet.spice)
xnck1 clkb CLK VSS VSS sg13_lv_nmos w=0.7u l=0.13u
xpck1 clkb CLK VDD VDD sg13_lv_pmos w=1.4u l=0.13u
xnck2 CK clkb VSS VSS sg13_lv_nmos w=2u l=0.13u
xpck2 CK clkb VDD VDD sg13_lv_pmos w=4u l=0.13u
* clock inputs of the 24 registers left out, 0.5u and 1u each
xckload_n VSS CK VSS VSS sg13_lv_nmos w=12u l=0.13u
xckload_p VDD CK VDD VDD sg13_lv_pmos w=24u l=0.13u

xctrl CK CENQ WENQ TESTQ TSELQ TCMPQ TESTP LQ0 LQ1 LQ2 LQ3 LP0 LP1 LP2 LP3 WLEN PREB WE SAE HRSTA HRSTB SMPA SMPB KICK XFER GRST CMPCLK VDD VSS ctrl
xsupply TESTQ LQ0 LQ1 LQ2 LQ3 VS VDDA0 VDDA1 VDDA2 VDDA3 VDDA4 VDDA5 VDDA6 VDDA7 VDDA8 VDDA9 VDDA10 VDDA11 VDDA12 VDDA13 VDDA14 VDDA15 VDD VSS cellsupply
xsensor VDD VSS VS TESTQ HRSTA HRSTB SMPA SMPB KICK XFER GRST CMPCLK TRIM0 TRIM1 TRIM2 TRIM3 FLAG sensor

* global control wires as in comet.spice
cwwlen WLEN VSS 30f
cwpreb PREB VSS 30f
cwwe WE VSS 20f
cwsae SAE VSS 20f
cwvs VS VSS 10f

* gate loads of the left-out slices and drivers, same total width
* WLEN: fourteen word-line drivers, 1u NMOS and 1u PMOS each
xwlenload_n VSS WLEN VSS VSS sg13_lv_nmos w=14u l=0.13u
xwlenload_p VDD WLEN VDD VDD sg13_lv_pmos w=14u l=0.13u
* WE: seven write drivers, two 3u NMOS each
xweload VSS WE VSS VSS sg13_lv_nmos w=42u l=0.13u
* SAE: seven sense amplifiers, two 1u PMOS and a 2u NMOS each
xsaeload_n VSS SAE VSS VSS sg13_lv_nmos w=14u l=0.13u
xsaeload_p VDD SAE VDD VDD sg13_lv_pmos w=14u l=0.13u
* PREB: seven sense amplifiers (1.5u PMOS each) and seven odd-column precharges (2.5u each)
xprebload VDD PREB VDD VDD sg13_lv_pmos w=28u l=0.13u
* WENQ: seven column multiplexers, 1u NMOS and 2u PMOS each
xwenload_n VSS WENQ VSS VSS sg13_lv_nmos w=7u l=0.13u
xwenload_p VDD WENQ VDD VDD sg13_lv_pmos w=14u l=0.13u

* word lines of rows A and B, with the wire of comet's array
xwla RSA WLEN WLA VDD VSS wldrv
xwlb RSB WLEN WLB VDD VSS wldrv
cwwla WLA VSS 10f
cwwlb WLB VSS 10f
* access gates of the eight odd-column cells on each word line
xwlaload VSS WLA VSS VSS sg13_lv_nmos w=0.8u l=0.2u m=16
xwlbload VSS WLB VSS VSS sg13_lv_nmos w=0.8u l=0.2u m=16

* the sensed line: its wire as in array.spice, rows A and B of the eight even columns
cwline LINE VSS 10f
xa0 BL0 BLB0 WLA LINE VDD VSS bitcell
xb0 BL0 BLB0 WLB LINE VDD VSS bitcell
xa2 BL2 BLB2 WLA LINE VDD VSS bitcell
xb2 BL2 BLB2 WLB LINE VDD VSS bitcell
xa4 BL4 BLB4 WLA LINE VDD VSS bitcell
xb4 BL4 BLB4 WLB LINE VDD VSS bitcell
xa6 BL6 BLB6 WLA LINE VDD VSS bitcell
xb6 BL6 BLB6 WLB LINE VDD VSS bitcell
xa8 BL8 BLB8 WLA LINE VDD VSS bitcell
xb8 BL8 BLB8 WLB LINE VDD VSS bitcell
xa10 BL10 BLB10 WLA LINE VDD VSS bitcell
xb10 BL10 BLB10 WLB LINE VDD VSS bitcell
xa12 BL12 BLB12 WLA LINE VDD VSS bitcell
xb12 BL12 BLB12 WLB LINE VDD VSS bitcell
xa14 BL14 BLB14 WLA LINE VDD VSS bitcell
xb14 BL14 BLB14 WLB LINE VDD VSS bitcell

* bitlines: precharge, the wire of comet's column (8 fF each), and the off cells of the
* other rows, storing 0 (Q low on BL, QB high on BLB)
xpre0 BL0 BLB0 PREB VDD precharge
cwbl0 BL0 VSS 8f
cwblb0 BLB0 VSS 8f
xoff0 BL0 VSS VSS VSS sg13_lv_nmos w=0.8u l=0.2u m=14
xoffb0 BLB0 VSS VDD VSS sg13_lv_nmos w=0.8u l=0.2u m=14
xpre2 BL2 BLB2 PREB VDD precharge
cwbl2 BL2 VSS 8f
cwblb2 BLB2 VSS 8f
xoff2 BL2 VSS VSS VSS sg13_lv_nmos w=0.8u l=0.2u m=14
xoffb2 BLB2 VSS VDD VSS sg13_lv_nmos w=0.8u l=0.2u m=14
xpre3 BL3 BLB3 PREB VDD precharge
cwbl3 BL3 VSS 8f
cwblb3 BLB3 VSS 8f
xoff3 BL3 VSS VSS VSS sg13_lv_nmos w=0.8u l=0.2u m=16
xoffb3 BLB3 VSS VDD VSS sg13_lv_nmos w=0.8u l=0.2u m=16
xpre4 BL4 BLB4 PREB VDD precharge
cwbl4 BL4 VSS 8f
cwblb4 BLB4 VSS 8f
xoff4 BL4 VSS VSS VSS sg13_lv_nmos w=0.8u l=0.2u m=14
xoffb4 BLB4 VSS VDD VSS sg13_lv_nmos w=0.8u l=0.2u m=14
xpre6 BL6 BLB6 PREB VDD precharge
cwbl6 BL6 VSS 8f
cwblb6 BLB6 VSS 8f
xoff6 BL6 VSS VSS VSS sg13_lv_nmos w=0.8u l=0.2u m=14
xoffb6 BLB6 VSS VDD VSS sg13_lv_nmos w=0.8u l=0.2u m=14
xpre8 BL8 BLB8 PREB VDD precharge
cwbl8 BL8 VSS 8f
cwblb8 BLB8 VSS 8f
xoff8 BL8 VSS VSS VSS sg13_lv_nmos w=0.8u l=0.2u m=14
xoffb8 BLB8 VSS VDD VSS sg13_lv_nmos w=0.8u l=0.2u m=14
xpre10 BL10 BLB10 PREB VDD precharge
cwbl10 BL10 VSS 8f
cwblb10 BLB10 VSS 8f
xoff10 BL10 VSS VSS VSS sg13_lv_nmos w=0.8u l=0.2u m=14
xoffb10 BLB10 VSS VDD VSS sg13_lv_nmos w=0.8u l=0.2u m=14
xpre12 BL12 BLB12 PREB VDD precharge
cwbl12 BL12 VSS 8f
cwblb12 BLB12 VSS 8f
xoff12 BL12 VSS VSS VSS sg13_lv_nmos w=0.8u l=0.2u m=14
xoffb12 BLB12 VSS VDD VSS sg13_lv_nmos w=0.8u l=0.2u m=14
xpre14 BL14 BLB14 PREB VDD precharge
cwbl14 BL14 VSS 8f
cwblb14 BLB14 VSS 8f
xoff14 BL14 VSS VSS VSS sg13_lv_nmos w=0.8u l=0.2u m=14
xoffb14 BLB14 VSS VDD VSS sg13_lv_nmos w=0.8u l=0.2u m=14

* bit 1: columns 2 and 3, select 0 picks column 2
xmux BL2 BLB2 BL3 BLB3 sbl sblb wbl wblb LQ3 WENQ VDD VSS colmux
xwd DQ WE wbl wblb VDD VSS wrdrv
xsa sbl sblb SAE PREB so sob VDD VSS senseamp
xdo so sob DOUT VDD VSS dout
.ends lean_pair
