leira-pump model fit: output impedance of the switched stage to each rail, and its drivers' supply current
* The clock, the gate drivers and the stage with their flying capacitors run from the stored
* full-load operating point (stage.ic, placed beside this deck), with DDVDH, VCL and VB held by
* bench sources. The run has four segments of t_segment: every rail at its full-load level
* (ddvdh_level, vcl_level, vb_level), then DDVDH lower by ddvdh_step, then VCL higher by vcl_step,
* then VB lower by vb_step. The bench sets the levels and steps, and reads the end of each segment.
.options num_threads=1 klu
.param t1={t_segment} t2={2*t_segment} t3={3*t_segment} stop={4*t_segment}
.csparam stop={stop}

* SUPPLIES
vvci vci_src 0 {vdd}
rvci vci_src vci 1
vvcore vcore_src 0 {vcore}
rvcore vcore_src vcore 1
vsense_stage vci vci_stage 0
vsense_drivers vci vci_drivers 0
vsense_stage_core vcore vcore_stage 0
vsense_drivers_core vcore vcore_drivers 0
vsense_clock vcore vcore_clock 0

* CLOCK AND ENABLES
vclk clk_src 0 pulse(0 {vcore} 0 1n 1n 61.5n 125n)
rclk clk_src clk 100
ven en 0 {vcore}
vpump_en pump_en 0 {vcore}
vvcl_en vcl_en 0 {vcore}
vskip_en skip_en 0 {vcore}
vskip_req skip_req 0 0

* HELD RAILS
vddvdh ddvdh 0 pwl(0 {ddvdh_level} {t1} {ddvdh_level} {t1+10n} {ddvdh_level-ddvdh_step})
+ {t2} {ddvdh_level-ddvdh_step} {t2+10n} {ddvdh_level})
vvcl vcl 0 pwl(0 {vcl_level} {t2} {vcl_level} {t2+10n} {vcl_level+vcl_step} {t3} {vcl_level+vcl_step}
+ {t3+10n} {vcl_level})
vvb vb 0 pwl(0 {vb_level} {t3} {vb_level} {t3+10n} {vb_level-vb_step})

* PHASES, DRIVERS AND STAGE
* Instance and net names follow leira_pump, so that the stored node voltages apply.
xclk clk en pump_en vcl_en skip_en skip_req
+ s1_1 p2g_1 p2v_1 n2_1 s3_1 s4_1 s5_1 s6_1 s1_2 p2g_2 p2v_2 n2_2 s3_2 s4_2 s5_2 s6_2
+ vcore_clock 0 clock_gen
xdrv s1_1 p2g_1 p2v_1 n2_1 s3_1 s4_1 s5_1 s6_1 s1_2 p2g_2 p2v_2 n2_2 s3_2 s4_2 s5_2 s6_2
+ pump_en vcl_en
+ g_n1_1 g_p1_1 g_p2g_1 g_p2v_1 g_n2_1 g_s3_1 g_s4_1 g_s5_1 g_s6_1
+ g_n1_2 g_p1_2 g_p2g_2 g_p2v_2 g_n2_2 g_s3_2 g_s4_2 g_s5_2 g_s6_2
+ vci_drivers vcore_drivers ddvdh vcl vb 0 gate_drivers
xstage g_n1_1 g_p1_1 g_p2g_1 g_p2v_1 g_n2_1 g_s3_1 g_s4_1 g_s5_1 g_s6_1
+ g_n1_2 g_p1_2 g_p2g_2 g_p2v_2 g_n2_2 g_s3_2 g_s4_2 g_s5_2 g_s6_2
+ c1p c1n c2p c2n ddvdh vcl vb vci_stage vcore_stage 0 dsdo_stage
xwells vci_stage vcore_stage ddvdh 0 dsdo_wells
.include $ROOT/cells/gate_drivers.spice
.include $ROOT/cells/gate_enables.spice

* FLYING CAPACITORS AND WIRE LOADS
xc1a c1p c1n sky130_fd_pr__cap_mim_m3_1 w=111.8 l=111.8
xc1b c1p c1n sky130_fd_pr__cap_mim_m3_1 w=111.8 l=111.8
xc1c c1p c1n sky130_fd_pr__cap_mim_m3_1 w=111.8 l=111.8
xc1d c1p c1n sky130_fd_pr__cap_mim_m3_1 w=111.8 l=111.8
xc2a c2p c2n sky130_fd_pr__cap_mim_m3_1 w=111.8 l=111.8
xc2b c2p c2n sky130_fd_pr__cap_mim_m3_1 w=111.8 l=111.8
xc2c c2p c2n sky130_fd_pr__cap_mim_m3_1 w=111.8 l=111.8
xc2d c2p c2n sky130_fd_pr__cap_mim_m3_1 w=111.8 l=111.8
cw1p c1p 0 1p
cw1n c1n 0 1p
cw2p c2p 0 1p
cw2n c2n 0 1p

.include stage.ic
.save v(ddvdh) v(vcl) v(vb) v(vci) v(vcore) v(c1p) v(c1n) v(c2p) v(c2n)
.save i(vddvdh) i(vvcl) i(vvb) i(vsense_stage) i(vsense_drivers)
.save i(vsense_stage_core) i(vsense_drivers_core) i(vsense_clock)

.control
tran 2n $&stop 0 20n uic
write stage.raw
.endc
.end
