.subckt gate_drivers_shifter in out out_b vci vcore vss
xcore_p in_b in vcore vcore sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the NMOS for even edges at VCORE
xcore_n in_b in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives one shifter gate
xpull out_b in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; outpulls the 1 um hold device at 1.6 V, ss_cold
xpull_b out in_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; outpulls the 1 um hold device at 1.6 V, ss_cold
xhold out_b out vci vci sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak, so that the pull-down wins
xhold_b out out_b vci vci sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak, so that the pull-down wins
.ends gate_drivers_shifter
