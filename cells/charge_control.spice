.subckt charge_control out vb tap skip_req vci vcore vref vss

* BIAS
* The bias amplifier forces VREF across res_bias, so every current below is VREF/R and the
* skip threshold and the VX floor are ratios of res_high_po.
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

* FLOOR REFERENCE
* A second pass device on bias_drive copies VREF/res_bias exactly, so floor_half sits at
* VCI - VX_min/2 with no mirror in the path. Half of VX_min is used because the full drop
* would leave the pass device no drain voltage at VCI 2.8 V.
xfloor_pass floor_half bias_drive floor_set vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; twin of bias_pass
xres_floor_set floor_set vss vss sky130_fd_pr__res_high_po w=0.35 l=600 ; twin of res_bias
xres_floor_half vci floor_half vss sky130_fd_pr__res_high_po w=0.35 l=630 ; VX_min/2 = 1.26 V, the floor packet must beat the bottom-plate parasitic
xfloor_half_track floor_half vci sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF, follows VCI steps like replica_mid

* FLOOR REPLICA
* The replica is one half of the target path at the same density as sense_sink. The servo
* sets floor_drive so that the replica's VX is VX_min, and the same gate sets the floor
* share of I_ctl, so the floor follows the follower threshold over temperature.
xres_replica_a vci replica_r vss sky130_fd_pr__res_high_po w=0.35 l=835 ; twice res_target at half the current
xres_replica_b replica_r replica_target vss sky130_fd_pr__res_high_po w=0.35 l=835 ; second half
xreplica_track replica_target vci sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF, follows VCI steps like target
xreplica_sink replica_target floor_drive replica_sink_source vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; one floor unit
xres_replica_sink replica_sink_source vss vss sky130_fd_pr__res_high_po w=0.35 l=400 ; degenerated, unit ratio set by resistors
xreplica vci replica_target replica_source replica_source sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.5 uA, density of sense_sink
xreplica_bias replica_source bias_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 uA less the divider's 0.5 uA
xres_replica_top vci replica_mid vss sky130_fd_pr__res_high_po w=0.35 l=2400 ; halves the replica VX
xres_replica_bottom replica_mid replica_source vss sky130_fd_pr__res_high_po w=0.35 l=2400 ; matches res_replica_top
xreplica_mid_top replica_mid vci sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 0.1 pF, capacitive twin of the divider
xreplica_mid_bottom replica_mid replica_source sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 0.1 pF

* FLOOR SERVO
* The pair is degenerated so that its 1 uA tail slews floor_drive at 0.3 V/us from power-up
* while Gm stays near 3.5 uS. With 10 pF the floor took 9 to 19 us to start, against a VCL
* release about 16 us after power-up.
xservo_tail servo_tail bias_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 uA
xres_servo_mid servo_tail servo_mid_source vss sky130_fd_pr__res_high_po w=0.35 l=200 ; 200 kohm
xres_servo_ref servo_tail servo_ref_source vss sky130_fd_pr__res_high_po w=0.35 l=200 ; matches res_servo_mid
xservo_in_mid servo_mirror replica_mid servo_mid_source vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 16 um2
xservo_in_ref floor_drive floor_half servo_ref_source vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches servo_in_mid
xservo_load_mid servo_mirror servo_mirror vci vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; diode on the replica side, long against the 1 V drain difference
xservo_load_ref floor_drive servo_mirror vci vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy
xservo_comp floor_drive vss sky130_fd_pr__cap_mim_m3_1 w=39 l=39 ; 3 pF, servo crossover near 150 kHz

* CONTROL CURRENT
* park_ref is a replica of the error amplifier's gain device at its park density, so the demand
* starts where out rests before the VCL release at every corner. At out = park_ref the pair
* splits the tail 1:7 by size alone and the offset stack takes back nearly all of the reference
* side, which leaves VX within 7 mV of the floor. Above that the degeneration sets dVX/dout near
* 1.3 as a ratio to res_target. Below the edge demand_drain rests at ground and needs about a
* microsecond to come back once out rises.
xpark_feed park_feed bias_p vci vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 uA
xres_park_feed park_feed park_ref vss sky130_fd_pr__res_high_po w=0.35 l=1000 ; keeps the feed's drain near 1.7 V, because lower its gate-induced drain leakage adds up to 0.2 uA at ff_hot that rises with VCI
xpark_replica park_ref park_ref park_source vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; density of the amplifier's gain device
xres_park_replica park_source vss vss sky130_fd_pr__res_high_po w=0.35 l=10 ; 10 mV at 1 uA, as res_gain
xdemand_tail demand_common bias_p vci vci sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 uA, caps the demand near VX_min + 0.75 V
xres_demand_in demand_common demand_in_source vss sky130_fd_pr__res_high_po w=0.35 l=31.4 ; one seventh of res_demand_ref, keeps the split exact at park
xdemand_in1 vss out demand_in_source demand_in_source sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit of demand_ref, the seven put 28 um2 of gate on out
xdemand_in2 vss out demand_in_source demand_in_source sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit 2
xdemand_in3 vss out demand_in_source demand_in_source sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit 3
xdemand_in4 vss out demand_in_source demand_in_source sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit 4
xdemand_in5 vss out demand_in_source demand_in_source sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit 5
xdemand_in6 vss out demand_in_source demand_in_source sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit 6
xdemand_in7 vss out demand_in_source demand_in_source sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit 7
xres_demand_ref demand_common demand_ref_source vss sky130_fd_pr__res_high_po w=0.35 l=220 ; dVX/dout near 1.3 at VX 2.55 V
xdemand_ref demand_drain park_ref demand_ref_source demand_ref_source sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; weak inversion at 0.2 uA
xdemand_offset1 demand_drain bias_n demand_offset1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; seven bias_n units in series, about 0.12 uA
xdemand_offset2 demand_offset1 bias_n demand_offset2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit 2
xdemand_offset3 demand_offset2 bias_n demand_offset3 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit 3
xdemand_offset4 demand_offset3 bias_n demand_offset4 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit 4
xdemand_offset5 demand_offset4 bias_n demand_offset5 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit 5
xdemand_offset6 demand_offset5 bias_n demand_offset6 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit 6
xdemand_offset7 demand_offset6 bias_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit 7
xdemand_mirror demand_drain demand_drain vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; takes what exceeds the offset
xdemand_out target_low demand_drain vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1:1, long against the drain swing with VCI

xfloor_sink1 target_low floor_drive floor_sink_source1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; floor unit, twin of replica_sink
xres_floor_sink1 floor_sink_source1 vss vss sky130_fd_pr__res_high_po w=0.35 l=400 ; twin of res_replica_sink
xfloor_sink2 target_low floor_drive floor_sink_source2 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; second unit
xres_floor_sink2 floor_sink_source2 vss vss sky130_fd_pr__res_high_po w=0.35 l=400 ; twin of res_replica_sink

* TARGET
xres_target vci target vss sky130_fd_pr__res_high_po w=0.35 l=835 ; 1.7 V at 2 uA, VX = I_ctl R + Vgs
xres_dead target target_low vss sky130_fd_pr__res_high_po w=0.35 l=12 ; 24 mV between the sink and source targets
xtarget_filter target vci sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; 0.5 pF against kicks through the sense gates, pole near 400 kHz

* CLAMP REFERENCE
* VB is held below about 1.05 V, above VCI 3.4 V less VX_min, to protect P2v and its
* n-well at VCORE if the floor is not yet settled.
xres_clamp_top vref clamp_ref vss sky130_fd_pr__res_high_po w=0.35 l=100 ; 1.05 V with the replica current
xres_clamp_bottom clamp_ref vss vss sky130_fd_pr__res_high_po w=0.35 l=420 ; takes the replica's 1 uA and 1.5 uA from VREF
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

* ISOLATED WELLS
* The sense devices and the clamp replica share one isolated p-well at vb, and the floor
* replica has its own at replica_source, each in a deep n-well at vci. The well diodes are
* left out: the kit's pw2dn and ps2dn models carry a series resistance of 900e-12 ohm that
* makes ngspice 45 ill-conditioned, which shows up as several uA of false supply current and
* failed operating points.

* SKIP COMPARATOR
* While the demand sits at the floor, the resistor in the tap-side source puts the trip near
* -4 mV, a ratio of res_high_po, so it holds over temperature. The cascodes keep every internal
* swing off the tap, which a 0.2 pF route would otherwise pass on to the amplifier input. Every node ahead of skip_out sits on a
* diode load and moves by well under a volt, so a deep overdrive leaves nothing slow behind.
xskip_tail skip_tail bias_p vci vci sky130_fd_pr__pfet_g5v0d10v5 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 1.5 uA, the input gm sets the small-overdrive delay
xres_skip_offset skip_deep skip_tap_source vss sky130_fd_pr__res_high_po w=0.35 l=4 ; about 4.4 kohm, with skip_shallow 3.7 mV at 0.75 uA
* Above the floor the trip moves to about -15 mV, so a demand left high by a load step down or
* an early release still stops the run-down one packet past that level.
xres_skip_deep skip_tail skip_deep vss sky130_fd_pr__res_high_po w=0.35 l=12.5 ; about 14 kohm, 10.5 mV at 0.75 uA
xskip_shallow skip_tail floor_gate skip_deep vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; about 0.5 kohm at ss_cold with its source near 1 V
xskip_in_tap skip_tap_drain tap skip_tap_source vci sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 32 um2 for about 1 mV of offset, wide for gm
xskip_in_ref skip_ref_drain vss skip_tail vci sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; matches skip_in_tap
xskip_cascode_tap skip_tap_node vss skip_tap_drain skip_tap_drain sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; gate at GND, own well for a low Vsg
xskip_cascode_ref skip_ref_node vss skip_ref_drain skip_ref_drain sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matches skip_cascode_tap

* FIRST STAGE LOADS
* Each diode load is shunted by a cross-coupled device smaller than itself. The negative
* conductance raises the gain but stays below the diode's, so no stage can latch and the
* comparator has no hysteresis of its own.
xskip_load_tap skip_tap_node skip_tap_node vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 8 um2 against load offset, low Vgs for the cascode's drain
xskip_load_ref skip_ref_node skip_ref_node vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches skip_load_tap
xskip_cross_tap skip_tap_node skip_ref_node vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=2 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 5/8 of the diode, more slows the recovery from 30 mV
xskip_cross_ref skip_ref_node skip_tap_node vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=2 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 5/8 of the diode

* SECOND STAGE
xskip_tail2 skip_tail2 bias_p vci vci sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.5 uA
xskip_mid_tap skip_mid_tap skip_tap_node skip_tail2 skip_tail2 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; small gate on the first stage, its offset is divided by that stage's gain
xskip_mid_ref skip_mid_ref skip_ref_node skip_tail2 skip_tail2 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches skip_mid_tap
xskip_mid_load_tap skip_mid_tap skip_mid_tap vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; diode, small node
xskip_mid_load_ref skip_mid_ref skip_mid_ref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches skip_mid_load_tap
xskip_mid_cross_tap skip_mid_tap skip_mid_ref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=2 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 ; 3/4 of the diode
xskip_mid_cross_ref skip_mid_ref skip_mid_tap vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=2 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 ; 3/4 of the diode

* OUTPUT STAGE
* skip_out falls when the tap goes below the trip. It swings from GND to the tail, short of
* VCI, so a common-source stage restores a full level before the VCORE inverter.
xskip_tail3 skip_tail3 bias_p vci vci sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.5 uA, the slew current of skip_out
xskip_out_tap skip_mirror skip_mid_tap skip_tail3 skip_tail3 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; small drain on skip_out
xskip_out_ref skip_out skip_mid_ref skip_tail3 skip_tail3 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches skip_out_tap
xskip_mirror skip_mirror skip_mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirror diode
xskip_mirror_out skip_out skip_mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches skip_mirror
xskip_gain skip_low skip_out vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; smallest gate on skip_out, trips near the mirror's Vgs
xskip_gain_load skip_low bias_p vci vci sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.5 uA, only while skip_req is low
xskip_inv_p skip_high skip_low vci vci sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, limits the crossing current
xskip_inv_n skip_high skip_low vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, limits the crossing current
xskip_out_p skip_req skip_high vcore vcore sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2 ns into 20 fF at VCORE 1.6 V
xskip_out_n skip_req skip_high vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, driven from VCI

* FLOOR FLAG
* floor_flag is high, and the skip trip shallow, while the demand is below about 27 nA, VX
* about 25 mV above the floor; the parked demand sits within 7 mV of it. Above the threshold a
* skip needs VCL 46 mV below target. With the
* shallow trip at full load, a skipped cycle lifts VCL by about 80 mV, the tap then averages
* above zero while the skip comparator holds VCL, and the amplifier raises VX instead of
* taking the rail back.
xfloor_sense floor_flag demand_drain vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1:1 copy of demand_out
xfloor_flag_load floor_flag bias_p vci vci sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; about 27 nA, the threshold
xfloor_inv_p floor_flag_b floor_flag vci vci sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; small gate on floor_flag, long against the crossing current
xfloor_inv_n floor_flag_b floor_flag vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long against the crossing current
xfloor_buf_p floor_gate floor_flag_b vci vci sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the 0.2 pF gate of skip_shallow
xfloor_buf_n floor_gate floor_flag_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum

* HOLD
* hold is pulled high while VCORE is absent, which keeps the follower off and VB at ground.
* Once VCORE is up the driver runs, so VB already sits at VCI - VX_min when VCL is released.
* Held until the release, VB started from ground and the first packets charged the capacitors
* to nearly VCI, which on a re-enable with VCL still near -2.33 V carried it to -2.64 V.
xhold_pullup_top hold_pullup vss vci vci sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; two in series, about 0.6 uA
xhold_pullup hold vss hold_pullup vci sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; longest bin is 20 um
xhold_enable hold vcore vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; wins over the pull-up at VCORE 1.6 V
xhold_inv_p hold_b hold vci vci sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the NMOS for a mid trip
xhold_inv_n hold_b hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xhold_follower follower_gate hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; overrides six source copies
xhold_target target hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sinks 4 uA from res_target
xhold_sink sink_sense hold_b vci vci sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; turns the sink fully on

.ends charge_control
