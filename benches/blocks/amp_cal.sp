amp cal: calibration decisions of error_amp for half-code residuals from the reset point and from both rails
.options num_threads=1

* SUPPLIES
vsupply supply_source 0 {vdd}
rsupply supply_source vci 2
vcore_source core_source 0 {vcore}
rcore core_source vcore 5
vref_source ref_source 0 1.2
rref ref_source vref 100

* TRIAL TIMING
* The same counts as in rtl/cal_logic.sv: arst for the first reset_cycles of a trial, strobe
* for one cycle at strobe_cycle, cmp read at the end of the trial.
.param cycle=125n trial_cycles=16 reset_cycles=4 strobe_cycle=12
.param trial={trial_cycles*cycle} reset={reset_cycles*cycle} strobe_at={strobe_cycle*cycle}
.csparam trial={trial} strobe_at={strobe_at}

* RESIDUALS
* Residual means the calibration-mode offset at the code under trial, that is the normal-mode
* offset less the half code that the rounding unit takes off in calibration. vshift is set
* after the operating points, so that the pattern below gives exactly that residual.
* Slots of one trial each: reset point, +r, reset point, -r, then -r and +r each after a
* trial that drove first to its high rail (-20 mV) or to its low rail (+20 mV).
.param residual=0.75m railing=20m
vshift offset_shift 0 dc 0
vpattern offset offset_shift pwl(0 0 {1*trial} 0 {1*trial+1n} {residual} {2*trial} {residual}
+ {2*trial+1n} 0 {3*trial} 0 {3*trial+1n} {-residual} {4*trial} {-residual}
+ {4*trial+1n} {-railing} {5*trial} {-railing} {5*trial+1n} {residual} {6*trial} {residual}
+ {6*trial+1n} {-railing} {7*trial} {-railing} {7*trial+1n} {-residual} {8*trial} {-residual}
+ {8*trial+1n} {railing} {9*trial} {railing} {9*trial+1n} {-residual} {10*trial} {-residual}
+ {10*trial+1n} {railing} {11*trial} {railing} {11*trial+1n} {residual})

* CONTROLS
vcode4 code4 0 1
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
etrim4 trim4_source 0 code4 0 {vcore}
etrim3 trim3_source 0 code3 0 {vcore}
etrim2 trim2_source 0 code2 0 {vcore}
etrim1 trim1_source 0 code1 0 {vcore}
etrim0 trim0_source 0 code0 0 {vcore}
rtrim4 trim4_source trim4 100
rtrim3 trim3_source trim3 100
rtrim2 trim2_source trim2 100
rtrim1 trim1_source trim1 100
rtrim0 trim0_source trim0 100
vcal cal_source 0 pwl(0 0 10n 0 11n {vcore})
rcal cal_source cal 100
varst arst_source 0 pwl(0 {vcore} {1*trial+reset} {vcore} {1*trial+reset+1n} 0 {2*trial} 0
+ {2*trial+1n} {vcore} {3*trial+reset} {vcore} {3*trial+reset+1n} 0 {4*trial} 0
+ {4*trial+1n} {vcore} {4*trial+reset} {vcore} {4*trial+reset+1n} 0 {5*trial} 0
+ {5*trial+1n} {vcore} {5*trial+reset} {vcore} {5*trial+reset+1n} 0 {6*trial} 0
+ {6*trial+1n} {vcore} {6*trial+reset} {vcore} {6*trial+reset+1n} 0 {7*trial} 0
+ {7*trial+1n} {vcore} {7*trial+reset} {vcore} {7*trial+reset+1n} 0 {8*trial} 0
+ {8*trial+1n} {vcore} {8*trial+reset} {vcore} {8*trial+reset+1n} 0 {9*trial} 0
+ {9*trial+1n} {vcore} {9*trial+reset} {vcore} {9*trial+reset+1n} 0 {10*trial} 0
+ {10*trial+1n} {vcore} {10*trial+reset} {vcore} {10*trial+reset+1n} 0 {11*trial} 0
+ {11*trial+1n} {vcore} {11*trial+reset} {vcore} {11*trial+reset+1n} 0)
rarst arst_source arst 100
vstrobe strobe_source 0 pwl(0 0 {1*trial+strobe_at} 0 {1*trial+strobe_at+1n} {vcore}
+ {1*trial+strobe_at+cycle} {vcore} {1*trial+strobe_at+cycle+1n} 0 {3*trial+strobe_at} 0
+ {3*trial+strobe_at+1n} {vcore} {3*trial+strobe_at+cycle} {vcore}
+ {3*trial+strobe_at+cycle+1n} 0 {4*trial+strobe_at} 0 {4*trial+strobe_at+1n} {vcore}
+ {4*trial+strobe_at+cycle} {vcore} {4*trial+strobe_at+cycle+1n} 0 {5*trial+strobe_at} 0
+ {5*trial+strobe_at+1n} {vcore} {5*trial+strobe_at+cycle} {vcore}
+ {5*trial+strobe_at+cycle+1n} 0 {6*trial+strobe_at} 0 {6*trial+strobe_at+1n} {vcore}
+ {6*trial+strobe_at+cycle} {vcore} {6*trial+strobe_at+cycle+1n} 0 {7*trial+strobe_at} 0
+ {7*trial+strobe_at+1n} {vcore} {7*trial+strobe_at+cycle} {vcore}
+ {7*trial+strobe_at+cycle+1n} 0 {8*trial+strobe_at} 0 {8*trial+strobe_at+1n} {vcore}
+ {8*trial+strobe_at+cycle} {vcore} {8*trial+strobe_at+cycle+1n} 0 {9*trial+strobe_at} 0
+ {9*trial+strobe_at+1n} {vcore} {9*trial+strobe_at+cycle} {vcore}
+ {9*trial+strobe_at+cycle+1n} 0 {10*trial+strobe_at} 0 {10*trial+strobe_at+1n} {vcore}
+ {10*trial+strobe_at+cycle} {vcore} {10*trial+strobe_at+cycle+1n} 0 {11*trial+strobe_at} 0
+ {11*trial+strobe_at+1n} {vcore} {11*trial+strobe_at+cycle} {vcore}
+ {11*trial+strobe_at+cycle+1n} 0)
rstrobe strobe_source strobe 100

* DC SERVO
* As in amp_ac: the operating points before the transient hold out at 2.01 V through the
* divider's 800 kohm, so the tap reads the normal-mode offset. The servo is frozen in the
* transient, where the amplifier has its tap switch open.
eservo servo_raw 0 out_set out 1000
vout_set out_set 0 2.01
rservo servo_raw servo 1g
cservo servo 0 1
rdivider servo tap 800k

* AMPLIFIER AND ITS LOAD
xamp tap out cmp trim4 trim3 trim2 trim1 trim0 cal arst strobe vci vcore vref 0 offset error_amp_trial
ccmp cmp 0 10f ; cal_logic input and route, estimate
xdriver out vb tap skip_req vci vcore vref 0 charge_control
cvb vb 0 0.5p ; P2v drains of both capacitors and the VB route, estimate
cskip skip_req 0 10f ; clock_gen input and route, estimate

* BENCH COPY OF ERROR_AMP
* error_amp_trial is cells/error_amp.spice with one controlled source in series with the gate
* of the tap input (eoffset), made for this bench only. Keep it equal to the cell.
.subckt error_amp_trial tap out cmp trim4 trim3 trim2 trim1 trim0 cal arst strobe vci vcore vref vss offset

* BIAS
* VREF is forced across res_bias, so the trim current tracks 1/R like the degenerated input
* pair and the trim step holds its size over temperature.
xres_tail bias_tail vss vss sky130_fd_pr__res_high_po w=0.35 l=450 ; 1 uA tail at 0.45 V, no start-up state
xbias_in_ref bias_mirror vref bias_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 8 um2 for a few mV of bias error
xbias_in_set bias_drive bias_set bias_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; pairs with bias_in_ref
xbias_load_ref bias_mirror bias_mirror vci vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; weak inversion at 0.5 uA
xbias_load_out bias_drive bias_mirror vci vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of bias_load_ref
xbias_comp bias_drive vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 200 fF, dominant pole of the bias loop
xbias_pass bias_p bias_drive bias_set vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; gate stays below 2.2 V at 2 uA
xres_bias bias_set vss vss sky130_fd_pr__res_high_po w=0.35 l=600 ; 2 uA from 1.2 V
xbias_p1 bias_p bias_p vci vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 uA unit, every PMOS copy uses it
xbias_p2 bias_p bias_p vci vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; second unit

* INPUT SWITCHES
xtap_switch tap cal_high_b input vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; carries no DC current, sized for leakage
xinput_short input cal_high vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; shorts the input to the reference in calibration
eoffset input_gate input offset vss 1 ; deliberate input offset, bench copy only

* FIRST STAGE
* Both halves are degenerated by about ten times 1/gm, so Gm is 1.8 uS and the trim step is
* a ratio of two resistors.
xtail1 tail bias_p vci vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 uA unit
xtail2 tail bias_p vci vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 uA tail, 0.4 V/us with the Miller capacitor
xres_source_tap tail source_tap vss sky130_fd_pr__res_high_po w=0.35 l=480 ; 0.48 V at 1 uA
xres_source_ref tail source_ref vss sky130_fd_pr__res_high_po w=0.35 l=480 ; matches res_source_tap
xinput_tap first input_gate source_tap source_tap sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 32 um2, 3 mV sigma for the pair, 0.3 V of drain headroom
xinput_ref mirror vss source_ref source_ref sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matches input_tap
xload_ref mirror mirror load_ref_source vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 80 um2, low Vgs keeps first near 0.85 V
xload_tap first mirror load_tap_source vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; matches load_ref
xres_load_ref load_ref_source vss vss sky130_fd_pr__res_high_po w=0.35 l=100 ; divides the load mismatch by 4
xres_load_tap load_tap_source vss vss sky130_fd_pr__res_high_po w=0.35 l=100 ; matches res_load_ref

* TRIM
* Every trim current is one unit device (w=1 l=4), repeated. Bit k steers its 2^k units into
* first (bit high) or mirror, and one more unit always goes to mirror, so code 16 is neutral
* and one code is 2 units.
* The unit gates are driven by trim_follower inside a loop around the reference units, not by
* a diode on the feed, because a diode charged 0.3 pF of gates from 23 nA and was still rising
* 7 us after enable at ss_cold. trim_comp keeps the loop stable. Without it the drain node,
* whose capacitance the follower bootstraps, is too fast for the follower and the loop relaxes.
xtrim_feed1 trim_feed1 bias_p vci vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of a bias_p unit, 28 in series give about 36 nA
xtrim_feed2 trim_feed2 bias_p trim_feed1 vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of a bias_p unit, 28 in series give about 36 nA
xtrim_feed3 trim_feed3 bias_p trim_feed2 vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of a bias_p unit, 28 in series give about 36 nA
xtrim_feed4 trim_feed4 bias_p trim_feed3 vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of a bias_p unit, 28 in series give about 36 nA
xtrim_feed5 trim_feed5 bias_p trim_feed4 vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of a bias_p unit, 28 in series give about 36 nA
xtrim_feed6 trim_feed6 bias_p trim_feed5 vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of a bias_p unit, 28 in series give about 36 nA
xtrim_feed7 trim_feed7 bias_p trim_feed6 vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of a bias_p unit, 28 in series give about 36 nA
xtrim_feed8 trim_feed8 bias_p trim_feed7 vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of a bias_p unit, 28 in series give about 36 nA
xtrim_feed9 trim_feed9 bias_p trim_feed8 vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of a bias_p unit, 28 in series give about 36 nA
xtrim_feed10 trim_feed10 bias_p trim_feed9 vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of a bias_p unit, 28 in series give about 36 nA
xtrim_feed11 trim_feed11 bias_p trim_feed10 vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of a bias_p unit, 28 in series give about 36 nA
xtrim_feed12 trim_feed12 bias_p trim_feed11 vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of a bias_p unit, 28 in series give about 36 nA
xtrim_feed13 trim_feed13 bias_p trim_feed12 vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of a bias_p unit, 28 in series give about 36 nA
xtrim_feed14 trim_feed14 bias_p trim_feed13 vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of a bias_p unit, 28 in series give about 36 nA
xtrim_feed15 trim_feed15 bias_p trim_feed14 vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of a bias_p unit, 28 in series give about 36 nA
xtrim_feed16 trim_feed16 bias_p trim_feed15 vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of a bias_p unit, 28 in series give about 36 nA
xtrim_feed17 trim_feed17 bias_p trim_feed16 vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of a bias_p unit, 28 in series give about 36 nA
xtrim_feed18 trim_feed18 bias_p trim_feed17 vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of a bias_p unit, 28 in series give about 36 nA
xtrim_feed19 trim_feed19 bias_p trim_feed18 vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of a bias_p unit, 28 in series give about 36 nA
xtrim_feed20 trim_feed20 bias_p trim_feed19 vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of a bias_p unit, 28 in series give about 36 nA
xtrim_feed21 trim_feed21 bias_p trim_feed20 vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of a bias_p unit, 28 in series give about 36 nA
xtrim_feed22 trim_feed22 bias_p trim_feed21 vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of a bias_p unit, 28 in series give about 36 nA
xtrim_feed23 trim_feed23 bias_p trim_feed22 vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of a bias_p unit, 28 in series give about 36 nA
xtrim_feed24 trim_feed24 bias_p trim_feed23 vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of a bias_p unit, 28 in series give about 36 nA
xtrim_feed25 trim_feed25 bias_p trim_feed24 vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of a bias_p unit, 28 in series give about 36 nA
xtrim_feed26 trim_feed26 bias_p trim_feed25 vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of a bias_p unit, 28 in series give about 36 nA
xtrim_feed27 trim_feed27 bias_p trim_feed26 vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of a bias_p unit, 28 in series give about 36 nA
xtrim_feed28 trim_drain bias_p trim_feed27 vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of a bias_p unit, 28 in series give about 36 nA
xtrim_ref1 trim_drain trim_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit, 21 share the feed
xtrim_ref2 trim_drain trim_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit, 21 share the feed
xtrim_ref3 trim_drain trim_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit, 21 share the feed
xtrim_ref4 trim_drain trim_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit, 21 share the feed
xtrim_ref5 trim_drain trim_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit, 21 share the feed
xtrim_ref6 trim_drain trim_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit, 21 share the feed
xtrim_ref7 trim_drain trim_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit, 21 share the feed
xtrim_ref8 trim_drain trim_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit, 21 share the feed
xtrim_ref9 trim_drain trim_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit, 21 share the feed
xtrim_ref10 trim_drain trim_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit, 21 share the feed
xtrim_ref11 trim_drain trim_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit, 21 share the feed
xtrim_ref12 trim_drain trim_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit, 21 share the feed
xtrim_ref13 trim_drain trim_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit, 21 share the feed
xtrim_ref14 trim_drain trim_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit, 21 share the feed
xtrim_ref15 trim_drain trim_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit, 21 share the feed
xtrim_ref16 trim_drain trim_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit, 21 share the feed
xtrim_ref17 trim_drain trim_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit, 21 share the feed
xtrim_ref18 trim_drain trim_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit, 21 share the feed
xtrim_ref19 trim_drain trim_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit, 21 share the feed
xtrim_ref20 trim_drain trim_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit, 21 share the feed
xtrim_ref21 trim_drain trim_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit, 21 share the feed
xtrim_comp trim_drain vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; 32 fF, dominant pole of the reference loop
xtrim_follower vci trim_drain trim_gate vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 uA, its pole far above the loop's
* At power-up trim_kick lifts trim_drain until trim_kick_sense, which trips 0.1 to 0.2 V below
* the drain's working level, pulls its gate down. The feed alone took 2 us more at ss_cold.
xtrim_kick_load trim_kick bias_p vci vci sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; about 27 nA, sets the trip
xtrim_kick_sense trim_kick trim_drain trim_kick_diode vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; the size of trim_follower
xtrim_kick_diode trim_kick_diode trim_kick_diode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; raises the trip, small for speed at 27 nA
xtrim_kick vci trim_kick trim_drain vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; uA at start-up, off once tripped
xtrim_sink trim_gate cascode_diode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copy of cascode_diode, 1 uA
xtrim_half trim_half trim_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit, half a code
xtrim_half_switch mirror vcore trim_half vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; always on, matches the bit switches
* In calibration one more unit goes to mirror, half a code down, so that the search rounds
* to the nearest code instead of truncating, which would leave up to a whole code of offset.
xtrim_round trim_round trim_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit, half a code
xtrim_round_switch mirror cal trim_round vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; on in calibration only
xtrim_source0_1 trim_node0 trim_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xtrim_up0 first trim0 trim_node0 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; core-level gate, nA drain
xtrim_down0 mirror trim_low0 trim_node0 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matches trim_up
xtrim_inv_p0 trim_low0 trim0 vcore vcore sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the NMOS for a mid trip
xtrim_inv_n0 trim_low0 trim0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xtrim_source1_1 trim_node1 trim_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xtrim_source1_2 trim_node1 trim_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xtrim_up1 first trim1 trim_node1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; core-level gate, nA drain
xtrim_down1 mirror trim_low1 trim_node1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matches trim_up
xtrim_inv_p1 trim_low1 trim1 vcore vcore sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the NMOS for a mid trip
xtrim_inv_n1 trim_low1 trim1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xtrim_source2_1 trim_node2 trim_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xtrim_source2_2 trim_node2 trim_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xtrim_source2_3 trim_node2 trim_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xtrim_source2_4 trim_node2 trim_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xtrim_up2 first trim2 trim_node2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; core-level gate, nA drain
xtrim_down2 mirror trim_low2 trim_node2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matches trim_up
xtrim_inv_p2 trim_low2 trim2 vcore vcore sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the NMOS for a mid trip
xtrim_inv_n2 trim_low2 trim2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xtrim_source3_1 trim_node3 trim_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xtrim_source3_2 trim_node3 trim_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xtrim_source3_3 trim_node3 trim_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xtrim_source3_4 trim_node3 trim_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xtrim_source3_5 trim_node3 trim_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xtrim_source3_6 trim_node3 trim_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xtrim_source3_7 trim_node3 trim_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xtrim_source3_8 trim_node3 trim_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xtrim_up3 first trim3 trim_node3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; core-level gate, nA drain
xtrim_down3 mirror trim_low3 trim_node3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matches trim_up
xtrim_inv_p3 trim_low3 trim3 vcore vcore sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the NMOS for a mid trip
xtrim_inv_n3 trim_low3 trim3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xtrim_source4_1 trim_node4 trim_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xtrim_source4_2 trim_node4 trim_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xtrim_source4_3 trim_node4 trim_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xtrim_source4_4 trim_node4 trim_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xtrim_source4_5 trim_node4 trim_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xtrim_source4_6 trim_node4 trim_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xtrim_source4_7 trim_node4 trim_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xtrim_source4_8 trim_node4 trim_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xtrim_source4_9 trim_node4 trim_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xtrim_source4_10 trim_node4 trim_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xtrim_source4_11 trim_node4 trim_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xtrim_source4_12 trim_node4 trim_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xtrim_source4_13 trim_node4 trim_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xtrim_source4_14 trim_node4 trim_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xtrim_source4_15 trim_node4 trim_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xtrim_source4_16 trim_node4 trim_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit
xtrim_up4 first trim4 trim_node4 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; core-level gate, nA drain
xtrim_down4 mirror trim_low4 trim_node4 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matches trim_up
xtrim_inv_p4 trim_low4 trim4 vcore vcore sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the NMOS for a mid trip
xtrim_inv_n4 trim_low4 trim4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum

* SECOND STAGE
* The cascode keeps the Miller multiplication of the gain device's Cgd off first, which must
* stay small so that the second pole sits well above the Miller crossover.
* In calibration the gain device is taken off first and closed as a diode, so out rests at the
* lowest demand and never swings, and first carries only the residual of the first stage.
xgate_connect first cal_high_b gain_gate vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 10 kohm, pole far above the crossover
xgate_diode gain_gate cal_high out vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; parks out at the diode point, 0.7 to 0.95 V
xgain gain_drain gain_gate gain_source vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; small gate, weak inversion at 2 uA
xres_gain gain_source vss vss sky130_fd_pr__res_high_po w=0.35 l=5 ; sets first near mirror at balance, trims 1 mV of systematic offset
xgain_cascode out cascode_bias gain_drain vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; long, so the gain device keeps its drain voltage with out at the diode point
xcascode_feed cascode_bias bias_p vci vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 uA
xres_cascode cascode_bias cascode_diode vss sky130_fd_pr__res_high_po w=0.35 l=100 ; 0.1 V above the diode
xcascode_diode cascode_diode cascode_diode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 V at 1 uA
xgain_load1 load_drain bias_p vci vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 uA unit
xgain_load2 load_drain bias_p vci vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 uA, out swings to 0.2 V below VCI
* The loads' current rises with their drain voltage, which put the diode point 15 mV above the
* level of first in normal operation (0.3 mV at the input, ff_hot). In calibration load_drop
* keeps their drain near 2 V while out rests at the diode point.
xload_bypass out cal_high load_drain load_drain sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; shorts load_drop in normal operation, 10 mV at 2 uA
xload_drop out out load_drain load_drain sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; diode, 1.2 V at 2 uA

* MILLER
* The Miller capacitor is opened in calibration. Its open end is then tied to out, because a
* floating plate is pulled below ground by out and turns the open switch back on.
xmiller out miller_top sky130_fd_pr__cap_mim_m3_1 w=50 l=50 ; 5 pF, VCL loop crossover near 26 kHz
xres_zero miller_top miller_switch vss sky130_fd_pr__res_high_po w=0.35 l=200 ; puts the Miller zero in the left half plane
xmiller_connect miller_switch cal_high_b first vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; a few kohm at 2 V of gate drive
xmiller_bypass_n miller_switch cal_high out vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, carries only the capacitor's charge
xmiller_bypass_p miller_switch cal_high_b out vci sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; covers out above 2 V

* FIRST STAGE RESET
* While arst is high in calibration first is shorted to the diode point of the second stage,
* where it sits in normal operation, so every trial starts there whatever the last trial left
* on first. The half-size dummy takes back the channel charge that the short leaves on first.
xfirst_short first reset_high gain_gate vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the dummy
xfirst_dummy first reset_high_b first vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; source and drain on first

* LEVEL SHIFTERS
xcal_inv_p cal_b cal vcore vcore sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the NMOS for a mid trip
xcal_inv_n cal_b cal vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xcal_shift_set cal_high_b cal vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; wins over the cross pair at VCORE 1.6 V
xcal_shift_clear cal_high cal_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches cal_shift_set
xcal_cross_set cal_high cal_high_b vci vci sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak cross pair
xcal_cross_clear cal_high_b cal_high vci vci sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak cross pair
xreset_nand_pa reset_b arst vcore vcore sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the NMOS
xreset_nand_pb reset_b cal vcore vcore sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the NMOS
xreset_nand_na reset_b arst reset_nand_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; stacked pair
xreset_nand_nb reset_nand_mid cal vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; stacked pair
xreset_inv_p reset_core reset_b vcore vcore sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the NMOS
xreset_inv_n reset_core reset_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xreset_shift_set reset_high_b reset_core vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; wins over the cross pair at VCORE 1.6 V
xreset_shift_clear reset_high reset_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches reset_shift_set
xreset_cross_set reset_high reset_high_b vci vci sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak cross pair
xreset_cross_clear reset_high_b reset_high vci vci sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak cross pair
xstrobe_inv_p strobe_b strobe vcore vcore sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the NMOS
xstrobe_inv_n strobe_b strobe vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xstrobe_shift_set strobe_high_b strobe vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; wins over the cross pair at VCORE 1.6 V
xstrobe_shift_clear strobe_high strobe_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches strobe_shift_set
xstrobe_cross_set strobe_high strobe_high_b vci vci sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak cross pair
xstrobe_cross_clear strobe_high_b strobe_high vci vci sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak cross pair

* PREAMPLIFIER
* A resistor-loaded pair reads first against gain_gate and keeps the latch's kick off first.
* Its cascodes, with their gates at ground, keep the pair's Miller capacitance off first, where
* it would slow the integration of the residual. In normal operation pre_tail is held at ground,
* because left floating it decays for tens of microseconds and its pair's gate capacitance then
* feeds a few nA into first, which reads as 0.1 mV of offset.
xpre_enable pre_feed cal_high_b vci vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; off in normal operation
xpre_tail1 pre_tail bias_p pre_feed vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 uA unit
xpre_tail2 pre_tail bias_p pre_feed vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 uA tail
xpre_off pre_tail cal_high_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds the pair off in normal operation
xpre_in_first pre_first_cascode first pre_tail pre_tail sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 32 um2 near weak inversion, its offset over the integration gain near 0.2 mV
xpre_in_reference pre_reference_cascode gain_gate pre_tail pre_tail sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; matches pre_in_first
xpre_cascode_first pre_first vss pre_first_cascode vci sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; source near 1 V, pair keeps 0.7 V of drain
xpre_cascode_reference pre_reference vss pre_reference_cascode vci sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches pre_cascode_first
xres_pre_first pre_first vss vss sky130_fd_pr__res_high_po w=0.35 l=645 ; 600 kohm, 0.6 V and a gain near 10
xres_pre_reference pre_reference vss vss sky130_fd_pr__res_high_po w=0.35 l=645 ; matches res_pre_first
xpre_cap_first pre_first vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 200 fF, holds the latch's kick to a few mV
xpre_cap_reference pre_reference vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; matches pre_cap_first

* LATCH
* A PMOS-input StrongARM latch on VCI fires on strobe. Its outputs return low while strobe is
* low, so a NAND latch behind equal inverters keeps the decision for the synchroniser and
* through normal operation. cmp is high when first ends below gain_gate, that is, when the
* code under trial is too high. The capacitors slow the decision to a few ns, because with
* xtrtol=7 a sub-ns latch was resolved wrongly by the solver with 25 mV at its inputs.
xlatch_tail latch_tail strobe_high_b vci vci sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak, decides in tens of ns at ss_cold
xlatch_in_first side_first pre_first latch_tail vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; its offset is divided by the preamplifier's gain
xlatch_in_reference side_reference pre_reference latch_tail vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches latch_in_first
xlatch_up_first latch_first latch_reference side_first vci sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; cross pair
xlatch_up_reference latch_reference latch_first side_reference vci sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; cross pair
xlatch_down_first latch_first latch_reference vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; cross pair
xlatch_down_reference latch_reference latch_first vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; cross pair
xlatch_clear_first latch_first strobe_high_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xlatch_clear_reference latch_reference strobe_high_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xlatch_drain_first side_first strobe_high_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xlatch_drain_reference side_reference strobe_high_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xlatch_cap_side_first side_first vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; 32 fF
xlatch_cap_side_reference side_reference vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; matches latch_cap_side_first
xlatch_cap_first latch_first vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; 32 fF
xlatch_cap_reference latch_reference vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; matches latch_cap_first
xlatch_inv_first_p latch_first_b latch_first vci vci sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; equal loads on both latch outputs
xlatch_inv_first_n latch_first_b latch_first vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xlatch_inv_reference_p latch_reference_b latch_reference vci vci sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; matches latch_inv_first_p
xlatch_inv_reference_n latch_reference_b latch_reference vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xhold_pa hold latch_reference_b vci vci sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; NAND latch, sets hold when reference wins
xhold_pb hold hold_b vci vci sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; parallel pair
xhold_na hold latch_reference_b hold_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; stacked pair
xhold_nb hold_mid hold_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; stacked pair
xhold_b_pa hold_b latch_first_b vci vci sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; NAND latch, clears hold when first wins
xhold_b_pb hold_b hold vci vci sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; parallel pair
xhold_b_na hold_b latch_first_b hold_b_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; stacked pair
xhold_b_nb hold_b_mid hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; stacked pair
xdecision_p decision_b hold vcore vcore sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; VCORE inverter, its VCI-level gate holds the PMOS off
xdecision_n decision_b hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xcmp_p cmp decision_b vcore vcore sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; drives cal_logic and its route
xcmp_n cmp decision_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; half the PMOS

.ends error_amp_trial

.control
set noaskquit

* NORMAL-MODE OFFSET AT CODES 16, 0 AND 31
op
let offset = -v(tap)
set offset16 = $&offset
alter vcode4 dc = 0
op
let offset = -v(tap)
set offset0 = $&offset
alter vcode4 dc = 1
alter vcode3 dc = 1
alter vcode2 dc = 1
alter vcode1 dc = 1
alter vcode0 dc = 1
op
let offset = -v(tap)
set offset31 = $&offset
alter vcode3 dc = 0
alter vcode2 dc = 0
alter vcode1 dc = 0
alter vcode0 dc = 0
let lsb = ($offset31 - $offset0) / 31
let shift = lsb / 2 - $offset16
set shift = $&shift
alter vshift dc = $shift
let offset16_mv = 1000 * $offset16
let lsb_mv = 1000 * lsb
echo "offset_code16_mv = $&offset16_mv"
echo "trim_lsb_mv = $&lsb_mv"

* TRIALS
let stop = 12 * trial
tran 1n $&stop 0 2n
let half = v(vcore)[0] / 2
let signal = 1000 * (v(xamp.first) - v(xamp.gain_gate))
let at = 2 * trial - 5n
meas tran reset_pos_cmp find v(cmp) at=$&at
let at = 4 * trial - 5n
meas tran reset_neg_cmp find v(cmp) at=$&at
let at = 6 * trial - 5n
meas tran high_pos_cmp find v(cmp) at=$&at
let at = 8 * trial - 5n
meas tran high_neg_cmp find v(cmp) at=$&at
let at = 10 * trial - 5n
meas tran low_neg_cmp find v(cmp) at=$&at
let at = 12 * trial - 5n
meas tran low_pos_cmp find v(cmp) at=$&at
let at = 1 * trial + strobe_at
meas tran reset_pos_signal find signal at=$&at
let at = 3 * trial + strobe_at
meas tran reset_neg_signal find signal at=$&at
let at = 5 * trial + strobe_at
meas tran high_pos_signal find signal at=$&at
let at = 7 * trial + strobe_at
meas tran high_neg_signal find signal at=$&at
let at = 9 * trial + strobe_at
meas tran low_neg_signal find signal at=$&at
let at = 11 * trial + strobe_at
meas tran low_pos_signal find signal at=$&at
let reset_pos = reset_pos_cmp gt half
let reset_neg = reset_neg_cmp gt half
let high_pos = high_pos_cmp gt half
let high_neg = high_neg_cmp gt half
let low_neg = low_neg_cmp gt half
let low_pos = low_pos_cmp gt half
let cal_pass = reset_pos + high_pos + low_pos + 3 - reset_neg - high_neg - low_neg
echo "reset_pos = $&reset_pos"
echo "reset_neg = $&reset_neg"
echo "high_pos = $&high_pos"
echo "high_neg = $&high_neg"
echo "low_neg = $&low_neg"
echo "low_pos = $&low_pos"
echo "reset_pos_signal_mv = $&reset_pos_signal"
echo "reset_neg_signal_mv = $&reset_neg_signal"
echo "high_pos_signal_mv = $&high_pos_signal"
echo "high_neg_signal_mv = $&high_neg_signal"
echo "low_neg_signal_mv = $&low_neg_signal"
echo "low_pos_signal_mv = $&low_pos_signal"
echo "cal_pass = $&cal_pass"
.endc
.end
