.subckt gate_drivers_shifter in out out_b vci vcore vss
xcore_p in_b in vcore vcore sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the NMOS for even edges at VCORE
xcore_n in_b in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives one shifter gate
xpull out_b in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; outpulls the 1 um hold device at 1.6 V, ss_cold
xpull_b out in_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; outpulls the 1 um hold device at 1.6 V, ss_cold
xhold out_b out vci vci sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak, so that the pull-down wins
xhold_b out out_b vci vci sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak, so that the pull-down wins
.ends gate_drivers_shifter

.subckt gate_drivers_and a b out vci vss
xgate_pa out_b a vci vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; logic, one fan-out
xgate_pb out_b b vci vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; logic, one fan-out
xgate_na out_b a gate_x vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair, as strong as one PMOS
xgate_nb gate_x b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair, as strong as one PMOS
xfinal_p out out_b vci vci sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 2 ns edge into 60 um of gate
xfinal_n out out_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2 ns edge into 60 um of gate
.ends gate_drivers_and

.subckt gate_drivers_or a b out vci vss
xgate_pa gate_x a vci vci sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series pair, as strong as one NMOS
xgate_pb out_b b gate_x vci sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series pair, as strong as one NMOS
xgate_na out_b a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic, one fan-out
xgate_nb out_b b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic, one fan-out
xfinal_p out out_b vci vci sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 2 ns edge into 150 um of gate
xfinal_n out out_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 2 ns edge into 150 um of gate
.ends gate_drivers_or

.subckt gate_drivers_up a b node vci vss
* The complement node is only lowered ahead of the drive edge and only raised after the
* falling one, so that neither clamp conducts while its own node moves.
xgate_pa drive_b a vci vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; logic, two fan-outs
xgate_pb drive_b b vci vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; logic, two fan-outs
xgate_na drive_b a gate_x vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair, as strong as one PMOS
xgate_nb gate_x b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair, as strong as one PMOS
xfinal_p drive drive_b vci vci sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 2 ns edge through the coupling capacitor
xfinal_n drive drive_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 2 ns edge through the coupling capacitor
xearly_p early drive_b vci vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; light load, so it leads the final stage
xearly_n early drive_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; light load, so it leads the final stage
* The inner node of the series pair follows drive alone, through the rail device and a keeper,
* so that it never floats while both devices of the pair are off.
xback_pa back_x drive vci vci sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series pair into 0.3 pF
xback_pb back early back_x vci sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series pair into 0.3 pF
xback_keep back_x drive vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, holds the inner node only
xback_na back drive vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; into 0.3 pF
xback_nb back early vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; into 0.3 pF
xcouple node drive sky130_fd_pr__cap_mim_m3_1 w=59 l=59 ; 7 pF, k of 0.95 or more on 90 um of gate
xcouple_b node_b back sky130_fd_pr__cap_mim_m3_1 w=12 l=12 ; 0.3 pF, lifts one clamp gate
xclamp vci node_b node vci sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; restores 7 pF to VCI within 15 ns
xclamp_b vci node node_b vci sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; restores the complement node
xdeep vss vci sky130_fd_pr__model__parasitic__diode_ps2dn area=60 perim=32 ; deep n-well of both clamps
.ends gate_drivers_up

.subckt gate_drivers_up_hold a b hold node vci vss
xgate_pa hold_x a vci vci sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; in series with the hold device, as strong as the NAND of the U driver
xgate_pb hold_x b vci vci sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; in series with the hold device, as strong as the NAND of the U driver
xgate_ph drive_b hold hold_x vci sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; static, in series with the logic pair
* The enable device sits at the output, so that the stack's inner node is grounded while
* the switch is parked and does not float for the whole time off.
xgate_nb drive_b b gate_x vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair, as strong as one PMOS
xgate_na gate_x a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair, as strong as one PMOS
xgate_nh drive_b hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static, holds the switch off
xfinal_p drive drive_b vci vci sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 2 ns edge through the coupling capacitor
xfinal_n drive drive_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 2 ns edge through the coupling capacitor
xearly_p early drive_b vci vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; light load, so it leads the final stage
xearly_n early drive_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; light load, so it leads the final stage
* The inner node of the series pair follows drive alone, through the rail device and a keeper,
* so that it never floats while both devices of the pair are off.
xback_pa back_x drive vci vci sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series pair into 0.3 pF
xback_pb back early back_x vci sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series pair into 0.3 pF
xback_keep back_x drive vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, holds the inner node only
xback_na back drive vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; into 0.3 pF
xback_nb back early vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; into 0.3 pF
xcouple node drive sky130_fd_pr__cap_mim_m3_1 w=59 l=59 ; 7 pF, k of 0.95 or more on 90 um of gate
xcouple_b node_b back sky130_fd_pr__cap_mim_m3_1 w=12 l=12 ; 0.3 pF, lifts one clamp gate
xclamp vci node_b node vci sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; restores 7 pF to VCI within 15 ns
xclamp_b vci node node_b vci sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; restores the complement node
xdeep vss vci sky130_fd_pr__model__parasitic__diode_ps2dn area=60 perim=32 ; deep n-well of both clamps
.ends gate_drivers_up_hold

.subckt gate_drivers_down_vb a b node vb vci vss
* The complement node is only raised ahead of the drive edge and only lowered after the
* rising one, so that neither clamp conducts while its own node moves. The clamps restore the
* off level to vb, so that P2g and P2v stay off with VB up to the clamp of charge_control, and
* sit in an n-well at vb because a well at ground would be forward-biased by VB.
xgate_pa gate_x a vci vci sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series pair, as strong as one NMOS
xgate_pb drive_b b gate_x vci sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series pair, as strong as one NMOS
xgate_na drive_b a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic, two fan-outs
xgate_nb drive_b b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic, two fan-outs
xfinal_p drive drive_b vci vci sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 2 ns edge through the coupling capacitor
xfinal_n drive drive_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 2 ns edge through the coupling capacitor
xearly_p early drive_b vci vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; light load, so it leads the final stage
xearly_n early drive_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; light load, so it leads the final stage
xback_pa back drive vci vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; into 0.3 pF
xback_pb back early vci vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; into 0.3 pF
* The inner node of the series pair follows drive alone, through the rail device and a keeper,
* so that it never floats while both devices of the pair are off.
xback_na back_x drive vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair into 0.3 pF
xback_nb back early back_x vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair into 0.3 pF
xback_keep back_x drive vci vci sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, holds the inner node only
xcouple node drive sky130_fd_pr__cap_mim_m3_1 w=63 l=63 ; 8 pF, k near 0.92 on 240 um of gate
xcouple_b node_b back sky130_fd_pr__cap_mim_m3_1 w=12 l=12 ; 0.3 pF, lowers one clamp gate
xclamp vb node_b node vb sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; restores the coupling capacitor to VB within 15 ns
xclamp_b vb node node_b vb sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; restores the complement node
.ends gate_drivers_down_vb

.subckt gate_drivers_down_hold a b hold node vci vss
xgate_pa gate_x a vci vci sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; in series with the hold device, as strong as one NMOS
xgate_pb gate_x b vci vci sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; in series with the hold device, as strong as one NMOS
xgate_ph drive_b hold gate_x vci sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; in series with the logic pair, as strong as one NMOS
xgate_na drive_b a and_x vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair, as strong as one 1 um NMOS
xgate_nb and_x b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair, as strong as one 1 um NMOS
xgate_nh drive_b hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static, parks the switch
xfinal_p drive drive_b vci vci sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 5 ns edge, S6 closes late in its quarter
xfinal_n drive drive_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 5 ns edge, S6 closes late in its quarter
xearly_p early drive_b vci vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; light load, so it leads the final stage
xearly_n early drive_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; light load, so it leads the final stage
xback_pa back drive vci vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; into 0.3 pF
xback_pb back early vci vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; into 0.3 pF
* The inner node of the series pair follows drive alone, through the rail device and a keeper,
* so that it never floats while both devices of the pair are off.
xback_na back_x drive vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair into 0.3 pF
xback_nb back early back_x vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair into 0.3 pF
xback_keep back_x drive vci vci sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, holds the inner node only
xcouple node drive sky130_fd_pr__cap_mim_m3_1 w=32 l=32 ; 2 pF, k of 0.95 or more on 20 um of gate
xcouple_b node_b back sky130_fd_pr__cap_mim_m3_1 w=12 l=12 ; 0.3 pF, lowers one clamp gate
xclamp vss node_b node vss sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; restores the coupling capacitor to ground within 15 ns
xclamp_b vss node node_b vss sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; restores the complement node
.ends gate_drivers_down_hold

.subckt gate_drivers s1_1 p2g_1 p2v_1 n2_1 s3_1 s4_1 s5_1 s6_1 s1_2 p2g_2 p2v_2 n2_2 s3_2 s4_2 s5_2 s6_2 pump_en vcl_en g_n1_1 g_p1_1 g_p2g_1 g_p2v_1 g_n2_1 g_s3_1 g_s4_1 g_s5_1 g_s6_1 g_n1_2 g_p1_2 g_p2g_2 g_p2v_2 g_n2_2 g_s3_2 g_s4_2 g_s5_2 g_s6_2 vci vcore ddvdh vcl vb vss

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

* CAPACITOR 1
xshift_s1_1 s1_1 s1_on_1 s1_off_1 vci vcore vss gate_drivers_shifter
xshift_p2g_1 p2g_1 p2g_on_1 p2g_off_1 vci vcore vss gate_drivers_shifter
xshift_p2v_1 p2v_1 p2v_on_1 p2v_off_1 vci vcore vss gate_drivers_shifter
xshift_n2_1 n2_1 n2_on_1 n2_off_1 vci vcore vss gate_drivers_shifter
xshift_s3_1 s3_1 s3_on_1 s3_off_1 vci vcore vss gate_drivers_shifter
xshift_s4_1 s4_1 s4_on_1 s4_off_1 vci vcore vss gate_drivers_shifter
xshift_s5_1 s5_1 s5_on_1 s5_off_1 vci vcore vss gate_drivers_shifter
xshift_s6_1 s6_1 s6_on_1 s6_off_1 vci vcore vss gate_drivers_shifter
xn1_1 s1_on_1 run g_n1_1 vci vss gate_drivers_up
xp1_1 s1_off_1 run_off g_p1_1 vci vss gate_drivers_or
xp2g_1 p2g_off_1 run_off g_p2g_1 vb vci vss gate_drivers_down_vb
xp2v_1 p2v_off_1 run_off g_p2v_1 vb vci vss gate_drivers_down_vb
xn2_1 n2_on_1 run g_n2_1 vci vss gate_drivers_and
xs3_1 s3_off_1 run_off g_s3_1 vci vss gate_drivers_or
xs4_1 s4_off_1 s4_enable s4_hold g_s4_1 vci vss gate_drivers_up_hold
xs5_1 s5_on_1 run g_s5_1 vci vss gate_drivers_and
xs6_1 s6_on_1 vcl_run s6_hold g_s6_1 vci vss gate_drivers_down_hold

* CAPACITOR 2
xshift_s1_2 s1_2 s1_on_2 s1_off_2 vci vcore vss gate_drivers_shifter
xshift_p2g_2 p2g_2 p2g_on_2 p2g_off_2 vci vcore vss gate_drivers_shifter
xshift_p2v_2 p2v_2 p2v_on_2 p2v_off_2 vci vcore vss gate_drivers_shifter
xshift_n2_2 n2_2 n2_on_2 n2_off_2 vci vcore vss gate_drivers_shifter
xshift_s3_2 s3_2 s3_on_2 s3_off_2 vci vcore vss gate_drivers_shifter
xshift_s4_2 s4_2 s4_on_2 s4_off_2 vci vcore vss gate_drivers_shifter
xshift_s5_2 s5_2 s5_on_2 s5_off_2 vci vcore vss gate_drivers_shifter
xshift_s6_2 s6_2 s6_on_2 s6_off_2 vci vcore vss gate_drivers_shifter
xn1_2 s1_on_2 run g_n1_2 vci vss gate_drivers_up
xp1_2 s1_off_2 run_off g_p1_2 vci vss gate_drivers_or
xp2g_2 p2g_off_2 run_off g_p2g_2 vb vci vss gate_drivers_down_vb
xp2v_2 p2v_off_2 run_off g_p2v_2 vb vci vss gate_drivers_down_vb
xn2_2 n2_on_2 run g_n2_2 vci vss gate_drivers_and
xs3_2 s3_off_2 run_off g_s3_2 vci vss gate_drivers_or
xs4_2 s4_off_2 s4_enable s4_hold g_s4_2 vci vss gate_drivers_up_hold
xs5_2 s5_on_2 run g_s5_2 vci vss gate_drivers_and
xs6_2 s6_on_2 vcl_run s6_hold g_s6_2 vci vss gate_drivers_down_hold
.ends gate_drivers
