vb p2 off: P2g and P2v held off with VB at the top of the regulation range
.options num_threads=1

* SUPPLIES
vci_source vci_in 0 pwl(0 0 2n {vdd})
rci vci_in vci 1
vcore_source vcore_in 0 pwl(0 0 2n {vcore})
rcore vcore_in vcore 1
* A fixed 1.0 V stands in for the VB driver, above VCI 3.4 V less VX_min and just below the
* VB clamp of charge_control.
vvb vb_in 0 1.0
rvb vb_in vb 50

* VCL SENSE
* The drivers' parking sense reads a rail already at its regulated level.
vvcl_sense vcl_sense 0 -2.4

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
xdrivers s1_1 p2g_1 p2v_1 n2_1 s3_1 s4_1 s5_1 s6_1 s1_2 p2g_2 p2v_2 n2_2 s3_2 s4_2 s5_2 s6_2 pump_en vcl_en g_n1_1 g_p1_1 g_p2g_1 g_p2v_1 g_n2_1 g_s3_1 g_s4_1 g_s5_1 g_s6_1 g_n1_2 g_p1_2 g_p2g_2 g_p2v_2 g_n2_2 g_s3_2 g_s4_2 g_s5_2 g_s6_2 vci vcore ddvdh vcl_sense vb 0 gate_drivers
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
save vb vcore g_p2g_1 g_p2v_1 g_p2g_2 g_p2v_2 xstage.s2_1 xstage.s2_2 i(vvb)
tran 1n 6u uic
let finish = time[length(time) - 1]
if finish < 5.99u
  echo "vb_p2_off: the transient stopped at $&finish s"
  quit
end

* OFF MARGIN
* Mid-quarter samples of the last cycle. In Q1 P2v_1 and P2g_2 are off, in Q3 P2g_1 and
* P2v_2, in Q2 and Q4 all four. Each figure is the higher of the two channel terminals less
* the gate, which must stay well below the threshold (about 0.7 V at ff_hot).
let off_vsg = -10
foreach sample 5.56u 5.69u 5.82u 5.94u
  meas tran gate_p2g_1 find v(g_p2g_1) at=$sample
  meas tran gate_p2v_1 find v(g_p2v_1) at=$sample
  meas tran gate_p2g_2 find v(g_p2g_2) at=$sample
  meas tran gate_p2v_2 find v(g_p2v_2) at=$sample
  meas tran plate_1 find v(xstage.s2_1) at=$sample
  meas tran plate_2 find v(xstage.s2_2) at=$sample
  meas tran rail find v(vb) at=$sample
  let top_g1 = plate_1
  if top_g1 < 0
    let top_g1 = 0
  end
  let top_v1 = plate_1
  if top_v1 < rail
    let top_v1 = rail
  end
  let top_g2 = plate_2
  if top_g2 < 0
    let top_g2 = 0
  end
  let top_v2 = plate_2
  if top_v2 < rail
    let top_v2 = rail
  end
  if $sample ne 5.56u
    let vsg = top_g1 - gate_p2g_1
    if vsg > off_vsg
      let off_vsg = vsg
    end
    let vsg = top_v2 - gate_p2v_2
    if vsg > off_vsg
      let off_vsg = vsg
    end
  end
  if $sample ne 5.82u
    let vsg = top_v1 - gate_p2v_1
    if vsg > off_vsg
      let off_vsg = vsg
    end
    let vsg = top_g2 - gate_p2g_2
    if vsg > off_vsg
      let off_vsg = vsg
    end
  end
end
echo "p2_off_vsg_v = $&off_vsg"

* VB CURRENT WITH EVERY P2 OFF
meas tran idle_vb_current avg i(vvb) from=5.635u to=5.745u
let idle_vb_ua = idle_vb_current * 1e6
echo "vb_idle_current_ua = $&idle_vb_ua"

* P2 GATE AGAINST ITS N-WELL
let well_gate = vecmax(v(vcore) - v(g_p2g_1))
foreach gate g_p2v_1 g_p2g_2 g_p2v_2
  let pair = vecmax(v(vcore) - v($gate))
  if pair > well_gate
    let well_gate = pair
  end
end
echo "p2_gate_well_v = $&well_gate"
.endc
.end
