.subckt clock_gen clk rst_n pump_en vcl_en skip_en skip_req s1_1 p2g_1 p2v_1 n2_1 s3_1 s4_1 s5_1 s6_1 s1_2 p2g_2 p2v_2 n2_2 s3_2 s4_2 s5_2 s6_2 vcore vss

* INPUT BUFFERS
xclk0 clk clk_n vcore vss clock_gen_inv
xclk1 clk_n clk_buf vcore vss clock_gen_drive
xen0 rst_n pump_en enable_n vcore vss clock_gen_nand2
xen1 enable_n clear_n vcore vss clock_gen_drive

* VCL REQUEST
* A capacitor runs a real VCL cycle only if vcl_en is high and no skip is asked.
xreq0 skip_en skip_req skip_hit_n vcore vss clock_gen_nand2
xreq1 vcl_en skip_hit_n vcl_req_n vcore vss clock_gen_nand2
xreq2 vcl_req_n vcl_req vcore vss clock_gen_inv

* DIVIDER
* The run flop holds the Johnson counter at 00 during the first edge after release, so the first quarter is Q1.
xrun vcore clk_buf clear_n run run_n vcore vss clock_gen_dff
xnext run_n b a_next vcore vss clock_gen_nor2
xfa a_next clk_buf clear_n a a_n vcore vss clock_gen_dff
xfb a clk_buf clear_n b b_n vcore vss clock_gen_dff

* SKIP FLOPS
* vcl_en and skip_req are both sampled at the edge that starts a VCL charge, so that p2g and p2v never swap inside a quarter.
xtake10 a b_n take_1_n vcore vss clock_gen_nand2
xtake11 take_1_n take_1 vcore vss clock_gen_inv
xmux10 take_1 vcl_req mux_1a vcore vss clock_gen_nand2
xmux11 take_1_n vcl_1 mux_1b vcore vss clock_gen_nand2
xmux12 mux_1a mux_1b vcl_1_next vcore vss clock_gen_nand2
xf1 vcl_1_next clk_buf clear_n vcl_1 skip_1 vcore vss clock_gen_dff

xtake20 a_n b last_q4_n vcore vss clock_gen_nand2
xtake21 last_q4_n run take_2 vcore vss clock_gen_nand2
xtake22 take_2 take_2_n vcore vss clock_gen_inv
xmux20 take_2 vcl_req mux_2a vcore vss clock_gen_nand2
xmux21 take_2_n vcl_2 mux_2b vcore vss clock_gen_nand2
xmux22 mux_2a mux_2b vcl_2_next vcore vss clock_gen_nand2
xf2 vcl_2_next clk_buf clear_n vcl_2 skip_2 vcore vss clock_gen_dff

* QUARTER DECODE
* Charge quarters are Q1 (00) and Q3 (11), transfer quarters Q2 (10) and Q4 (01).
xdec0 run a b dec_q3_n vcore vss clock_gen_nand3
xdec1 run a_n b_n dec_q1_n vcore vss clock_gen_nand3
xdec2 dec_q3_n dec_q1_n charge vcore vss clock_gen_nand2
xdec3 run a b_n dec_q2_n vcore vss clock_gen_nand3
xdec4 run a_n b dec_q4_n vcore vss clock_gen_nand3
xdec5 dec_q2_n dec_q4_n transfer vcore vss clock_gen_nand2

* DELAY TAPS
xcd2 charge charge_2 vcore vss clock_gen_delay_short
xcd5 charge_2 charge_5 vcore vss clock_gen_delay_long
xcd7 charge_5 charge_7 vcore vss clock_gen_delay_short
xcd10 charge_7 charge_10 vcore vss clock_gen_delay_short
xtd2 transfer transfer_2 vcore vss clock_gen_delay_short
xtd5 transfer_2 transfer_5 vcore vss clock_gen_delay_long
xtd7 transfer_5 transfer_7 vcore vss clock_gen_delay_short
xtd10 transfer_7 transfer_10 vcore vss clock_gen_delay_short

* SELECTS
* b tells Q1 from Q3 and a tells Q2 from Q4. Each changes only at the start of its own quarters, before any tap rises.
xsel0 b vcl_1 sel_p2g_1 vcore vss clock_gen_nand2
xsel1 sel_p2g_1 sel_p2v_1 vcore vss clock_gen_inv
xsel2 b_n vcl_2 sel_p2g_2 vcore vss clock_gen_nand2
xsel3 sel_p2g_2 sel_p2v_2 vcore vss clock_gen_inv
xsel4 a_n vcl_1 sel_vcl_1_n vcore vss clock_gen_nand2
xsel5 sel_vcl_1_n sel_vcl_1 vcore vss clock_gen_inv
xsel6 a vcl_2 sel_vcl_2_n vcore vss clock_gen_nand2
xsel7 sel_vcl_2_n sel_vcl_2 vcore vss clock_gen_inv

* CHARGE PHASES
* p2 closes on the 5 ns tap and opens on the 2 ns tap, so it opens after n2 and closes before it.
xgp1 charge_2 charge_5 sel_p2g_1 p2g_1_n vcore vss clock_gen_nand3
xop1 p2g_1_n p2g_1 vcore vss clock_gen_drive
xgv1 charge_2 charge_5 sel_p2v_1 p2v_1_n vcore vss clock_gen_nand3
xov1 p2v_1_n p2v_1 vcore vss clock_gen_drive
xgp2 charge_2 charge_5 sel_p2g_2 p2g_2_n vcore vss clock_gen_nand3
xop2 p2g_2_n p2g_2 vcore vss clock_gen_drive
xgv2 charge_2 charge_5 sel_p2v_2 p2v_2_n vcore vss clock_gen_nand3
xov2 p2v_2_n p2v_2 vcore vss clock_gen_drive
xgn1 charge charge_7 n2_1_n vcore vss clock_gen_nand2
xon1 n2_1_n n2_1 vcore vss clock_gen_drive
xgn2 charge charge_7 n2_2_n vcore vss clock_gen_nand2
xon2 n2_2_n n2_2 vcore vss clock_gen_drive
xgs1 charge charge_10 s1_1_n vcore vss clock_gen_nand2
xos1 s1_1_n s1_1 vcore vss clock_gen_drive
xgs2 charge charge_10 s1_2_n vcore vss clock_gen_nand2
xos2 s1_2_n s1_2 vcore vss clock_gen_drive

* TRANSFER PHASES
xg31 transfer transfer_5 a s3_1_n vcore vss clock_gen_nand3
xo31 s3_1_n s3_1 vcore vss clock_gen_drive
xg41 transfer transfer_10 a s4_1_n vcore vss clock_gen_nand3
xo41 s4_1_n s4_1 vcore vss clock_gen_drive
xg51 transfer transfer_5 sel_vcl_1 s5_1_n vcore vss clock_gen_nand3
xo51 s5_1_n s5_1 vcore vss clock_gen_drive
xg61 transfer transfer_10 sel_vcl_1 s6_1_n vcore vss clock_gen_nand3
xo61 s6_1_n s6_1 vcore vss clock_gen_drive
xg32 transfer transfer_5 a_n s3_2_n vcore vss clock_gen_nand3
xo32 s3_2_n s3_2 vcore vss clock_gen_drive
xg42 transfer transfer_10 a_n s4_2_n vcore vss clock_gen_nand3
xo42 s4_2_n s4_2 vcore vss clock_gen_drive
xg52 transfer transfer_5 sel_vcl_2 s5_2_n vcore vss clock_gen_nand3
xo52 s5_2_n s5_2 vcore vss clock_gen_drive
xg62 transfer transfer_10 sel_vcl_2 s6_2_n vcore vss clock_gen_nand3
xo62 s6_2_n s6_2 vcore vss clock_gen_drive

.ends

* GATES
.subckt clock_gen_inv a y vcore vss
xn y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fan-out of about four gates
xp y a vcore vcore sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ rise within 2x of fall at 1.6 V
.ends

.subckt clock_gen_drive a y vcore vss
xn y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 ns fall into 60 fF at ss_cold
xp y a vcore vcore sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches the fall, pfet about 3x weaker
.ends

.subckt clock_gen_nand2 a b y vcore vss
xna y a mid vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of two, as strong as the inverter
xnb mid b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of two, as strong as the inverter
xpa y a vcore vcore sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the inverter pfet
xpb y b vcore vcore sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the inverter pfet
.ends

.subckt clock_gen_nand3 a b c y vcore vss
xna y a mid1 vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stack of three, as strong as the inverter
xnb mid1 b mid2 vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stack of three, as strong as the inverter
xnc mid2 c vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stack of three, as strong as the inverter
xpa y a vcore vcore sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the inverter pfet
xpb y b vcore vcore sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the inverter pfet
xpc y c vcore vcore sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the inverter pfet
.ends

.subckt clock_gen_nor2 a b y vcore vss
xna y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the inverter nfet
xnb y b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the inverter nfet
xpa mid a vcore vcore sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stack of two, as strong as the inverter
xpb y b mid vcore sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stack of two, as strong as the inverter
.ends

* FLIP-FLOP
* Six-gate edge-triggered flop with an asynchronous clear. A clear released while the clock is high takes no edge.
.subckt clock_gen_dff d clk clear_n q q_n vcore vss
x1 n4 n2 n1 vcore vss clock_gen_nand2
x2 n1 clear_n clk n2 vcore vss clock_gen_nand3
x3 n2 clk n4 n3 vcore vss clock_gen_nand3
x4 n3 clear_n d n4 vcore vss clock_gen_nand3
x5 n2 q_n q vcore vss clock_gen_nand2
x6 q n3 clear_n q_n vcore vss clock_gen_nand3
.ends

* DELAY CELLS
* A starved inverter charges a MIM load. The MIM keeps the delay linear over the swing, where a MOS load would not.
.subckt clock_gen_delay_short a y vcore vss
xn slow a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, 2 ns at tt with the MIM below
xp slow a vcore vcore sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=1 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3x the nfet for equal rise and fall
xc slow vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ sets the 2 ns step
xon y slow vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives five gate inputs
xop y slow vcore vcore sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives five gate inputs
.ends

.subckt clock_gen_delay_long a y vcore vss
xn slow a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, 3.5 ns at tt with the MIM below
xp slow a vcore vcore sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=1 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3x the nfet for equal rise and fall
xc slow vss sky130_fd_pr__cap_mim_m3_1 w=4 l=6 $ sets the 3.5 ns step
xon y slow vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives five gate inputs
xop y slow vcore vcore sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives five gate inputs
.ends
