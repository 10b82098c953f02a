vb source loop: charge_control source path, step response to a flying capacitor 0.15 V past VX
.options num_threads=1

* SUPPLIES
vsupply supply_source 0 {vdd}
rsupply supply_source vci 2
vcore_source core_source 0 {vcore}
rcore core_source vcore 5
vref_source ref_source 0 1.2
rref ref_source vref 100

* CONTROL INPUT
vcontrol control_source 0 0.9
rcontrol control_source out 100

* TAP
vtap tap_source 0 0
rtap tap_source tap 800k
ctap tap 0 0.2p

* DRIVER
xdriver out vb tap skip_req vci vcore vref 0 charge_control
cvb vb 0 0.5p ; P2v drains of both capacitors and the VB route, estimate
cskip skip_req 0 10f ; clock_gen input and route, estimate

* FLYING CAPACITOR
* As in the driver's step bench, the stage's switches are a 250 ohm resistor and an ideal
* switch. The bottom plate is preset to VCI less the charged voltage in vpreset until 3.9 us,
* then joins VB at 4.004 us and stays on it for 1 us, long past a quarter, so the path settles
* fully and its final level is known.
xflying vci plate sky130_fd_pr__cap_mim_m3_1 w=223.6 l=223.6
scharge plate charge_node charge_control 0 switch_ideal
rcharge charge_node charge_sense 250
vcharge_sense charge_sense vb 0
spreset plate preset_node preset_control 0 switch_ideal
rpreset preset_node preset_source 20
vpreset preset_source preset_base 0
epreset preset_base 0 vci 0 1
vcharge_control charge_control 0 pwl(0 0 4.004u 0 4.005u 1 5.004u 1 5.005u 0)
vpreset_control preset_control 0 pwl(0 1 3.9u 1 3.901u 0)
.model switch_ideal sw vt=0.5 vh=0.1 ron=0.1 roff=1e12

.control
set noaskquit

* OPERATING POINT FOR VX = 2.55 V
dc vcontrol 0.4 2.6 0.02
let vx = v(vci) - v(vb)
meas dc control_set find v(control_source) when vx=2.55
set control = $&control_set
alter vcontrol dc = $control

* STEP
* The capacitor arrives 0.15 V past VX, so VB is pulled down and the follower must bring it
* back up.
let preset = -(2.55 + 0.15)
alter vpreset dc = $&preset
tran 0.1n 5.0u 3.9u
let capacitor = v(vci) - v(plate)
let vx_node = v(vci) - v(vb)
meas tran cap_start find capacitor at=4.0u
meas tran cap_final avg capacitor from=4.9u to=5.0u
meas tran vx_final avg vx_node from=4.9u to=5.0u
meas tran cap_quarter find capacitor at=4.119u

* FIGURES
* The overshoot is the capacitor's farthest excursion past its final level, in the direction
* of travel, over the size of the step. Settling is to within 2 % of the step. VB itself is
* off the capacitor by the switch's IR drop while current flows, so only its settling is shown.
let step = cap_final - cap_start
let travel = step / abs(step)
let cap_excess = (capacitor - cap_final) * travel
meas tran cap_peak max cap_excess from=4.004u to=5.0u
let band = 0.02 * abs(step)
let cap_error = abs(capacitor - cap_final)
let vx_error = abs(vx_node - vx_final)
meas tran cap_last when cap_error=$&band fall=last from=4.004u to=5.0u
meas tran vx_last when vx_error=$&band fall=last from=4.006u to=5.0u
let step_mv = step * 1e3
let overshoot = 100 * cap_peak / abs(step)
let settle = (cap_last - 4.004u) * 1e9
let vb_settle = (vx_last - 4.004u) * 1e9
let quarter_error = 1e3 * abs(cap_quarter - cap_final)
echo "control_v = $control"
echo "step_mv = $&step_mv"
echo "vx_final_v = $&vx_final"
echo "overshoot_pct = $&overshoot"
echo "settle_ns = $&settle"
echo "vb_settle_ns = $&vb_settle"
echo "quarter_error_mv = $&quarter_error"
.endc
.end
