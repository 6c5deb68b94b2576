* COMET sensor noise, comparator stage
* corner header, from the folder ngspice runs in (run.py writes one for each corner)
.include corner.spice
.include ../../cells/sensor.spice
.csparam supply={vdd}

vdd VDD 0 {vdd}

* compare: every reset open, kick applied, comparator precharged, code 8
* CMPCLK steps only in the transient, which times the latch's first phase.
vten TEN 0 {vdd}
vrst RST 0 0
vsmpa SMPA 0 0
vsmpb SMPB 0 0
vkick KICK 0 {vdd}
vcmpclk CMPCLK 0 dc 0 pulse(0 {vdd} 0.2n 50p 50p 3n 6n)
vtrim0 TRIM0 0 0
vtrim1 TRIM1 0 0
vtrim2 TRIM2 0 0
vtrim3 TRIM3 0 {vdd}
vcal CAL 0 0
xs VDD 0 VS TEN RST SMPA SMPB KICK CMPCLK TRIM0 TRIM1 TRIM2 TRIM3 CAL FLAG sensor
cflag FLAG 0 10f

* start the flag latch in one state rather than balanced
.nodeset v(xs.flagq)=0 v(xs.flagqb)={vdd}

* drive the latch-input reset line from here
* Storage holds it on after the gates have let go, a state that lasts a couple of gate delays.
vlatchreset xs.rstlb 0 {vdd}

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

* differential test current into the gates, for the transfers and as the noise input
igatea 0 xs.gatea dc 0 ac 1
igateb xs.gateb 0 dc 0 ac 1

* a copy of one latch input device (xsa_inp), biased from the transient
* The latch has no steady state during its first phase, so its input noise is taken from this
* copy at the bias the transient passes through halfway along that phase. Keep the size equal
* to xsa_inp in sensor.spice.
vinput input_gate 0 dc 0 ac 1
vinputdrain input_supply 0 dc 0
vinputsource input_source 0 dc 0
vammeter input_supply input_drain 0
xinput input_drain input_gate input_source 0 sg13_lv_nmos w=4u l=0.5u
hcurrent pair_current 0 vammeter 1

* what each latch input keeps: its own level less the output transfer times the preamp output
* The gains are set from the transfers below.
elatcha storeda middlea xs.lata 0 1
eouta middlea 0 xs.outa 0 -0.7
elatchb storedb middleb xs.latb 0 1
eoutb middleb 0 xs.outb 0 -0.7

.control
set filetype=ascii

* time the latch's first phase from a balanced start
tran 1p 1n 0 2p
let common = (v(xs.saon) + v(xs.saop)) / 2
let half = supply / 2
let quarter_down = supply * 0.75
meas tran clock_edge when v(CMPCLK) = $&half rise=1
meas tran common_fall when common = $&quarter_down fall=1
let integration = common_fall - clock_edge
echo "integration_time = $&integration"
set integration = "$&integration"
let middle = clock_edge + integration / 2
meas tran tail_mid find v(xs.sat) at=$&middle
meas tran drain_a_mid find v(xs.sax) at=$&middle
meas tran drain_b_mid find v(xs.say) at=$&middle
let drain_mid = (drain_a_mid + drain_b_mid) / 2
set drain_mid = "$&drain_mid"
set tail_mid = "$&tail_mid"

* transfers from the gate difference
op
let offset = v(xs.gatea) - v(xs.vcm)
echo "gate_offset_compare = $&offset"
ac lin 1 1meg 1meg
let gain = mag(v(xs.outa) - v(xs.outb)) / mag(v(xs.gatea) - v(xs.gateb))
let latch_gain = mag(v(xs.lata) - v(xs.latb)) / mag(v(xs.gatea) - v(xs.gateb))
let output_transfer = latch_gain / gain
echo "gain = $&gain"
echo "latch_gain = $&latch_gain"
echo "output_transfer = $&output_transfer"
alter @eouta[gain] = -output_transfer
alter @eoutb[gain] = -output_transfer

* latch inputs just before the clock edge, the comparator precharged
noise v(xs.lata, xs.latb) igatea dec 20 1k 1t 1
echo "latch_compare_1t = $&onoise_total"
setplot previous
write latch_compare_1t.raw

* what the latch inputs keep when their reset opens
alter vlatchreset dc = 0
alter vkick dc = 0
op
let offset = v(xs.gatea) - v(xs.vcm)
echo "gate_offset_storage = $&offset"
noise v(storeda, storedb) igatea dec 20 1k 1t 1
echo "stored_latch_1t = $&onoise_total"
setplot previous
write latch_storage_1t.raw

* input pair alone at its mid-phase bias, against the gate
alter vinput dc = supply
alter vinputdrain dc = $drain_mid
alter vinputsource dc = $tail_mid
op
noise v(pair_current) vinput lin 2 1g 2g
setplot previous
let density = inoise_spectrum[0]
echo "input_density = $&density"
* Both input devices integrate over the first phase, so the difference has density^2 / time.
let latch_input = density / sqrt($integration)
echo "latch_input = $&latch_input"
.endc
.end
