stage_detect: VCORE-present, DDVDH undervoltage and parking detectors of the gate drivers
.options num_threads=1
.csparam vci_half={vdd/2}

* SUPPLIES
vci_source vci_in 0 pwl(0 0 2n {vdd})
rci vci_in vci 1
vcore_source vcore_in 0 pwl(0 0 2u 0 12u {vcore})
rcore vcore_in vcore 1
* A fixed 0.45 V stands in for the VB driver, which is a separate block.
vvb vb_in 0 0.45
rvb vb_in vb 50
* DDVDH is forced through 10 ohm so that the precharge device cannot hold it up. After the
* undervoltage sweep it crosses the parking level up and down, and then VCL does the same.
vddvdh_source ddvdh_in 0 pwl(0 0 2n {vdd-0.6} 14u {vdd-0.6} 34u 0 54u {vdd} 84u {2*vdd} 114u {vdd})
rddvdh ddvdh_in ddvdh 10
vvcl_source vcl_in2 0 pwl(0 0 114u 0 144u -2.5 174u 0)
rvcl_source vcl_in2 vcl 10

* INPUTS
vpump pump_in 0 pwl(0 0 2u 0 12u {vcore})
rpump pump_in pump_en 100
vvcl vcl_in 0 pwl(0 0 2u 0 12u {vcore})
rvcl vcl_in vcl_en 100
rs1_1 s1_1 0 100
rp2g_1 p2g_1 0 100
rp2v_1 p2v_1 0 100
rn2_1 n2_1 0 100
rs3_1 s3_1 0 100
rs4_1 s4_1 0 100
rs5_1 s5_1 0 100
rs6_1 s6_1 0 100
rs1_2 s1_2 0 100
rp2g_2 p2g_2 0 100
rp2v_2 p2v_2 0 100
rn2_2 n2_2 0 100
rs3_2 s3_2 0 100
rs4_2 s4_2 0 100
rs5_2 s5_2 0 100
rs6_2 s6_2 0 100

* DEVICES UNDER TEST
xdrivers s1_1 p2g_1 p2v_1 n2_1 s3_1 s4_1 s5_1 s6_1 s1_2 p2g_2 p2v_2 n2_2 s3_2 s4_2 s5_2 s6_2 pump_en vcl_en g_n1_1 g_p1_1 g_p2g_1 g_p2v_1 g_n2_1 g_s3_1 g_s4_1 g_s5_1 g_s6_1 g_n1_2 g_p1_2 g_p2g_2 g_p2v_2 g_n2_2 g_s3_2 g_s4_2 g_s5_2 g_s6_2 vci vcore ddvdh vcl vb 0 gate_drivers
xstage g_n1_1 g_p1_1 g_p2g_1 g_p2v_1 g_n2_1 g_s3_1 g_s4_1 g_s5_1 g_s6_1 g_n1_2 g_p1_2 g_p2g_2 g_p2v_2 g_n2_2 g_s3_2 g_s4_2 g_s5_2 g_s6_2 c1p c1n c2p c2n ddvdh vcl vb vci vcore 0 dsdo_stage
xfly1a c1p c1n sky130_fd_pr__cap_mim_m3_1 w=112 l=112
xfly1b c1p c1n sky130_fd_pr__cap_mim_m3_1 w=112 l=112
xfly1c c1p c1n sky130_fd_pr__cap_mim_m3_1 w=112 l=112
xfly1d c1p c1n sky130_fd_pr__cap_mim_m3_1 w=112 l=112
xfly2a c2p c2n sky130_fd_pr__cap_mim_m3_1 w=112 l=112
xfly2b c2p c2n sky130_fd_pr__cap_mim_m3_1 w=112 l=112
xfly2c c2p c2n sky130_fd_pr__cap_mim_m3_1 w=112 l=112
xfly2d c2p c2n sky130_fd_pr__cap_mim_m3_1 w=112 l=112
xhold_vcl_a vcl 0 sky130_fd_pr__cap_mim_m3_1 w=194 l=194
xhold_vcl_b vcl 0 sky130_fd_pr__cap_mim_m3_1 w=194 l=194
xhold_vcl_c vcl 0 sky130_fd_pr__cap_mim_m3_1 w=194 l=194
xhold_vcl_d vcl 0 sky130_fd_pr__cap_mim_m3_1 w=194 l=194

.control
save ddvdh vcl vcore vci g_s4_1 g_s4_2 xdrivers.run xdrivers.xenables.ddvdh_ok xdrivers.xenables.ddvdh_high xdrivers.xenables.vcl_low
save @m.xdrivers.xenables.xpark_bias_p.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdrivers.xenables.xvcl_pull.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xdrivers.xenables.xvcl_read.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdrivers.xenables.xddvdh_sense.msky130_fd_pr__pfet_g5v0d10v5[id]
tran 10n 176u uic
let finish = time[length(time) - 1]
if finish < 175.9u
  echo "stage_detect: the transient stopped at $&finish s"
  quit
end

* THRESHOLDS
* A failed measure keeps the value set here, and its figure is then left out.
let vcore_trip = -1
meas tran vcore_trip find v(vcore) when v(xdrivers.run)=$&vci_half rise=1
if vcore_trip > 0
  echo "vcore_trip_v = $&vcore_trip"
end
let uv_fall = -1
meas tran uv_fall find v(ddvdh) when v(xdrivers.xenables.ddvdh_ok)=$&vci_half fall=last
if uv_fall > 0
  echo "uv_fall_v = $&uv_fall"
end
let uv_rise = -1
meas tran uv_rise find v(ddvdh) when v(xdrivers.xenables.ddvdh_ok)=$&vci_half rise=last
if uv_rise > 0
  echo "uv_rise_v = $&uv_rise"
end

* PARKING LEVELS
* Each is given against its own reference: DDVDH less VCI, and VCL.
let ddvdh_above = v(ddvdh) - v(vci)
let park_ddvdh_rise = -1
meas tran park_ddvdh_rise find ddvdh_above when v(xdrivers.xenables.ddvdh_high)=$&vci_half rise=last
if park_ddvdh_rise > -1
  echo "park_ddvdh_rise_v = $&park_ddvdh_rise"
end
let park_ddvdh_fall = -1
meas tran park_ddvdh_fall find ddvdh_above when v(xdrivers.xenables.ddvdh_high)=$&vci_half fall=last
if park_ddvdh_fall > -1
  echo "park_ddvdh_fall_v = $&park_ddvdh_fall"
end
let park_vcl_fall = 1
meas tran park_vcl_fall find v(vcl) when v(xdrivers.xenables.vcl_low)=$&vci_half rise=last
if park_vcl_fall < 1
  echo "park_vcl_fall_v = $&park_vcl_fall"
end
let park_vcl_rise = 1
meas tran park_vcl_rise find v(vcl) when v(xdrivers.xenables.vcl_low)=$&vci_half fall=last
if park_vcl_rise < 1
  echo "park_vcl_rise_v = $&park_vcl_rise"
end

* PARKING CURRENTS
* VCI feeds the shared bias and, while VCL is low, the VCL pull-up and read stage. DDVDH feeds
* its own sense branch while it is up. Each is read with both rails up and both down.
let bias = @m.xdrivers.xenables.xpark_bias_p.msky130_fd_pr__pfet_g5v0d10v5[id]
let vcl_branch = @m.xdrivers.xenables.xvcl_pull.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdrivers.xenables.xvcl_read.msky130_fd_pr__pfet_g5v0d10v5[id]
let ddvdh_branch = @m.xdrivers.xenables.xddvdh_sense.msky130_fd_pr__pfet_g5v0d10v5[id]
meas tran bias_up find bias at=84u
meas tran vcl_up find vcl_branch at=144u
meas tran ddvdh_up find ddvdh_branch at=84u
meas tran bias_down find bias at=176u
meas tran vcl_down find vcl_branch at=176u
meas tran ddvdh_down find ddvdh_branch at=176u
let park_bias_ua = 1e6*bias_up
let park_vcl_up_ua = 1e6*(vcl_up + 0.5*bias_up)
let park_ddvdh_up_ua = 1e6*0.5*bias_up
let park_ddvdh_sense_ua = 1e6*ddvdh_up
let park_down_ua = 1e6*(bias_down + vcl_down + ddvdh_down)
echo "park_bias_ua = $&park_bias_ua"
echo "park_vcl_cmp_vci_ua = $&park_vcl_up_ua"
echo "park_ddvdh_cmp_vci_ua = $&park_ddvdh_up_ua"
echo "park_ddvdh_sense_ua = $&park_ddvdh_sense_ua"
echo "park_rails_down_ua = $&park_down_ua"

* S4 GATE AGAINST A FALLING DDVDH
let stress_s4 = vecmax(abs(v(g_s4_1) - v(ddvdh)))
let other = vecmax(abs(v(g_s4_2) - v(ddvdh)))
if other > stress_s4
  let stress_s4 = other
end
echo "stress_s4_v = $&stress_s4"
.endc
.end
