* COMET sensor noise, hold sampling
* corner header, from the folder ngspice runs in (run.py writes one for each corner)
.include corner.spice
.include ../../cells/sensor.spice

* held drop on VS at the window's close
.csparam drop=10m
.csparam supply={vdd}

vdd VDD 0 {vdd}

* A's window: sample switch A on, every reset off, code 8
vten TEN 0 {vdd}
vrst RST 0 0
vsmpa SMPA 0 {vdd}
vsmpb SMPB 0 0
vkick KICK 0 0
vcmpclk CMPCLK 0 0
vtrim0 TRIM0 0 0
vtrim1 TRIM1 0 0
vtrim2 TRIM2 0 0
vtrim3 TRIM3 0 {vdd}
vcal CAL 0 0
xs VDD 0 VS TEN RST SMPA SMPB KICK CMPCLK TRIM0 TRIM1 TRIM2 TRIM3 CAL FLAG sensor
cflag FLAG 0 10f

* start the flag latch in one state rather than balanced
.nodeset v(xs.flagq)=0 v(xs.flagqb)={vdd}

* sensed line 0 on its select, bypass off, as in the chain deck
xpby VDDA0 VDD VDD VDD sg13_lv_pmos w=6u l=0.13u
xpse VDDA0 0 VS VDD sg13_lv_pmos w=1u l=0.13u
cidle VS 0 15f
cwvs VS 0 10f
cline0 VDDA0 0 120f
* written cell, sized in the control block to leave the held drop on VS
iwrite VDDA0 0 dc 1u

* hold floating nodes at their levels
* The keepers are noiseless and 1 GOhm, so they act only below a few kHz. With 10 GOhm the
* operating point at ss_cold fell back on a transient one and left the gates near 0.95 V.
rkeepga xs.gatea xs.vcm 1g noisy=0
rkeepgb xs.gateb xs.vcm 1g noisy=0
rkeepha xs.holda VDD 1g noisy=0
rkeephb xs.holdb VDD 1g noisy=0
rkeepla xs.lata VDD 1g noisy=0
rkeeplb xs.latb VDD 1g noisy=0

* test currents into the hold nodes, for the transfer and as the noise input
iproba 0 xs.holda dc 0 ac 1
iprobb 0 xs.holdb dc 0 ac 0

.control
set filetype=ascii

* set the write current for the held drop
op
let current = 1e-6 * drop / (v(VDD) - v(VS))
alter iwrite dc = current
op
let dropa = v(VDD) - v(VS)
echo "held_drop_a = $&dropa"
let offset = v(xs.gatea) - v(xs.vcm)
echo "gate_offset_window_a = $&offset"

* transfer from hold A to gate A
ac lin 1 10meg 10meg
let transfer = mag(v(xs.gatea) / v(xs.holda))
echo "transfer_a = $&transfer"

* integrate hold A over two bands
noise v(xs.holda) iproba dec 20 1k 100g 1
echo "hold_a_100g = $&onoise_total"
noise v(xs.holda) iproba dec 20 1k 1t 1
echo "hold_a_1t = $&onoise_total"
setplot previous
write hold_a_1t.raw

* B's window, the same way
alter vsmpa dc = 0
alter vsmpb dc = supply
alter iproba acmag = 0
alter iprobb acmag = 1
op
let dropb = v(VDD) - v(VS)
echo "held_drop_b = $&dropb"
let offset = v(xs.gateb) - v(xs.vcm)
echo "gate_offset_window_b = $&offset"
ac lin 1 10meg 10meg
let transfer = mag(v(xs.gateb) / v(xs.holdb))
echo "transfer_b = $&transfer"
noise v(xs.holdb) iprobb dec 20 1k 100g 1
echo "hold_b_100g = $&onoise_total"
noise v(xs.holdb) iprobb dec 20 1k 1t 1
echo "hold_b_1t = $&onoise_total"
setplot previous
write hold_b_1t.raw
.endc
.end
