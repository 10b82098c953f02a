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
.ends gate_drivers_up_hold
