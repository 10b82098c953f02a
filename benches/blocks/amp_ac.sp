amp ac: error_amp open-loop response into charge_control, and offset against trim code
.options num_threads=1

* SUPPLIES
vsupply supply_source 0 {vdd}
rsupply supply_source vci 2
vcore_source core_source 0 {vcore}
rcore core_source vcore 5
vref_source ref_source 0 1.2
rref ref_source vref 100

* CONTROLS
vcode4 code4 0 1
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
etrim4 trim4_source 0 code4 0 {vcore}
etrim3 trim3_source 0 code3 0 {vcore}
etrim2 trim2_source 0 code2 0 {vcore}
etrim1 trim1_source 0 code1 0 {vcore}
etrim0 trim0_source 0 code0 0 {vcore}
rtrim4 trim4_source trim4 100
rtrim3 trim3_source trim3 100
rtrim2 trim2_source trim2 100
rtrim1 trim1_source trim1 100
rtrim0 trim0_source trim0 100
rcal cal 0 100
rarst arst 0 100
rstrobe strobe 0 100

* DC SERVO
* An inverting servo behind a 1 Gohm, 1 F low-pass sets the operating point at out = 2.01 V
* (VX near 2.55 V) and is open at every AC frequency. The tap sees the divider's Thevenin
* resistance of 800 kohm.
eservo servo_raw 0 out_set out 1000
vout_set out_set 0 2.01
rservo servo_raw servo 1g
cservo servo 0 1
vstimulus stimulus servo dc 0 ac 1
rdivider stimulus tap 800k

* AMPLIFIER AND ITS LOAD
xamp tap out cmp trim4 trim3 trim2 trim1 trim0 cal arst strobe vci vcore vref 0 error_amp
ccmp cmp 0 10f ; cal_logic input and route, estimate
xdriver out vb tap skip_req vci vcore vref 0 charge_control
cvb vb 0 0.5p ; P2v drains of both capacitors and the VB route, estimate
cskip skip_req 0 10f ; clock_gen input and route, estimate

.control
set noaskquit

* OFFSET AGAINST CODE
op
let offset = -1000 * v(tap)
set offset16 = $&offset
let vx = v(vci) - v(vb)
set vx_low = $&vx
alter vcode4 dc = 0
op
let offset = -1000 * v(tap)
set offset0 = $&offset
alter vcode4 dc = 1
alter vcode3 dc = 1
alter vcode2 dc = 1
alter vcode1 dc = 1
alter vcode0 dc = 1
op
let offset = -1000 * v(tap)
set offset31 = $&offset
alter vcode3 dc = 0
alter vcode2 dc = 0
alter vcode1 dc = 0
alter vcode0 dc = 0
echo "offset_code0_mv = $offset0"
echo "offset_code16_mv = $offset16"
echo "offset_code31_mv = $offset31"
let lsb = ($offset31 - $offset0) / 31
echo "trim_lsb_mv = $&lsb"

* LOOP GAIN FROM OUT TO VX
alter vout_set dc = 2.03
op
let control_gain = (v(vci) - v(vb) - $vx_low) / 0.02
set control_gain = $&control_gain
echo "vx_per_out = $control_gain"
alter vout_set dc = 2.01

* OPEN-LOOP RESPONSE
ac dec 40 1m 100meg
let gain = v(out) / v(stimulus, servo)
let gain_db = db(gain)
let gain_phase = 180 / pi * cph(gain)
meas ac dc_gain_db find gain_db at=1m
meas ac gbw_hz when gain_db=0
meas ac phase_unity find gain_phase when gain_db=0
let amp_margin = 180 + phase_unity
echo "amp_phase_margin_deg = $&amp_margin"

* VCL LOOP ESTIMATE
* The pump is taken as a 140 kHz pole and 250 ns of delay from VX to VCL, and the divider
* gives 1/3 from VCL to the tap. This figure rests on that model of the pump.
let pump = exp(-j(2 * pi * frequency * 250e-9)) / (1 + j(frequency / 140e3))
let loop = gain * $control_gain / 3 * pump
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac loop_crossover_hz when loop_db=0
meas ac loop_phase_unity find loop_phase when loop_db=0
let loop_margin = 180 + loop_phase_unity
echo "phase_margin_deg = $&loop_margin"
.endc
.end
