.subckt gate_drivers_or a b out vci vss
xgate_pa gate_x a vci vci sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series pair, as strong as one NMOS
xgate_pb out_b b gate_x vci sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series pair, as strong as one NMOS
xgate_na out_b a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic, one fan-out
xgate_nb out_b b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic, one fan-out
xfinal_p out out_b vci vci sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 2 ns edge into 150 um of gate
xfinal_n out out_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 2 ns edge into 150 um of gate
.ends gate_drivers_or
