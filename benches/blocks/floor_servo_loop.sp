floor servo loop: loop gain of the charge_control VX floor servo, cut at the replica_sink gate
.options num_threads=1

* SUPPLIES
vsupply supply_source 0 {vdd}
rsupply supply_source vci 2
vcore_source core_source 0 {vcore}
rcore core_source vcore 5
vref_source ref_source 0 1.2
rref ref_source vref 100

* CONTROL INPUT AND TAP
vcontrol control_source 0 0.9
rcontrol control_source out 100
vtap tap_source 0 0
rtap tap_source tap 800k
ctap tap 0 0.2p

* DRIVER
* Between charge quarters the flying capacitor is switched off VB, which leaves the route.
xdriver out vb tap skip_req vci vcore vref 0 loop_node loop_probe charge_control_open
cvb vb 0 0.5p ; P2v drains of both capacitors and the VB route, estimate
cskip skip_req 0 10f ; clock_gen input and route, estimate

* LOOP CUT
* floor_drive stays on loop_node with servo_comp, the servo output and both floor_sink
* gates, and the cut gate is loop_probe. The series source and the injected current give the
* loop gain by double injection, which holds whatever the impedance on either side of the cut.
vloop loop_node loop_probe dc 0 ac 0
iloop 0 loop_probe dc 0 ac 0

.control
set noaskquit

* OPERATING POINT FOR VX = 2.55 V
dc vcontrol 0.4 2.6 0.02
let vx = v(vci) - v(vb)
meas dc control_set find v(control_source) when vx=2.55
set control = $&control_set
echo "control_v = $control"
alter vcontrol dc = $control
op
let replica_mid_v = v(xdriver.replica_mid)
let floor_drive_v = v(loop_node)
let vx_level = v(vci) - v(vb)
echo "replica_mid_v = $&replica_mid_v"
echo "floor_drive_v = $&floor_drive_v"
echo "vx_v = $&vx_level"

* DOUBLE INJECTION
alter vloop acmag = 1
ac dec 40 0.1 2g
alter vloop acmag = 0
alter iloop acmag = 1
ac dec 40 0.1 2g
let voltage_ratio = -ac1.v(loop_node) / ac1.v(loop_probe)
let current_ratio = -ac2.i(vloop) / (1 + ac2.i(vloop))
let loop = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)

* MARGIN
* The loop must start in phase at 0.1 Hz, or the margin below means nothing.
let dc_gain = loop_db[0]
let dc_phase = loop_phase[0]
if abs(dc_phase) > 10
  echo "loop phase at 0.1 Hz is $&dc_phase degrees, error"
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
