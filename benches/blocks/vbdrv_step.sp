vbdrv step: charge_control sinking and sourcing a 100 pF flying capacitor every 250 ns
.options num_threads=1

* SUPPLIES
* The line-step run sets the gain of estep to 0.1, so VCI steps by 100 mV from 6 to 7 us.
vsupply supply_base 0 {vdd}
vsupply_offset supply_offset supply_base 0
estep supply_source supply_offset step_shape 0 0
vstep_shape step_shape 0 pwl(0 0 6u 0 7u 1)
rsupply supply_source vci 2
vcore_source core_source 0 {vcore}
rcore core_source vcore 5
vref_source ref_source 0 1.2
rref ref_source vref 100

* CONTROL INPUT
vcontrol control_source 0 1.9
rcontrol control_source out 100

* TAP
* VCL divider seen from the tap: 0.8 Mohm and the 0.2 pF route.
vtap tap_source 0 0
rtap tap_source tap 800k
ctap tap 0 0.2p

* DRIVER
xdriver out vb tap skip_req vci vcore vref 0 charge_control
cvb vb 0 0.5p ; P2v drains of both capacitors and the VB route, estimate
cskip skip_req 0 10f ; clock_gen input and route, estimate

* FLYING CAPACITOR
* The stage's S1, S2 and P2v switches are a 250 ohm resistor and an ideal switch here, which
* is acceptable in this block bench only. Between charge quarters the bottom plate is preset
* to VCI less the charged voltage (VX plus the offset in vpreset), as the preceding transfer
* would leave it, so a VCI step moves the arrival with VCI.
xflying vci plate sky130_fd_pr__cap_mim_m3_1 w=223.6 l=223.6
scharge plate charge_node charge_control 0 switch_ideal
rcharge charge_node charge_sense 250
vcharge_sense charge_sense vb 0
spreset plate preset_node preset_control 0 switch_ideal
rpreset preset_node preset_source 20
vpreset preset_source preset_base 0.3
epreset preset_base 0 vci 0 1
vcharge_control charge_control 0 pulse(0 1 4.004u 1n 1n 114n 250n)
vpreset_control preset_control 0 pulse(0 1 130n 1n 1n 100n 250n)
.model switch_ideal sw vt=0.5 vh=0.1 ron=0.1 roff=1e12

.control
set noaskquit
let failures = 0

* OPERATING POINT FOR VX = 2.55 V
dc vcontrol 0.4 2.6 0.01
let vx = v(vci) - v(vb)
meas dc control_set find v(control_source) when vx=2.55
meas dc vx_rest_floor find vx at=0.4
if (control_set lt 0.4 or control_set gt 2.6)
  echo "vbdrv_error = 1"
  quit
end
set control = $&control_set
echo "control_v = $control"
set vx_floor = $&vx_rest_floor
echo "vx_rest_floor_v = $vx_floor"

* SKIP TRIP
* At VX 2.55 V the demand is above the floor, so this is the deep trip near -15 mV.
alter vcontrol dc = $control
dc vtap 0.005 -0.025 -0.0001
meas dc skip_trip when v(skip_req)=0.5*v(vcore) rise=1
let skip_trip_mv = skip_trip * 1e3
echo "skip_trip_mv = $&skip_trip_mv"
alter vtap dc = 0

* VB CLAMP
* At the lowest demand VB rises with VCI until the clamp takes over near 3.5 V. VB at 3.4 V
* shows the clamp clear of the regulation range, VB at 4.0 V is the clamp level.
alter vcontrol dc = 0.4
op
let supply_low = 3.4 - v(supply_base)
alter vsupply_offset dc = $&supply_low
op
let vb_top = v(vb)
echo "vb_at_3v4_v = $&vb_top"
let supply_high = 4.0 - v(supply_base)
alter vsupply_offset dc = $&supply_high
op
let vb_clamp = v(vb)
echo "vb_clamp_v = $&vb_clamp"
alter vsupply_offset dc = 0
alter vcontrol dc = $control

* QUARTER ENDING AT 5.870 US
* SINK, 0.15 V
alter vpreset dc = -2.40
tran 0.2n 5.9u 3.9u
meas tran rest_vb avg v(vb) from=3.9u to=4.0u
meas tran rest_vci avg v(vci) from=3.9u to=4.0u
meas tran rest_current avg i(vsupply) from=3.9u to=4.0u
let rest_vx = rest_vci - rest_vb
set rest = $&rest_vb
set rest_vci = $&rest_vci
set rest_vx = $&rest_vx
meas tran sink_vb find v(vb) at=5.869u
meas tran sink_plate find v(plate) at=5.869u
meas tran sink_charge integ i(vcharge_sense) from=5.754u to=5.870u
meas tran sink_peak max v(vb) from=5.754u to=5.870u
let rest_ua = -rest_current * 1e6
let sink_vb_mv = (sink_vb - $rest) * 1e3
let sink_error_mv = ($rest - sink_plate) * 1e3
let sink_pc = sink_charge * 1e12
let sink_peak_mv = (sink_peak - $rest) * 1e3
let sink_vx = $rest_vci - sink_plate
echo "rest_vb_v = $rest"
echo "rest_current_ua = $&rest_ua"
echo "sink_vb_end_mv = $&sink_vb_mv"
echo "sink_vb_peak_mv = $&sink_peak_mv"
echo "sink_cap_error_mv = $&sink_error_mv"
echo "sink_charge_pc = $&sink_pc"
echo "sink_vx_v = $&sink_vx"

* SOURCE, 0.15 V
alter vpreset dc = -2.70
tran 0.2n 5.9u 3.9u
meas tran source_vb find v(vb) at=5.869u
meas tran source_plate find v(plate) at=5.869u
meas tran source_charge integ i(vcharge_sense) from=5.754u to=5.870u
meas tran source_dip min v(vb) from=5.754u to=5.870u
meas tran idle_high max v(vb) from=5.64u to=5.75u
meas tran idle_low min v(vb) from=5.64u to=5.75u
let source_vb_mv = (source_vb - $rest) * 1e3
let source_error_mv = ($rest - source_plate) * 1e3
let source_pc = -source_charge * 1e12
let source_dip_mv = (source_dip - $rest) * 1e3
echo "source_vb_end_mv = $&source_vb_mv"
echo "source_vb_dip_mv = $&source_dip_mv"
echo "source_cap_error_mv = $&source_error_mv"
echo "source_charge_pc = $&source_pc"
let idle_mv = (idle_high - idle_low) * 1e3
echo "idle_ripple_mv = $&idle_mv"

* SINK, 0.3 V
alter vpreset dc = -2.25
tran 0.2n 5.9u 3.9u
meas tran wide_vb find v(vb) at=5.869u
meas tran wide_plate find v(plate) at=5.869u
meas tran wide_charge integ i(vcharge_sense) from=5.754u to=5.870u
let wide_vb_mv = (wide_vb - $rest) * 1e3
let wide_error_mv = ($rest - wide_plate) * 1e3
let wide_pc = wide_charge * 1e12
echo "wide_sink_vb_end_mv = $&wide_vb_mv"
echo "wide_sink_cap_error_mv = $&wide_error_mv"
echo "wide_sink_charge_pc = $&wide_pc"

* SOURCE AT LIGHT LOAD
* Without load the capacitor leaves the DDVDH transfer near VCI, so the plate arrives about
* VCI - VX_min below the target. Here it arrives 0.6 V below the floor target.
alter vcontrol dc = 0.4
let light_preset = -($vx_floor + 0.6)
alter vpreset dc = $&light_preset
tran 0.2n 5.9u 3.9u
meas tran floor_rest_vb avg v(vb) from=3.9u to=4.0u
meas tran light_plate find v(plate) at=5.869u
meas tran light_charge integ i(vcharge_sense) from=5.754u to=5.870u
let light_pc = -light_charge * 1e12
let floor_source_vx = $rest_vci - light_plate
echo "light_source_charge_pc = $&light_pc"
echo "vx_floor_source_v = $&floor_source_vx"

* FLOOR, SINK
let floor_preset = -($vx_floor - 0.15)
alter vpreset dc = $&floor_preset
tran 0.2n 5.9u 3.9u
meas tran floor_plate find v(plate) at=5.869u
let floor_sink_vx = $rest_vci - floor_plate
echo "vx_floor_sink_v = $&floor_sink_vx"
alter vcontrol dc = $control

* LINE STEP
* VCI rises by 100 mV from 6 to 7 us with the demand held; the capacitor's voltage at the
* end of each charge quarter after the step is compared with the last one before it.
alter vpreset dc = -2.40
alter @estep[gain] = 0.1
tran 0.2n 9.9u 3.9u
let capacitor = v(vci) - v(plate)
meas tran step_before find capacitor at=5.869u
let step_worst = 0
foreach quarter 6.119u 6.369u 6.619u 6.869u 7.119u 7.369u 7.619u 7.869u 8.119u 8.369u 8.619u 8.869u 9.119u 9.369u 9.619u 9.869u
  meas tran step_after find capacitor at=$quarter
  let step_change = abs(step_after - step_before)
  if step_change > step_worst
    let step_worst = step_change
  end
end
let step_mv = step_worst * 1e3
meas tran step_vci_end find v(vci) at=9.869u
let step_vci_mv = (step_vci_end - $rest_vci) * 1e3
echo "line_step_vci_mv = $&step_vci_mv"
echo "line_step_vx_mv = $&step_mv"
.endc
.end
