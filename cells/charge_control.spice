.subckt charge_control out vb skip_req vcl_en vci vcore vref vss

* BIAS
* The bias amplifier forces VREF across res_bias, so every current below is VREF/R and the
* skip threshold keeps the temperature coefficient of one Vgs only.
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
xbias_p_to_n bias_n bias_p vci vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 uA
xbias_n bias_n bias_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 uA unit, every NMOS copy uses it

* CONTROL CURRENT
* I_ctl = (out - Vgs)/res_degen is folded twice so that its sink can sit at the low end of
* the target resistor, which is below 1 V at VCI 2.8 V.
xcontrol_in control_fold out control_source vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1/gm small against res_degen
xres_degen control_source vss vss sky130_fd_pr__res_high_po w=0.35 l=425 ; dVX/dout near 1.4
xcontrol_fold control_fold control_fold vci vci sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; long for output resistance, leaves control_in 0.5 V of drain at VCI 2.8 V
xcontrol_copy control_sink control_fold vci vci sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 1:1, its drain sees every VCI step
xcontrol_skip skip_sense control_fold vci vci sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 1:1
xcontrol_sink control_sink control_sink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; weak inversion, saturates below 0.2 V
xcontrol_out control_cascode control_sink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 1:1
xcontrol_shield target_low shield_bias control_cascode vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; cascode, holds VX against VCI steps
xshield_feed shield_bias bias_p vci vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 uA
xres_shield shield_bias shield_diode vss sky130_fd_pr__res_high_po w=0.35 l=200 ; 0.2 V above the diode
xshield_diode shield_diode shield_diode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 V at 1 uA, leaves control_out 0.45 V

* TARGET
xres_target vci target vss sky130_fd_pr__res_high_po w=0.35 l=835 ; 1.7 V at 2 uA, VX = I_ctl R + Vgs
xres_dead target target_low vss sky130_fd_pr__res_high_po w=0.35 l=12 ; 24 mV between the sink and source targets
xtarget_filter target vci sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; 0.5 pF against kicks through the sense gates, pole near 400 kHz

* CLAMP REFERENCE
* VB is held below about 0.9 V in every state, because the P2v switch of the stage has its
* gate at GND when off and would conduct above its threshold.
xres_clamp_top vref clamp_ref vss sky130_fd_pr__res_high_po w=0.35 l=300 ; 0.87 V with the replica current
xres_clamp_bottom clamp_ref vss vss sky130_fd_pr__res_high_po w=0.35 l=420 ; 1.7 uA from VREF
xclamp_feed clamp_gate bias_p vci vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 uA
xclamp_replica clamp_gate clamp_gate clamp_ref vb sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; density of clamp_sink at Ia, body matches at the clamp

* SINK LOOP
* Flipped follower: sense_sink and clamp_sink form a min() stack and the shunt device sinks
* VB. The shift follower keeps the stack's headroom at VB up to the clamp.
xsink_feed1 sink_sense bias_p vci vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; Ia of 2 uA, 100 mV/ns on sink_sense
xsink_feed2 sink_sense bias_p vci vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; second unit
xclamp_sink sink_sense clamp_gate sink_stack vb sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; same as sense_sink
xsense_sink sink_stack target vb vb sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; weak inversion at Ia, 8 um2 for matching
xsink_shift vci sink_sense sink_gate vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; small load on sink_sense, charges the sink gate in a few ns
xsink_shift_load sink_gate bias_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 uA
xsink_couple sink_sense sink_gate sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; 50 fF, turns the sink off as fast as sink_sense falls
xsource_copy_stop stop_mirror source_fold vci vci sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1:1 copy of the source sense current
xstop_mirror stop_mirror stop_mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit of sink_stop
xsink_stop sink_gate stop_mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4x, sink off while the follower sources
xsink vb sink_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 0.6 mA at 0.2 V drain and 1.2 V gate, tt

* SOURCE LOOP
* The sense current is mirrored six times onto the follower gate and integrated there against
* 3 uA, so the follower sources only when VB falls below the source target.
xsense_source source_stack target_low vb vb sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; trips at 0.5 uA, weak inversion
xclamp_source source_fold clamp_gate source_stack vb sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; denser than clamp_rest, keeps the dead zone when clamped
xsource_fold source_fold source_fold vci vci sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small gate load, pole above 50 MHz
xsource_copy1 follower_gate source_fold vci vci sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; six copies, 35 uA into the follower gate at a 150 mV dip
xsource_copy2 follower_gate source_fold vci vci sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copy 2
xsource_copy3 follower_gate source_fold vci vci sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copy 3
xsource_copy4 follower_gate source_fold vci vci sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copy 4
xsource_copy5 follower_gate source_fold vci vci sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copy 5
xsource_copy6 follower_gate source_fold vci vci sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copy 6
xsource_drain1 follower_gate bias_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 3 uA against six times 0.5 uA
xsource_drain2 follower_gate bias_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit 2
xsource_drain3 follower_gate bias_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit 3
xsource_stop follower_gate sink_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1/20 of the sink, follower off while the sink conducts

* REST FOLLOWER
* Between packets VB rests on this small follower, a little below the sink target and above
* the source target, so neither loop is active and the idle node cannot ring between them.
xclamp_rest vci clamp_gate rest_stack vb sky130_fd_pr__nfet_g5v0d10v5 w=13 l=1 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58 ; same as rest
xrest rest_stack target vb vb sky130_fd_pr__nfet_g5v0d10v5 w=13 l=1 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58 ; 1.2 times the density of sense_sink, about 8 mV below the sink target
xstanding1 vb bias_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 6 uA keeps the idle VB pole near 50 MHz
xstanding2 vb bias_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit 2
xstanding3 vb bias_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit 3
xstanding4 vb bias_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit 4
xstanding5 vb bias_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit 5
xstanding6 vb bias_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit 6

* FOLLOWER
xfollower vci follower_gate vb vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 2 mA at 1.6 V gate drive, tt

* ISOLATED WELL
* The sense devices and the clamp replica share one isolated p-well at vb, in a deep n-well
* at vci. The well diodes are left out on purpose: the kit's pw2dn and ps2dn models carry a
* series resistance of 900e-12 ohm that makes ngspice 45 ill-conditioned, which shows up as
* several uA of false supply current and failed operating points.

* SKIP COMPARATOR
xskip_floor skip_sense bias_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3.6 l=2 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78 ; trips at VX of 2.5 V
xskip_hyst_source skip_hyst bias_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; about 50 nA, 40 mV of VX
xskip_hyst_switch skip_sense skip_low skip_hyst vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum switch
xskip_inv1_p skip_low skip_sense vci vci sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, limits the crossing current
xskip_inv1_n skip_low skip_sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, limits the crossing current
xskip_inv2_p skip_high skip_low vci vci sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the NMOS for a mid trip
xskip_inv2_n skip_high skip_low vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xskip_out_p skip_req skip_high vcore vcore sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2 ns into 20 fF at VCORE 1.6 V
xskip_out_n skip_req skip_high vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, driven from VCI

* HOLD
* hold defaults high through a weak pull-up, so the follower stays off until vcl_en is
* asserted, and also while VCORE is absent.
xhold_pullup_top hold_pullup vss vci vci sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; two in series, about 0.6 uA
xhold_pullup hold vss hold_pullup vci sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; longest bin is 20 um
xhold_enable hold vcl_en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; wins over the pull-up at VCORE 1.6 V
xhold_inv_p hold_b hold vci vci sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the NMOS for a mid trip
xhold_inv_n hold_b hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xhold_follower follower_gate hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; overrides six source copies
xhold_target target hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sinks 4 uA from res_target
xhold_sink sink_sense hold_b vci vci sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; turns the sink fully on

.ends charge_control
