* COMET sensor noise, kit devices against 4kTR
* corner header, from the folder ngspice runs in (run.py writes one for each corner)
.include corner.spice

vdd VDD 0 {vdd}

* a preamp load alone, with its 5 uA
iload 0 load dc 5u ac 1
xload load 0 0 rppd w=0.5u l=220u b=0

* the sense PMOS alone, at about 10 mV across it
isense 0 sense dc -2.7u ac 1
xsense sense 0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* an ideal 100 kOhm, whose noise is 4kTR at the corner's temperature
iplain 0 plain dc 0 ac 1
rplain plain 0 100k

.control
op
let load_resistance = v(load) / 5e-6
let sense_resistance = (v(VDD) - v(sense)) / 2.7e-6
echo "load_resistance = $&load_resistance"
echo "sense_resistance = $&sense_resistance"

* read each well above its flicker corner and below its pole
noise v(plain) iplain lin 2 1meg 2meg
setplot previous
let plain_density = onoise_spectrum[0]
set plain_density = "$&plain_density"
noise v(load) iload lin 2 1meg 2meg
setplot previous
let thermal = $plain_density * sqrt(op1.load_resistance / 100e3)
let ratio = onoise_spectrum[0] / thermal
echo "load_4ktr = $&thermal"
let density = onoise_spectrum[0]
echo "load_density = $&density"
echo "load_ratio = $&ratio"
noise v(sense) isense lin 2 100meg 200meg
setplot previous
let thermal = $plain_density * sqrt(op1.sense_resistance / 100e3)
let ratio = onoise_spectrum[0] / thermal
echo "sense_4ktr = $&thermal"
let density = onoise_spectrum[0]
echo "sense_density = $&density"
echo "sense_ratio = $&ratio"
.endc
.end
