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
