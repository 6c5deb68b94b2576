* COMET sensor noise, preamp
* corner header, from the folder ngspice runs in (run.py writes one for each corner)
.include corner.spice
.include ../../cells/sensor.spice
.csparam supply={vdd}
.csparam spacing=30n

vdd VDD 0 {vdd}

* offset storage: hold and gate resets open, latch inputs still reset, code 8
vten TEN 0 {vdd}
vrst RST 0 0
vsmpa SMPA 0 0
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

* hold the latch-input reset on after the gates have let go
* That state lasts only a couple of gate delays after RST falls, so the reset line is driven
* from here. Its inverter's noise then ends in this source, which costs nothing.
vlatchreset xs.rstlb 0 0

* sensed line 0 on its select, bypass off
xpby VDDA0 VDD VDD VDD sg13_lv_pmos w=6u l=0.13u
xpse VDDA0 0 VS VDD sg13_lv_pmos w=1u l=0.13u
cidle VS 0 15f
cwvs VS 0 10f
cline0 VDDA0 0 120f

* hold floating nodes at their levels, noiselessly
rkeepga xs.gatea xs.vcm 1g noisy=0
rkeepgb xs.gateb xs.vcm 1g noisy=0
rkeepha xs.holda VDD 1g noisy=0
rkeephb xs.holdb VDD 1g noisy=0
rkeepla xs.lata VDD 1g noisy=0
rkeeplb xs.latb VDD 1g noisy=0

* differential test current into the gates, for the gain and as the noise input
iprobea 0 xs.gatea dc 0 ac 1
iprobeb xs.gateb 0 dc 0 ac 1

.control
set filetype=ascii

* bandwidth while the offset is stored
op
echo "out_level_storage = $&v(xs.outa)"
let offset = v(xs.gatea) - v(xs.vcm)
echo "gate_offset_storage = $&offset"
ac lin 1 1meg 1meg
let gain = mag(v(xs.outa) - v(xs.outb)) / mag(v(xs.gatea) - v(xs.gateb))
let target = gain / sqrt(2)
set target = "$&target"
ac dec 50 1meg 10g
let response = mag(v(xs.outa) - v(xs.outb)) / mag(v(xs.gatea) - v(xs.gateb))
meas ac bandwidth_storage when response = $target fall=1

* output noise while the offset is stored
noise v(xs.outa, xs.outb) iprobea dec 20 1k 100g 1
echo "out_storage_100g = $&onoise_total"

* weight by the offset storage, which takes the output 30 ns before the compare
* Below a quarter of the inverse spacing the weight follows 2 sin^2; above it the weight is
* its mean, 1, because the dec 20 grid cannot follow the ripple there. The weighted figures
* stop at 100 GHz, since the loads' contact resistance adds a tail above that into the output
* node's own capacitance, which nothing in the chain follows.
setplot previous
let weight = 2 * sin(pi * frequency * spacing)^2 * (frequency lt 0.25 / spacing) + (frequency ge 0.25 / spacing)
let power = integ(onoise_spectrum^2 * weight)
let weighted = sqrt(power[length(power) - 1])
echo "out_storage_cds = $&weighted"
noise v(xs.outa, xs.outb) iprobea dec 20 1k 1t 1
echo "out_storage_1t = $&onoise_total"
setplot previous
write preamp_storage_1t.raw

* compare: latch inputs released, kick applied, comparator still precharged
alter vlatchreset dc = supply
alter vkick dc = supply
op
echo "out_level_compare = $&v(xs.outa)"
let offset = v(xs.gatea) - v(xs.vcm)
echo "gate_offset_compare = $&offset"
echo "tail_level = $&v(xs.tail)"

* gain from the gate difference to the output difference, and its bandwidth
ac lin 1 1meg 1meg
let gain = mag(v(xs.outa) - v(xs.outb)) / mag(v(xs.gatea) - v(xs.gateb))
echo "gain = $&gain"
let target = gain / sqrt(2)
set target = "$&target"
ac dec 50 1meg 10g
let response = mag(v(xs.outa) - v(xs.outb)) / mag(v(xs.gatea) - v(xs.gateb))
meas ac bandwidth when response = $target fall=1

* output noise at the compare
noise v(xs.outa, xs.outb) iprobea dec 20 1k 100g 1
echo "out_compare_100g = $&onoise_total"
setplot previous
let weight = 2 * sin(pi * frequency * spacing)^2 * (frequency lt 0.25 / spacing) + (frequency ge 0.25 / spacing)
let power = integ(onoise_spectrum^2 * weight)
let weighted = sqrt(power[length(power) - 1])
echo "out_compare_cds = $&weighted"
noise v(xs.outa, xs.outb) iprobea dec 20 1k 1t 1
echo "out_compare_1t = $&onoise_total"
setplot previous
write preamp_compare_1t.raw
.endc
.end
