leira-pump VCL loop gain: error amplifier and VB driver around an averaged power stage
* ngspice cannot linearise the switched stage, so it is replaced by its average: VX = VCI - VB
* reaches VCL inverted, after a 250 ns delay (a matched lossless line), through the stage's
* output resistance of 4.2 kohm into the 300 pF output capacitor. Each 250 ns packet closes
* about a fifth of the gap between VCL and -VX, which is that 1.25 us time constant.
* The loop is broken at the amplifier input by a series source (voltage injection).
.options num_threads=1

* SUPPLIES
vvci vci 0 {vdd}
vvcore vcore 0 {vcore}
vvref vref_src 0 1.2
rvref vref_src vref 100

* AMPLIFIER AND VB DRIVER
* trim at its mid code (16), normal mode
xamp amp_in out cmp vcore 0 0 0 0 0 0 0 vci vcore vref 0 error_amp
xcc out vb ret skip_req vci vcore vref 0 charge_control
* the two flying capacitors in turn load VB through the charge switches
cvb vb 0 10p

* AVERAGED POWER STAGE
evx vx 0 vci vb 1
evcl vcl_ideal 0 vx 0 -1
tdelay vcl_ideal 0 vcl_late 0 z0=1k td=250n
rmatch vcl_late 0 1k
evbuf vcl_drive 0 vcl_late 0 1
rstage vcl_drive vcl 4.2k
cout vcl 0 300p
xdiv vref ret vcl 0 vcl_divider
* full VCL load, 50 uA at -2.40 V, so that the demand sits above the VX floor as it does in use
rload vcl 0 48k

* LOOP BREAK
vinject amp_in ret dc 0 ac 1

.control
ac dec 40 100 100meg
let loop = -v(ret)/v(amp_in)
let mag = db(loop)
let phase = 180/pi*cph(loop)
meas ac crossover_hz when mag=0 fall=1
meas ac phase_at_crossover find phase at=crossover_hz
let phase_margin_deg = 180 + phase_at_crossover
let dc_loop_db = mag[0]
echo "crossover_hz = $&crossover_hz"
echo "phase_margin_deg = $&phase_margin_deg"
echo "dc_loop_db = $&dc_loop_db"
.endc
.end
