leira-pump VCL noise estimate: error amplifier, VB driver and divider around the averaged stage
* The loop of the amp_ac deck, closed. ngspice has no periodic noise analysis, so the switched
* stage is its average (VX inverted onto VCL after 250 ns through 4.2 kohm into 300 pF), which
* itself makes no noise, and the figure leaves out the flying capacitors' sampled kT/C and the
* switches. The tap switch is fully on and the kit gives its channel a negative thermal noise; it
* sits in series with the divider's 800 kohm at a few kohm, so its share is below 1 %.
.options num_threads=1

* SUPPLIES
vvci vci 0 {vdd}
vvcore vcore 0 {vcore}
vvref vref_src 0 dc 1.2 ac 1
rvref vref_src vref 100

* AMPLIFIER AND VB DRIVER
* trim at its mid code (16), normal mode
xamp tap out cmp vcore 0 0 0 0 0 0 0 vci vcore vref 0 error_amp
xcc out vb tap skip_req vci vcore vref 0 charge_control
cvb vb 0 10p

* AVERAGED POWER STAGE
evx vx 0 vci vb 1
evcl vcl_ideal 0 vx 0 -1
tdelay vcl_ideal 0 vcl_late 0 z0=1k td=250n
rmatch vcl_late 0 1k
evbuf vcl_drive 0 vcl_late 0 1
rstage vcl_drive vcl 4.2k
cout vcl 0 300p
xdiv vref tap vcl 0 vcl_divider
* full VCL load, 50 uA at -2.40 V
rload vcl 0 48k

.control
noise v(vcl) vvref dec 20 10 10meg
setplot noise2
let vcl_noise_uv = 1e6 * onoise_total
let ref_gain_noise_uv = 1e6 * inoise_total
echo "vcl_noise_uv = $&vcl_noise_uv"
setplot noise1
* 20 points a decade from 10 Hz: 1 kHz is point 40 and 100 kHz point 80
let d1 = 1e9 * onoise_spectrum[40]
let d2 = 1e9 * onoise_spectrum[80]
let f1 = frequency[40]
let f2 = frequency[80]
echo "density_1khz_nv = $&d1 at $&f1 Hz"
echo "density_100khz_nv = $&d2 at $&f2 Hz"
.endc
.end
