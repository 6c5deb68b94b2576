* COMET sensor noise, gate reset
* corner header, from the folder ngspice runs in (run.py writes one for each corner)
.include corner.spice
.include ../../cells/sensor.spice
.csparam supply={vdd}

vdd VDD 0 {vdd}

* low phase: hold, gate and latch resets on, sample switches off, code 8
vten TEN 0 {vdd}
vrst RST 0 {vdd}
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

* test currents into the hold nodes, for the transfer and as the noise input
iproba 0 xs.holda dc 0 ac 1
iprobb 0 xs.holdb dc 0 ac 0

* what each gate keeps: its own level less the transfer times its hold node
* A gate island holds charge, and once the window has driven its hold node to VS, the gate
* sits at this combination plus the transfer times VS. The gains are set from the transfer below.
egatea storeda middlea xs.gatea 0 1
eholda middlea 0 xs.holda 0 -0.93
egateb storedb middleb xs.gateb 0 1
eholdb middleb 0 xs.holdb 0 -0.93

.control
set filetype=ascii

* measure the transfers with every reset open
alter vrst dc = 0
op
let offset = v(xs.gatea) - v(xs.vcm)
echo "gate_offset_open = $&offset"
ac lin 1 10meg 10meg
let transfer = mag(v(xs.gatea) / v(xs.holda))
echo "transfer_a = $&transfer"
alter @eholda[gain] = -transfer
alter iproba acmag = 0
alter iprobb acmag = 1
ac lin 1 10meg 10meg
let transfer = mag(v(xs.gateb) / v(xs.holdb))
echo "transfer_b = $&transfer"
alter @eholdb[gain] = -transfer

* back to the low phase
alter vrst dc = supply
op
let offset = v(xs.gatea) - v(xs.vcm)
echo "gate_offset_reset = $&offset"

* integrate the stored difference over two bands
noise v(storeda, storedb) iprobb dec 20 1k 100g 1
echo "stored_difference_100g = $&onoise_total"
noise v(storeda, storedb) iprobb dec 20 1k 1t 1
echo "stored_difference_1t = $&onoise_total"
setplot previous
write gate_difference_1t.raw

* one side, and the bare gate node for comparison
noise v(storeda) iprobb dec 20 1k 1t 1
echo "stored_a_1t = $&onoise_total"
noise v(xs.gatea) iprobb dec 20 1k 1t 1
echo "gate_node_a_1t = $&onoise_total"
.endc
.end
