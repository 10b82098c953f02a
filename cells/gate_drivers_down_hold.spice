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
