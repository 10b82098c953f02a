.subckt dsdo_stage g_n1_1 g_p1_1 g_p2g_1 g_p2v_1 g_n2_1 g_s3_1 g_s4_1 g_s5_1 g_s6_1 g_n1_2 g_p1_2 g_p2g_2 g_p2v_2 g_n2_2 g_s3_2 g_s4_2 g_s5_2 g_s6_2 c1p c1n c2p c2n ddvdh vcl vb vci vcore vss

* CAPACITOR 1, TOP PLATE FROM VCI (S1)
xn1_1 vci g_n1_1 s1_1 vci sky130_fd_pr__nfet_g5v0d10v5 w=90 l=0.5 nf=10 ad=26.1 as=26.1 pd=185.8 ps=185.8 ; 45 ohm at ss_hot with 2.5 V of bootstrapped drive
xp1_1 s1_1 g_p1_1 c1p s1_1 sky130_fd_pr__pfet_g5v0d10v5 w=150 l=0.5 nf=16 ad=43.5 as=43.5 pd=309.28 ps=309.28 ; 70 ohm at ss_hot, S1 and S2 share 250 ohm

* CAPACITOR 1, BOTTOM PLATE FROM GROUND OR VB (S2)
xp2g_1 vss g_p2g_1 s2_1 vcore sky130_fd_pr__pfet_g5v0d10v5 w=240 l=0.5 nf=24 ad=69.6 as=69.6 pd=493.92 ps=493.92 ; 60 ohm at ss_hot with its well at VCORE
xp2v_1 vb g_p2v_1 s2_1 vcore sky130_fd_pr__pfet_g5v0d10v5 w=240 l=0.5 nf=24 ad=69.6 as=69.6 pd=493.92 ps=493.92 ; 46 ohm at ss_hot, under half of S2
xn2_1 s2_1 g_n2_1 c1n s2_1 sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=6 ad=17.4 as=17.4 pd=123.48 ps=123.48 ; 72 ohm at ss_hot, 2.4 V drive from VCI less VB

* CAPACITOR 1, BOTTOM PLATE TO VCI (S3)
xs3o_1 vci g_s3_1 s3_1 vci sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64 ; 145 ohm at ss_hot, 2.8 V drive, 360 ohm for the pair at 64 um once extracted
xs3i_1 s3_1 vss c1n s3_1 sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64 ; 145 ohm at ss_hot, 2.8 V drive, 360 ohm for the pair at 64 um once extracted

* CAPACITOR 1, TOP PLATE TO DDVDH (S4)
xs4o_1 ddvdh g_s4_1 s4_1 ddvdh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64 ; 175 ohm at ss_hot, 2.2 V drive from DDVDH less VCI
xs4i_1 s4_1 vcore c1p s4_1 sky130_fd_pr__pfet_g5v0d10v5 w=64 l=0.5 nf=8 ad=18.56 as=18.56 pd=132.64 ps=132.64 ; 140 ohm at ss_hot, 3.4 V drive from DDVDH less VCORE

* CAPACITOR 1, TOP PLATE TO GROUND (S5)
xs5o_1 vss g_s5_1 s5_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 ; 225 ohm at ss_hot, 2.8 V drive
xs5i_1 s5_1 vci c1p s5_1 sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 ; 225 ohm at ss_hot, 2.8 V drive

* CAPACITOR 1, BOTTOM PLATE TO VCL (S6)
xs6o_1 vcl g_s6_1 s6_1 vcl sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 ; 210 ohm at ss_hot, 2.4 V drive from VCL
xs6i_1 s6_1 vss c1n s6_1 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 ; 210 ohm at ss_hot, 2.4 V drive from VCL

* CAPACITOR 2, TOP PLATE FROM VCI (S1)
xn1_2 vci g_n1_2 s1_2 vci sky130_fd_pr__nfet_g5v0d10v5 w=90 l=0.5 nf=10 ad=26.1 as=26.1 pd=185.8 ps=185.8 ; 45 ohm at ss_hot with 2.5 V of bootstrapped drive
xp1_2 s1_2 g_p1_2 c2p s1_2 sky130_fd_pr__pfet_g5v0d10v5 w=150 l=0.5 nf=16 ad=43.5 as=43.5 pd=309.28 ps=309.28 ; 70 ohm at ss_hot, S1 and S2 share 250 ohm

* CAPACITOR 2, BOTTOM PLATE FROM GROUND OR VB (S2)
xp2g_2 vss g_p2g_2 s2_2 vcore sky130_fd_pr__pfet_g5v0d10v5 w=240 l=0.5 nf=24 ad=69.6 as=69.6 pd=493.92 ps=493.92 ; 60 ohm at ss_hot with its well at VCORE
xp2v_2 vb g_p2v_2 s2_2 vcore sky130_fd_pr__pfet_g5v0d10v5 w=240 l=0.5 nf=24 ad=69.6 as=69.6 pd=493.92 ps=493.92 ; 46 ohm at ss_hot, under half of S2
xn2_2 s2_2 g_n2_2 c2n s2_2 sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=6 ad=17.4 as=17.4 pd=123.48 ps=123.48 ; 72 ohm at ss_hot, 2.4 V drive from VCI less VB

* CAPACITOR 2, BOTTOM PLATE TO VCI (S3)
xs3o_2 vci g_s3_2 s3_2 vci sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64 ; 145 ohm at ss_hot, 2.8 V drive, 360 ohm for the pair at 64 um once extracted
xs3i_2 s3_2 vss c2n s3_2 sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64 ; 145 ohm at ss_hot, 2.8 V drive, 360 ohm for the pair at 64 um once extracted

* CAPACITOR 2, TOP PLATE TO DDVDH (S4)
xs4o_2 ddvdh g_s4_2 s4_2 ddvdh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64 ; 175 ohm at ss_hot, 2.2 V drive from DDVDH less VCI
xs4i_2 s4_2 vcore c2p s4_2 sky130_fd_pr__pfet_g5v0d10v5 w=64 l=0.5 nf=8 ad=18.56 as=18.56 pd=132.64 ps=132.64 ; 140 ohm at ss_hot, 3.4 V drive from DDVDH less VCORE

* CAPACITOR 2, TOP PLATE TO GROUND (S5)
xs5o_2 vss g_s5_2 s5_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 ; 225 ohm at ss_hot, 2.8 V drive
xs5i_2 s5_2 vci c2p s5_2 sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 ; 225 ohm at ss_hot, 2.8 V drive

* CAPACITOR 2, BOTTOM PLATE TO VCL (S6)
xs6o_2 vcl g_s6_2 s6_2 vcl sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 ; 210 ohm at ss_hot, 2.4 V drive from VCL
xs6i_2 s6_2 vss c2n s6_2 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 ; 210 ohm at ss_hot, 2.4 V drive from VCL

* DDVDH PRECHARGE
xpre vci ddvdh ddvdh ddvdh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 ; holds 100 uA of load a diode below VCI

.ends dsdo_stage
