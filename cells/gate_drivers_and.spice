.subckt gate_drivers_and a b out vci vss
xgate_pa out_b a vci vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; logic, one fan-out
xgate_pb out_b b vci vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; logic, one fan-out
xgate_na out_b a gate_x vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair, as strong as one PMOS
xgate_nb gate_x b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair, as strong as one PMOS
xfinal_p out out_b vci vci sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 2 ns edge into 60 um of gate
xfinal_n out out_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2 ns edge into 60 um of gate
.ends gate_drivers_and
