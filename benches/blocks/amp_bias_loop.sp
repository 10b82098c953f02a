amp bias loop: loop gain of the error_amp bias amplifier, cut at the bias_pass gate
.options num_threads=1

* SUPPLIES
vsupply supply_source 0 {vdd}
rsupply supply_source vci 2
vcore_source core_source 0 {vcore}
rcore core_source vcore 5
vref_source ref_source 0 1.2
rref ref_source vref 100

* CONTROLS
* Normal operation at code 16.
rtrim4 core_source trim4 100
rtrim3 trim3 0 100
rtrim2 trim2 0 100
rtrim1 trim1 0 100
rtrim0 trim0 0 100
rcal cal 0 100
rarst arst 0 100
rstrobe strobe 0 100

* DC SERVO
* As in the amplifier's AC bench, a servo behind 1 Gohm and 1 F holds out at out_set and is
* open at every AC frequency. out_set is found below for VX = 2.55 V.
eservo servo_raw 0 out_set out 1000
vout_set out_set 0 2.01
rservo servo_raw servo 1g
cservo servo 0 1
rdivider servo tap 800k
ctap tap 0 0.2p

* AMPLIFIER AND ITS LOAD
xamp tap out cmp trim4 trim3 trim2 trim1 trim0 cal arst strobe vci vcore vref 0 loop_node loop_probe error_amp_open
ccmp cmp 0 10f ; cal_logic input and route, estimate
xdriver out vb tap skip_req vci vcore vref 0 charge_control
cvb vb 0 0.5p ; P2v drains of both capacitors and the VB route, estimate
cskip skip_req 0 10f ; clock_gen input and route, estimate

* LOOP CUT
* bias_drive stays on loop_node with bias_comp and the amplifier's output, and the cut gate is
* loop_probe. The series source and the injected current give the loop gain by double
* injection, which holds whatever the impedance on either side of the cut.
vloop loop_node loop_probe dc 0 ac 0
iloop 0 loop_probe dc 0 ac 0

.control
set noaskquit

* OPERATING POINT FOR VX = 2.55 V
dc vout_set 0.4 2.6 0.02
let vx = v(vci) - v(vb)
meas dc out_level_set find v(out_set) when vx=2.55
set out_level = $&out_level_set
alter vout_set dc = $out_level
op
let bias_set_v = v(xamp.bias_set)
let bias_drive_v = v(loop_node)
let vx_level = v(vci) - v(vb)
echo "bias_set_v = $&bias_set_v"
echo "bias_drive_v = $&bias_drive_v"
echo "out_v = $out_level"
echo "vx_v = $&vx_level"

* DOUBLE INJECTION
alter vloop acmag = 1
ac dec 40 10 2g
alter vloop acmag = 0
alter iloop acmag = 1
ac dec 40 10 2g
let voltage_ratio = -ac1.v(loop_node) / ac1.v(loop_probe)
let current_ratio = -ac2.i(vloop) / (1 + ac2.i(vloop))
let loop = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)

* MARGIN
* The loop must start in phase at 10 Hz, or the margin below means nothing.
let dc_gain = loop_db[0]
let dc_phase = loop_phase[0]
if abs(dc_phase) > 10
  echo "loop phase at 10 Hz is $&dc_phase degrees, error"
end
meas ac unity_first when loop_db=0 cross=1
meas ac unity_last when loop_db=0 cross=last
meas ac phase_first find loop_phase at=unity_first
meas ac phase_last find loop_phase at=unity_last
let margin = 180 + min(phase_first, phase_last)
echo "dc_loop_gain_db = $&dc_gain"
echo "unity_gain_hz = $&unity_first"
echo "phase_margin_deg = $&margin"
.endc
.end
