.subckt leira_pump vci vcore vref vss clk en ddvdh vcl ready

* SUPPLY SENSE
* 0 V sources that only sense each block's supply current for the benches.
vsense_stage vci vci_stage 0
vsense_drivers vci vci_drivers 0
vsense_amp vci vci_amp 0
vsense_control vci vci_control 0
vsense_stage_core vcore vcore_stage 0
vsense_drivers_core vcore vcore_drivers 0
vsense_amp_core vcore vcore_amp 0
vsense_control_core vcore vcore_control 0
vsense_clock vcore vcore_clock 0
vsense_logic vcore vcore_logic 0

* CALIBRATION LOGIC
xcal clk en en cmp trim4 trim3 trim2 trim1 trim0 cal arst strobe pump_en vcl_en skip_en ready
+ vcore_logic vss cal_logic

* PHASES
xclk clk en pump_en vcl_en skip_en skip_req
+ s1_1 p2g_1 p2v_1 n2_1 s3_1 s4_1 s5_1 s6_1 s1_2 p2g_2 p2v_2 n2_2 s3_2 s4_2 s5_2 s6_2
+ vcore_clock vss clock_gen

* GATE DRIVERS
xdrv s1_1 p2g_1 p2v_1 n2_1 s3_1 s4_1 s5_1 s6_1 s1_2 p2g_2 p2v_2 n2_2 s3_2 s4_2 s5_2 s6_2
+ pump_en vcl_en
+ g_n1_1 g_p1_1 g_p2g_1 g_p2v_1 g_n2_1 g_s3_1 g_s4_1 g_s5_1 g_s6_1
+ g_n1_2 g_p1_2 g_p2g_2 g_p2v_2 g_n2_2 g_s3_2 g_s4_2 g_s5_2 g_s6_2
+ vci_drivers vcore_drivers ddvdh vcl vb vss gate_drivers

* POWER STAGE
xstage g_n1_1 g_p1_1 g_p2g_1 g_p2v_1 g_n2_1 g_s3_1 g_s4_1 g_s5_1 g_s6_1
+ g_n1_2 g_p1_2 g_p2g_2 g_p2v_2 g_n2_2 g_s3_2 g_s4_2 g_s5_2 g_s6_2
+ c1p c1n c2p c2n ddvdh vcl vb vci_stage vcore_stage vss dsdo_stage
xwells vci_stage vcore_stage ddvdh vss dsdo_wells

* REGULATION
xamp tap out cmp trim4 trim3 trim2 trim1 trim0 cal arst strobe vci_amp vcore_amp vref vss error_amp
xcc out vb tap skip_req vci_control vcore_control vref vss charge_control

* FLYING CAPACITORS
* 100 pF each as four 25 pF MIM units at 2 fF/um2
xc1a c1p c1n sky130_fd_pr__cap_mim_m3_1 w=111.8 l=111.8
xc1b c1p c1n sky130_fd_pr__cap_mim_m3_1 w=111.8 l=111.8
xc1c c1p c1n sky130_fd_pr__cap_mim_m3_1 w=111.8 l=111.8
xc1d c1p c1n sky130_fd_pr__cap_mim_m3_1 w=111.8 l=111.8
xc2a c2p c2n sky130_fd_pr__cap_mim_m3_1 w=111.8 l=111.8
xc2b c2p c2n sky130_fd_pr__cap_mim_m3_1 w=111.8 l=111.8
xc2c c2p c2n sky130_fd_pr__cap_mim_m3_1 w=111.8 l=111.8
xc2d c2p c2n sky130_fd_pr__cap_mim_m3_1 w=111.8 l=111.8

* OUTPUT CAPACITORS
* 300 pF each as six 50 pF units. The DDVDH capacitor is returned to VCI, across which it holds
* about VCI; returned to ground it would hold DDVDH, 6.2 V at ff_hot. It is returned through the
* stage's sense source, because its current is part of the stage's DDVDH output.
xcda ddvdh vci_stage sky130_fd_pr__cap_mim_m3_1 w=158.1 l=158.1
xcdb ddvdh vci_stage sky130_fd_pr__cap_mim_m3_1 w=158.1 l=158.1
xcdc ddvdh vci_stage sky130_fd_pr__cap_mim_m3_1 w=158.1 l=158.1
xcdd ddvdh vci_stage sky130_fd_pr__cap_mim_m3_1 w=158.1 l=158.1
xcde ddvdh vci_stage sky130_fd_pr__cap_mim_m3_1 w=158.1 l=158.1
xcdf ddvdh vci_stage sky130_fd_pr__cap_mim_m3_1 w=158.1 l=158.1
xcla vss vcl sky130_fd_pr__cap_mim_m3_1 w=158.1 l=158.1
xclb vss vcl sky130_fd_pr__cap_mim_m3_1 w=158.1 l=158.1
xclc vss vcl sky130_fd_pr__cap_mim_m3_1 w=158.1 l=158.1
xcld vss vcl sky130_fd_pr__cap_mim_m3_1 w=158.1 l=158.1
xcle vss vcl sky130_fd_pr__cap_mim_m3_1 w=158.1 l=158.1
xclf vss vcl sky130_fd_pr__cap_mim_m3_1 w=158.1 l=158.1

* VCL DIVIDER
xdiv vref tap vcl vss vcl_divider

* WIRE LOADS
* estimates for the plate and rail routing to the MIM arrays and pads
cw1p c1p vss 1p
cw1n c1n vss 1p
cw2p c2p vss 1p
cw2n c2n vss 1p
cwdd ddvdh vss 2p
cwcl vcl vss 2p
cwvb vb vss 0.5p
cwtap tap vss 0.2p
.ends leira_pump
