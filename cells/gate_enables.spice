.subckt gate_enables pump_en vcl_en run run_off s4_enable s4_hold vcl_run s6_hold vci vcore ddvdh vcl vss
* The enables and detectors of the gate drivers: VCORE present, DDVDH undervoltage, the
* parking levels of S4 and S6 and the run and parking signals that the drivers share. They
* stay a schematic; the shifters and drivers that they feed are drawn leaf cells.

* VCORE PRESENT
xcore_sense_p core_low vcore vci vci sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak load, under 1 uA
xcore_sense_n core_low vcore vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; trips near 1 V of VCORE
xcore_start core_low vci sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF, holds core_low high while VCI ramps
xcore_ok_p core_ok core_low vci vci sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum, one fan-out
xcore_ok_n core_ok core_low vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, one fan-out

* DDVDH UNDERVOLTAGE
* The pass device limits the trigger input to VCI less a threshold, because DDVDH
* reaches 6.6 V. Its p-well sits at the trigger input in a deep n-well at vci.
xuv_pass ddvdh vci uv_sense uv_sense sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives one gate pair
xuv_deep vss vci sky130_fd_pr__model__parasitic__diode_ps2dn area=30 perim=22 ; deep n-well of the pass device
xuv_p1 uv_p uv_sense vci vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; sets the falling threshold near 0.45 VCI
xuv_p2 uv_low uv_sense uv_p vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; sets the falling threshold near 0.45 VCI
xuv_n2 uv_low uv_sense uv_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sets the rising threshold near 0.5 VCI
xuv_n1 uv_n uv_sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sets the rising threshold near 0.5 VCI
xuv_back_n vci uv_low uv_n vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak, about 0.2 V of hysteresis
xuv_back_p vss uv_low uv_p vci sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak, about 0.2 V of hysteresis
xuv_start uv_low vci sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF, starts in undervoltage while VCI ramps
xuv_ok_p ddvdh_ok uv_low vci vci sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum, one fan-out
xuv_ok_n ddvdh_ok uv_low vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, one fan-out

* PARKING BIAS
xpark_bias_p park_bias park_bias vci vci sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; longest bin, the pair draws 0.1 to 0.35 uA
xpark_bias_n park_bias park_bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; longest bin, the pair draws 0.1 to 0.35 uA

* DDVDH PARKING LEVEL
* The sense device conducts once DDVDH passes VCI by its threshold. Its drain follows DDVDH up
* to 6.6 V, so a cascode with its gate at VCI keeps that swing off the sink and the inverter.
* The cascode sits in its own p-well at ddvdh_level in a deep n-well at vci.
xddvdh_sense ddvdh_drain vci ddvdh ddvdh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; wide, so that it outruns the sink a few hundred mV above VCI
xddvdh_cascode ddvdh_drain vci ddvdh_level ddvdh_level sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives one inverter
xddvdh_deep vss vci sky130_fd_pr__model__parasitic__diode_ps2dn area=30 perim=22 ; deep n-well of the cascode
xddvdh_start ddvdh_level vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 0.1 pF, keeps ddvdh_level low while VCI and DDVDH ramp
xddvdh_sink ddvdh_level park_bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; mirrors the bias current
xddvdh_read_p ddvdh_high_b ddvdh_level vci vci sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long, stays off at VCI less a threshold
xddvdh_read_n ddvdh_high_b ddvdh_level vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long, little current on a slow edge
xddvdh_high_p ddvdh_high ddvdh_high_b vci vci sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum, one fan-out
xddvdh_high_n ddvdh_high ddvdh_high_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, one fan-out

* VCL PARKING LEVEL
* The sense device conducts once VCL is below ground by its threshold. Its p-well sits at vcl in
* a deep n-well at vss, and the cascode stops vcl_level a threshold above ground, so that no
* device sees VCI against VCL.
xvcl_sense vcl_drain vss vcl vcl sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; wide, so that it outruns the pull-up a few hundred mV below ground
xvcl_cascode vcl_drain vss vcl_level vcl_level sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; carries the pull-up current only
xvcl_start vcl_level vci sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 0.1 pF, keeps vcl_level high while VCI ramps
xvcl_pull vcl_level park_bias vci vci sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; mirrors the bias current
xvcl_read vcl_low vcl_level vci vci sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; outruns its sink by far once vcl_level is low
xvcl_read_sink vcl_low park_bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; mirrors the bias current
xvcl_low_p vcl_low_b vcl_low vci vci sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long, little current on the slow falling edge
xvcl_low_n vcl_low_b vcl_low vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long, little current on the slow falling edge

* ENABLES
xshift_pump pump_en pump_on pump_off vci vcore vss gate_drivers_shifter
xshift_vcl vcl_en vcl_on vcl_off vci vcore vss gate_drivers_shifter
xrun_pa run_b pump_on vci vci sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic, static
xrun_pb run_b core_ok vci vci sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic, static
xrun_pc run_b ddvdh_ok vci vci sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic, static
xrun_na run_b pump_on run_x vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic, static
xrun_nb run_x core_ok run_y vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic, static
xrun_nc run_y ddvdh_ok vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic, static
xrun_p run run_b vci vci sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; fans out to nine gates
xrun_n run run_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fans out to nine gates
xvcl_run_pa vcl_run_b run vci vci sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic, static
xvcl_run_pb vcl_run_b vcl_on vci vci sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic, static
xvcl_run_na vcl_run_b run vcl_run_x vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic, static
xvcl_run_nb vcl_run_x vcl_on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic, static
xrun_off_p run_off run vci vci sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; fans out to nine gates
xrun_off_n run_off run vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fans out to nine gates

* PARKING
* S4 is held off while disabled with DDVDH up, and parked once DDVDH is down or under the
* undervoltage level. s4_enable stays high through the disable edge while DDVDH is up, so the
* held-off drive never dips.
xddvdh_up_pa ddvdh_up_b ddvdh_high vci vci sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic, static
xddvdh_up_pb ddvdh_up_b ddvdh_ok vci vci sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic, static
xddvdh_up_na ddvdh_up_b ddvdh_high ddvdh_up_x vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic, static
xddvdh_up_nb ddvdh_up_x ddvdh_ok vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic, static
xs4_enable_pa s4_enable run_off vci vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fans out to two drivers
xs4_enable_pb s4_enable ddvdh_up_b vci vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fans out to two drivers
xs4_enable_na s4_enable run_off s4_enable_x vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fans out to two drivers
xs4_enable_nb s4_enable_x ddvdh_up_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fans out to two drivers
xs4_hold_pa s4_hold_x run vci vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair, fans out to two drivers
xs4_hold_pb s4_hold ddvdh_up_b s4_hold_x vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair, fans out to two drivers
xs4_hold_na s4_hold run vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fans out to two drivers
xs4_hold_nb s4_hold ddvdh_up_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fans out to two drivers

* S6 is held off while disabled with VCL low, and parked once VCL is up.
xvcl_run_p vcl_run vcl_run_b vci vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fans out to two drivers
xvcl_run_n vcl_run vcl_run_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fans out to two drivers
xs6_hold_pa s6_hold_b vcl_run_b vci vci sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic, static
xs6_hold_pb s6_hold_b vcl_low_b vci vci sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic, static
xs6_hold_na s6_hold_b vcl_run_b s6_hold_x vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic, static
xs6_hold_nb s6_hold_x vcl_low_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic, static
xs6_hold_p s6_hold s6_hold_b vci vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fans out to two drivers
xs6_hold_n s6_hold s6_hold_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fans out to two drivers
.ends gate_enables
