vbdrv step: charge_control sinking and sourcing a 100 pF flying capacitor every 250 ns
.options num_threads=1

* SUPPLIES
vsupply supply_source 0 {vdd}
rsupply supply_source vci 2
vcore_source core_source 0 {vcore}
rcore core_source vcore 5
vref_source ref_source 0 1.2
rref ref_source vref 100
venable enable_source 0 {vcore}
renable enable_source vcl_en 100

* CONTROL INPUT
vcontrol control_source 0 1.9
rcontrol control_source out 100

* DRIVER
xdriver out vb skip_req vcl_en vci vcore vref 0 charge_control
cvb vb 0 0.5p ; P2v drains of both capacitors and the VB route, estimate
cskip skip_req 0 10f ; clock_gen input and route, estimate

* FLYING CAPACITOR
* The stage's S1, S2 and P2v switches are a 250 ohm resistor and an ideal switch here, which
* is acceptable in this block bench only. Between charge quarters the bottom plate is preset
* 0.15 V or 0.3 V away from the target, as the preceding transfer would leave it.
xflying vci plate sky130_fd_pr__cap_mim_m3_1 w=223.6 l=223.6
scharge plate charge_node charge_control 0 switch_ideal
rcharge charge_node charge_sense 250
vcharge_sense charge_sense vb 0
spreset plate preset_node preset_control 0 switch_ideal
rpreset preset_node preset_source 20
vpreset preset_source 0 0.3
vcharge_control charge_control 0 pulse(0 1 4.004u 1n 1n 114n 250n)
vpreset_control preset_control 0 pulse(0 1 130n 1n 1n 100n 250n)
.model switch_ideal sw vt=0.5 vh=0.1 ron=0.1 roff=1e12

.control
set noaskquit

* OPERATING POINT FOR VX = 2.55 V
dc vcontrol 1.4 2.6 0.01
let vx = v(vci) - v(vb)
meas dc control_set find v(control_source) when vx=2.55
meas dc target_set find v(vb) when vx=2.55
if (control_set lt 1.4 or control_set gt 2.6)
  echo "vbdrv_error = 1"
  quit
end
set control = $&control_set
set target = $&target_set
alter vcontrol dc = $control
echo "control_v = $control"

* QUARTER ENDING AT 5.870 US
* SINK, 0.15 V
let preset = $target + 0.15
alter vpreset dc = $&preset
tran 0.2n 5.9u 3.9u
meas tran rest_vb avg v(vb) from=3.9u to=4.0u
meas tran rest_current avg i(vsupply) from=3.9u to=4.0u
set rest = $&rest_vb
meas tran sink_vb find v(vb) at=5.869u
meas tran sink_plate find v(plate) at=5.869u
meas tran sink_charge integ i(vcharge_sense) from=5.754u to=5.870u
meas tran sink_peak max v(vb) from=5.754u to=5.870u
let rest_ua = -rest_current * 1e6
let sink_vb_mv = (sink_vb - $rest) * 1e3
let sink_error_mv = ($rest - sink_plate) * 1e3
let sink_pc = sink_charge * 1e12
let sink_peak_mv = (sink_peak - $rest) * 1e3
echo "rest_vb_v = $rest"
echo "rest_current_ua = $&rest_ua"
echo "sink_vb_end_mv = $&sink_vb_mv"
echo "sink_vb_peak_mv = $&sink_peak_mv"
echo "sink_cap_error_mv = $&sink_error_mv"
echo "sink_charge_pc = $&sink_pc"

* SOURCE, 0.15 V
let preset = $target - 0.15
alter vpreset dc = $&preset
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
let preset = $target + 0.3
alter vpreset dc = $&preset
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
.endc
.end
