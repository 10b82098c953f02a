stage_drive: gate drivers and power stage at one corner
.options num_threads=1

* SUPPLIES
vci_source vci_in 0 pwl(0 0 2n {vdd})
rci vci_in vci 1
vcore_source vcore_in 0 pwl(0 0 2n {vcore})
rcore vcore_in vcore 1
* A fixed 0.45 V stands in for the VB driver, which is a separate block.
vvb vb_in 0 0.45
rvb vb_in vb 50

* ENABLES
vpump pump_in 0 pwl(0 0 1u 0 1.001u {vcore})
rpump pump_in pump_en 100
vvcl vcl_in 0 pwl(0 0 1u 0 1.001u {vcore})
rvcl vcl_in vcl_en 100

* PHASES
vs1_1 s1_1_in 0 pulse(0 {vcore} 10n 1n 1n 114n 250n)
rs1_1 s1_1_in s1_1 100
vp2g_1 p2g_1_in 0 pulse(0 {vcore} 5n 1n 1n 121n 500n)
rp2g_1 p2g_1_in p2g_1 100
vp2v_1 p2v_1_in 0 pulse(0 {vcore} 255n 1n 1n 121n 500n)
rp2v_1 p2v_1_in p2v_1 100
vn2_1 n2_1_in 0 pulse(0 {vcore} 7n 1n 1n 117n 250n)
rn2_1 n2_1_in n2_1 100
vs3_1 s3_1_in 0 pulse(0 {vcore} 130n 1n 1n 119n 500n)
rs3_1 s3_1_in s3_1 100
vs4_1 s4_1_in 0 pulse(0 {vcore} 135n 1n 1n 114n 500n)
rs4_1 s4_1_in s4_1 100
vs5_1 s5_1_in 0 pulse(0 {vcore} 380n 1n 1n 119n 500n)
rs5_1 s5_1_in s5_1 100
vs6_1 s6_1_in 0 pulse(0 {vcore} 385n 1n 1n 114n 500n)
rs6_1 s6_1_in s6_1 100
vs1_2 s1_2_in 0 pulse(0 {vcore} 10n 1n 1n 114n 250n)
rs1_2 s1_2_in s1_2 100
vp2g_2 p2g_2_in 0 pulse(0 {vcore} 255n 1n 1n 121n 500n)
rp2g_2 p2g_2_in p2g_2 100
vp2v_2 p2v_2_in 0 pulse(0 {vcore} 5n 1n 1n 121n 500n)
rp2v_2 p2v_2_in p2v_2 100
vn2_2 n2_2_in 0 pulse(0 {vcore} 7n 1n 1n 117n 250n)
rn2_2 n2_2_in n2_2 100
vs3_2 s3_2_in 0 pulse(0 {vcore} 380n 1n 1n 119n 500n)
rs3_2 s3_2_in s3_2 100
vs4_2 s4_2_in 0 pulse(0 {vcore} 385n 1n 1n 114n 500n)
rs4_2 s4_2_in s4_2 100
vs5_2 s5_2_in 0 pulse(0 {vcore} 130n 1n 1n 119n 500n)
rs5_2 s5_2_in s5_2 100
vs6_2 s6_2_in 0 pulse(0 {vcore} 135n 1n 1n 114n 500n)
rs6_2 s6_2_in s6_2 100

* DEVICES UNDER TEST
xdrivers s1_1 p2g_1 p2v_1 n2_1 s3_1 s4_1 s5_1 s6_1 s1_2 p2g_2 p2v_2 n2_2 s3_2 s4_2 s5_2 s6_2 pump_en vcl_en g_n1_1 g_p1_1 g_p2g_1 g_p2v_1 g_n2_1 g_s3_1 g_s4_1 g_s5_1 g_s6_1 g_n1_2 g_p1_2 g_p2g_2 g_p2v_2 g_n2_2 g_s3_2 g_s4_2 g_s5_2 g_s6_2 vci vcore ddvdh vcl vb 0 gate_drivers
xstage g_n1_1 g_p1_1 g_p2g_1 g_p2v_1 g_n2_1 g_s3_1 g_s4_1 g_s5_1 g_s6_1 g_n1_2 g_p1_2 g_p2g_2 g_p2v_2 g_n2_2 g_s3_2 g_s4_2 g_s5_2 g_s6_2 c1p c1n c2p c2n ddvdh vcl vb vci vcore 0 dsdo_stage

* FLYING AND OUTPUT CAPACITORS
xfly1a c1p c1n sky130_fd_pr__cap_mim_m3_1 w=112 l=112
xfly1b c1p c1n sky130_fd_pr__cap_mim_m3_1 w=112 l=112
xfly1c c1p c1n sky130_fd_pr__cap_mim_m3_1 w=112 l=112
xfly1d c1p c1n sky130_fd_pr__cap_mim_m3_1 w=112 l=112
xfly2a c2p c2n sky130_fd_pr__cap_mim_m3_1 w=112 l=112
xfly2b c2p c2n sky130_fd_pr__cap_mim_m3_1 w=112 l=112
xfly2c c2p c2n sky130_fd_pr__cap_mim_m3_1 w=112 l=112
xfly2d c2p c2n sky130_fd_pr__cap_mim_m3_1 w=112 l=112
xhold_ddvdh_a ddvdh 0 sky130_fd_pr__cap_mim_m3_1 w=194 l=194
xhold_ddvdh_b ddvdh 0 sky130_fd_pr__cap_mim_m3_1 w=194 l=194
xhold_ddvdh_c ddvdh 0 sky130_fd_pr__cap_mim_m3_1 w=194 l=194
xhold_ddvdh_d ddvdh 0 sky130_fd_pr__cap_mim_m3_1 w=194 l=194
xhold_vcl_a vcl 0 sky130_fd_pr__cap_mim_m3_1 w=194 l=194
xhold_vcl_b vcl 0 sky130_fd_pr__cap_mim_m3_1 w=194 l=194
xhold_vcl_c vcl 0 sky130_fd_pr__cap_mim_m3_1 w=194 l=194
xhold_vcl_d vcl 0 sky130_fd_pr__cap_mim_m3_1 w=194 l=194
* wire-load estimates of the plate and rail routing
cwire_c1p c1p 0 1p
cwire_c1n c1n 0 1p
cwire_c2p c2p 0 1p
cwire_c2n c2n 0 1p
cwire_ddvdh ddvdh 0 2p
cwire_vcl vcl 0 2p

* LOADS
iddvdh ddvdh 0 100u
* The VCL load starts with the pump, because a real load draws nothing from a rail at 0 V.
ivcl 0 vcl pwl(0 0 1u 0 1.1u 50u)

.control
save ddvdh vcl vci g_s4_1 g_s4_2 xstage.s4_1 xstage.s4_2 g_n1_1 g_n1_2 xstage.s1_1 xstage.s1_2 g_s6_1 g_s6_2 xstage.s6_1 xstage.s6_2
save xdrivers.xn1_1.back_x xdrivers.xn1_2.back_x xdrivers.xp2g_1.back_x xdrivers.xp2g_2.back_x xdrivers.xp2v_1.back_x xdrivers.xp2v_2.back_x xdrivers.xs4_1.back_x xdrivers.xs4_2.back_x xdrivers.xs6_1.back_x xdrivers.xs6_2.back_x
tran 1n 25u uic
let finish = time[length(time) - 1]
if finish < 24.99u
  echo "stage_drive: the transient stopped at $&finish s"
  quit
end

* OUTPUTS
meas tran ddvdh_mean avg v(ddvdh) from=23u to=25u
meas tran ddvdh_top max v(ddvdh) from=23u to=25u
meas tran ddvdh_bottom min v(ddvdh) from=23u to=25u
meas tran vcl_mean avg v(vcl) from=23u to=25u
meas tran vcl_top max v(vcl) from=23u to=25u
meas tran vcl_bottom min v(vcl) from=23u to=25u
let ddvdh_ripple = 1000*(ddvdh_top - ddvdh_bottom)
let vcl_ripple = 1000*(vcl_top - vcl_bottom)
echo "ddvdh_v = $&ddvdh_mean"
echo "vcl_v = $&vcl_mean"
echo "ddvdh_ripple_mv = $&ddvdh_ripple"
echo "vcl_ripple_mv = $&vcl_ripple"

* STRESS
let stress_s4 = 0
let stress_n1 = 0
let stress_s6 = 0
foreach x 1 2
  let pair = vecmax(abs(v(g_s4_$x) - v(ddvdh)))
  if pair > stress_s4
    let stress_s4 = pair
  end
  let pair = vecmax(abs(v(g_s4_$x) - v(xstage.s4_$x)))
  if pair > stress_s4
    let stress_s4 = pair
  end
  let pair = vecmax(abs(v(ddvdh) - v(xstage.s4_$x)))
  if pair > stress_s4
    let stress_s4 = pair
  end
  let pair = vecmax(abs(v(g_n1_$x) - v(vci)))
  if pair > stress_n1
    let stress_n1 = pair
  end
  let pair = vecmax(abs(v(g_n1_$x) - v(xstage.s1_$x)))
  if pair > stress_n1
    let stress_n1 = pair
  end
  let pair = vecmax(abs(v(vci) - v(xstage.s1_$x)))
  if pair > stress_n1
    let stress_n1 = pair
  end
  let pair = vecmax(abs(v(g_s6_$x) - v(vcl)))
  if pair > stress_s6
    let stress_s6 = pair
  end
  let pair = vecmax(abs(v(g_s6_$x) - v(xstage.s6_$x)))
  if pair > stress_s6
    let stress_s6 = pair
  end
  let pair = vecmax(abs(v(vcl) - v(xstage.s6_$x)))
  if pair > stress_s6
    let stress_s6 = pair
  end
  let pair = vecmax(abs(v(g_s6_$x)))
  if pair > stress_s6
    let stress_s6 = pair
  end
  let pair = vecmax(abs(v(xstage.s6_$x)))
  if pair > stress_s6
    let stress_s6 = pair
  end
end
echo "stress_s4_v = $&stress_s4"
echo "stress_n1_v = $&stress_n1"
echo "stress_s6_v = $&stress_s6"

* S4 OFF MARGIN
meas tran s4_off_1 find v(g_s4_1) at=24.9u
meas tran s4_off_2 find v(g_s4_2) at=24.65u
meas tran ddvdh_end_1 find v(ddvdh) at=24.9u
meas tran ddvdh_end_2 find v(ddvdh) at=24.65u
let s4_off = s4_off_1 - ddvdh_end_1
let s4_off_other = s4_off_2 - ddvdh_end_2
if s4_off_other < s4_off
  let s4_off = s4_off_other
end
echo "s4_off_vgs_v = $&s4_off"

* S6 OFF MARGIN
meas tran s6_off_1 find v(g_s6_1) at=24.65u
meas tran s6_off_2 find v(g_s6_2) at=24.9u
meas tran vcl_end_1 find v(vcl) at=24.65u
meas tran vcl_end_2 find v(vcl) at=24.9u
let s6_off = s6_off_1 - vcl_end_1
let s6_off_other = s6_off_2 - vcl_end_2
if s6_off_other > s6_off
  let s6_off = s6_off_other
end
echo "s6_off_vgs_v = $&s6_off"

* COMPLEMENT GATE INNER NODES
foreach driver xn1_1 xn1_2 xp2g_1 xp2g_2 xp2v_1 xp2v_2 xs4_1 xs4_2 xs6_1 xs6_2
  let high = vecmax(v(xdrivers.{$driver}.back_x))
  let low = vecmin(v(xdrivers.{$driver}.back_x))
  echo "back_x_high_{$driver}_v = $&high"
  echo "back_x_low_{$driver}_v = $&low"
end
.endc
.end
