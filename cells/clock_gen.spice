.subckt clock_gen clk rst_n pump_en vcl_en skip_en skip_req s1_1 p2g_1 p2v_1 n2_1 s3_1 s4_1 s5_1 s6_1 s1_2 p2g_2 p2v_2 n2_2 s3_2 s4_2 s5_2 s6_2 vcore vss

* INPUT BUFFERS
xclk0 clk clk_n vcore vss clock_gen_inv
xclk1 clk_n clk_buf vcore vss clock_gen_inv
xen0 rst_n pump_en enable_n vcore vss clock_gen_nand2
xen1 enable_n clear_n vcore vss clock_gen_inv

* VCL REQUEST
xreq0 skip_en skip_req skip_hit_n vcore vss clock_gen_nand2
xreq1 vcl_en skip_hit_n vcl_req_n vcore vss clock_gen_nand2

* QUARTER COUNTER
* transfer is high in Q2 and Q4, half in Q3 and Q4. Both are set while disabled, so the first edge after release gives Q1.
* half and the skip flop are clocked from the 2 ns tap rather than by transfer, so that the transfer outputs are already off when their selects change.
xtransfer transfer_n clk_buf clk_n enable_n clear_n transfer transfer_n vcore vss clock_gen_dff_set
xhalf half_n delay_2_n delay_2 enable_n clear_n half half_n vcore vss clock_gen_dff_set

* RUN LATCH
* Set when transfer first falls. It holds the transfer outputs off in the part quarter between release and the first edge.
xrun0 transfer run_n run vcore vss clock_gen_nand2
xrun1 run clear_n run_n vcore vss clock_gen_nand2

* SKIP FLOP
* One flop serves both capacitors, because each decision is needed only in its own half.
* It samples at the start of every charge quarter, so p2g and p2v never swap inside a quarter.
xvcl vcl_req_n delay_2_n delay_2 vcl_n vcl vcore vss clock_gen_dff
xsel0 half vcl vcl_1_n vcore vss clock_gen_nand2
xsel1 vcl_1_n vcl_1 vcore vss clock_gen_inv
xsel2 half_n vcl vcl_2_n vcore vss clock_gen_nand2
xsel3 vcl_2_n vcl_2 vcore vss clock_gen_inv

* DELAY TAPS
* One line serves both edges of transfer. Each step is an RC in high-resistance poly and MIM, read by an inverter.
xr2 transfer ramp_2 vss sky130_fd_pr__res_high_po w=0.35 l=18 $ 19 kohm, p2 opens after n2
xc2 ramp_2 vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 72 fF, well above the reading gate
xd2 ramp_2 delay_2_n vcore vss clock_gen_read
xd2b delay_2_n delay_2 vcore vss clock_gen_tap
xr5 delay_2_n ramp_5 vss sky130_fd_pr__res_high_po w=0.35 l=36 $ 37 kohm, sets both gaps
xc5 ramp_5 vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 72 fF, well above the reading gate
xd5 ramp_5 delay_5 vcore vss clock_gen_read
xr7 delay_5 ramp_7 vss sky130_fd_pr__res_high_po w=0.35 l=14 $ 15 kohm, n2 closes after p2
xc7 ramp_7 vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 72 fF, well above the reading gate
xd7 ramp_7 delay_7_n vcore vss clock_gen_read
xr10 delay_7_n ramp_10 vss sky130_fd_pr__res_high_po w=0.35 l=18 $ 19 kohm, s1 closes after n2
xc10 ramp_10 vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 72 fF, well above the reading gate
xd10 ramp_10 delay_10 vcore vss clock_gen_read

* CHARGE PHASES
* p2 closes on the 5 ns tap and opens on the 2 ns tap, so it closes before n2 and opens after it.
xp2g1 delay_2 delay_5 vcl_1 p2g_1 vcore vss clock_gen_out_nor3
xp2v1 delay_2 delay_5 vcl_1_n p2v_1 vcore vss clock_gen_out_nor3
xp2g2 delay_2 delay_5 vcl_2 p2g_2 vcore vss clock_gen_out_nor3
xp2v2 delay_2 delay_5 vcl_2_n p2v_2 vcore vss clock_gen_out_nor3
xn2 transfer_n delay_7_n n2_n vcore vss clock_gen_nand2
xn21 n2_n n2_1 vcore vss clock_gen_out_inv
xn22 n2_n n2_2 vcore vss clock_gen_out_inv
xs11 transfer delay_10 s1_1 vcore vss clock_gen_out_nor2
xs12 transfer delay_10 s1_2 vcore vss clock_gen_out_nor2

* TRANSFER PHASES
xt5 run transfer delay_5 transfer_5_n vcore vss clock_gen_nand3
xt10 run transfer delay_10 transfer_10_n vcore vss clock_gen_nand3
xs31 transfer_5_n half s3_1 vcore vss clock_gen_out_nor2
xs41 transfer_10_n half s4_1 vcore vss clock_gen_out_nor2
xs51 transfer_5_n vcl_1_n s5_1 vcore vss clock_gen_out_nor2
xs61 transfer_10_n vcl_1_n s6_1 vcore vss clock_gen_out_nor2
xs32 transfer_5_n half_n s3_2 vcore vss clock_gen_out_nor2
xs42 transfer_10_n half_n s4_2 vcore vss clock_gen_out_nor2
xs52 transfer_5_n vcl_2_n s5_2 vcore vss clock_gen_out_nor2
xs62 transfer_10_n vcl_2_n s6_2 vcore vss clock_gen_out_nor2

.ends

* GATES
.subckt clock_gen_inv a y vcore vss
xn y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fan-out of about four gates
xp y a vcore vcore sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ rise within 2x of fall at 1.6 V
.ends

.subckt clock_gen_nand2 a b y vcore vss
xna y a mid vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of two, as strong as the inverter
xnb mid b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of two, as strong as the inverter
xpa y a vcore vcore sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the inverter pfet
xpb y b vcore vcore sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the inverter pfet
.ends

.subckt clock_gen_nand3 a b c y vcore vss
xna y a mid1 vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ stack of three, drives four output gates
xnb mid1 b mid2 vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ stack of three, drives four output gates
xnc mid2 c vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ stack of three, drives four output gates
xpa y a vcore vcore sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ turns the transfer outputs off
xpb y b vcore vcore sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ turns the transfer outputs off
xpc y c vcore vcore sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ turns the transfer outputs off
.ends

* OUTPUT GATES
* Each drives one level-shifter input and its route, about 40 fF.
.subckt clock_gen_out_inv a y vcore vss
xn y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 ns fall into 40 fF at ss_cold
xp y a vcore vcore sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the fall
.ends

.subckt clock_gen_out_nor2 a b y vcore vss
xna y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 ns fall into 40 fF at ss_cold
xnb y b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 ns fall into 40 fF at ss_cold
xpa mid a vcore vcore sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ stack of two, as the inverter output
xpb y b mid vcore sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ stack of two, as the inverter output
.ends

.subckt clock_gen_out_nor3 a b c y vcore vss
xna y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 ns fall into 40 fF at ss_cold
xnb y b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 ns fall into 40 fF at ss_cold
xnc y c vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 ns fall into 40 fF at ss_cold
xpa mid1 a vcore vcore sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ stack of three, a little weaker than the inverter output
xpb mid2 b mid1 vcore sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ stack of three, a little weaker than the inverter output
xpc y c mid2 vcore sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ stack of three, a little weaker than the inverter output
.ends

* FLIP-FLOPS
* Transmission-gate master and slave, rising edge. A set released while the clock is high takes no edge.
.subckt clock_gen_dff_set d clk clk_n set set_n q q_n vcore vss
xin_n d clk_n master vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ master input, open while the clock is low
xin_p d clk master vcore sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ master input, open while the clock is low
xmaster_na master_b master vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the slave gate
xmaster_nb master_b set vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ set pulls the master low
xmaster_pa master_x master vcore vcore sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stack of two
xmaster_pb master_b set master_x vcore sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stack of two
xkeep_n keep master_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ feedback only
xkeep_p keep master_b vcore vcore sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ feedback only
xhold_n keep clk master vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ master feedback, closed while the clock is high
xhold_p keep clk_n master vcore sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ master feedback, closed while the clock is high
xpass_n master_b clk slave vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slave input, open while the clock is high
xpass_p master_b clk_n slave vcore sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slave input, open while the clock is high
xq_na q slave q_x vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stack of two, q drives up to six gates and the first step
xq_nb q_x set_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stack of two, q drives up to six gates and the first step
xq_pa q slave vcore vcore sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ q drives up to six gates and the first step
xq_pb q set_n vcore vcore sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ set holds q high
xq_inv_n q_n q vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ q_n drives up to six gates
xq_inv_p q_n q vcore vcore sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ q_n drives up to six gates
xback_n q_n clk_n slave vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slave feedback, closed while the clock is low
xback_p q_n clk slave vcore sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slave feedback, closed while the clock is low
.ends

.subckt clock_gen_dff d clk clk_n q q_n vcore vss
xin_n d clk_n master vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ master input, open while the clock is low
xin_p d clk master vcore sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ master input, open while the clock is low
xmaster_n master_b master vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the slave gate
xmaster_p master_b master vcore vcore sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the slave gate
xkeep_n keep master_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ feedback only
xkeep_p keep master_b vcore vcore sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ feedback only
xhold_n keep clk master vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ master feedback, closed while the clock is high
xhold_p keep clk_n master vcore sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ master feedback, closed while the clock is high
xpass_n master_b clk slave vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slave input, open while the clock is high
xpass_p master_b clk_n slave vcore sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slave input, open while the clock is high
xq_n q slave vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the output inverter
xq_p q slave vcore vcore sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the output inverter
xq_inv_n q_n q vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ q_n drives two gates
xq_inv_p q_n q vcore vcore sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ q_n drives two gates
xback_n q_n clk_n slave vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slave feedback, closed while the clock is low
xback_p q_n clk slave vcore sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slave feedback, closed while the clock is low
.ends

* RAMP READERS
* A falling ramp is read late at ss_cold, where the thick-oxide pfet barely turns on at 1.6 V.
.subckt clock_gen_read a y vcore vss
xn y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ up to five gates and the next step
xp y a vcore vcore sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ near 3x the nfet, reads a falling ramp sooner
.ends

.subckt clock_gen_tap a y vcore vss
xn y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ four output gates and two flop clocks
xp y a vcore vcore sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four output gates and two flop clocks
.ends
