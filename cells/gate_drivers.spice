.subckt gate_drivers s1_1 p2g_1 p2v_1 n2_1 s3_1 s4_1 s5_1 s6_1 s1_2 p2g_2 p2v_2 n2_2 s3_2 s4_2 s5_2 s6_2 pump_en vcl_en g_n1_1 g_p1_1 g_p2g_1 g_p2v_1 g_n2_1 g_s3_1 g_s4_1 g_s5_1 g_s6_1 g_n1_2 g_p1_2 g_p2g_2 g_p2v_2 g_n2_2 g_s3_2 g_s4_2 g_s5_2 g_s6_2 vci vcore ddvdh vcl vb vss
* The level above the drawn leaf cells: one shifter and one final driver for each switch, the
* enables and detectors in a cell of their own, and the deep n-wells of the U drivers' clamps,
* which Magic does not extract.

* ENABLES AND DETECTORS
xenables pump_en vcl_en run run_off s4_enable s4_hold vcl_run s6_hold vci vcore ddvdh vcl vss gate_enables

* WELLS
xdnw_n1_1 vss vci sky130_fd_pr__model__parasitic__diode_ps2dn area=82.1 perim=51.4 ; deep n-wells of both clamps of the N1 driver, as drawn
xdnw_n1_2 vss vci sky130_fd_pr__model__parasitic__diode_ps2dn area=82.1 perim=51.4 ; deep n-wells of both clamps of the N1 driver, as drawn
xdnw_s4_1 vss vci sky130_fd_pr__model__parasitic__diode_ps2dn area=82.1 perim=51.4 ; deep n-wells of both clamps of the S4 driver, as drawn
xdnw_s4_2 vss vci sky130_fd_pr__model__parasitic__diode_ps2dn area=82.1 perim=51.4 ; deep n-wells of both clamps of the S4 driver, as drawn

* CAPACITOR 1
xshift_s1_1 s1_1 s1_on_1 s1_off_1 vci vcore vss gate_drivers_shifter
xshift_p2g_1 p2g_1 p2g_on_1 p2g_off_1 vci vcore vss gate_drivers_shifter
xshift_p2v_1 p2v_1 p2v_on_1 p2v_off_1 vci vcore vss gate_drivers_shifter
xshift_n2_1 n2_1 n2_on_1 n2_off_1 vci vcore vss gate_drivers_shifter
xshift_s3_1 s3_1 s3_on_1 s3_off_1 vci vcore vss gate_drivers_shifter
xshift_s4_1 s4_1 s4_on_1 s4_off_1 vci vcore vss gate_drivers_shifter
xshift_s5_1 s5_1 s5_on_1 s5_off_1 vci vcore vss gate_drivers_shifter
xshift_s6_1 s6_1 s6_on_1 s6_off_1 vci vcore vss gate_drivers_shifter
xn1_1 s1_on_1 run g_n1_1 vci vss gate_drivers_up
xp1_1 s1_off_1 run_off g_p1_1 vci vss gate_drivers_or
xp2g_1 p2g_off_1 run_off g_p2g_1 vb vci vss gate_drivers_down_vb
xp2v_1 p2v_off_1 run_off g_p2v_1 vb vci vss gate_drivers_down_vb
xn2_1 n2_on_1 run g_n2_1 vci vss gate_drivers_and
xs3_1 s3_off_1 run_off g_s3_1 vci vss gate_drivers_or
xs4_1 s4_off_1 s4_enable s4_hold g_s4_1 vci vss gate_drivers_up_hold
xs5_1 s5_on_1 run g_s5_1 vci vss gate_drivers_and
xs6_1 s6_on_1 vcl_run s6_hold g_s6_1 vci vss gate_drivers_down_hold

* CAPACITOR 2
xshift_s1_2 s1_2 s1_on_2 s1_off_2 vci vcore vss gate_drivers_shifter
xshift_p2g_2 p2g_2 p2g_on_2 p2g_off_2 vci vcore vss gate_drivers_shifter
xshift_p2v_2 p2v_2 p2v_on_2 p2v_off_2 vci vcore vss gate_drivers_shifter
xshift_n2_2 n2_2 n2_on_2 n2_off_2 vci vcore vss gate_drivers_shifter
xshift_s3_2 s3_2 s3_on_2 s3_off_2 vci vcore vss gate_drivers_shifter
xshift_s4_2 s4_2 s4_on_2 s4_off_2 vci vcore vss gate_drivers_shifter
xshift_s5_2 s5_2 s5_on_2 s5_off_2 vci vcore vss gate_drivers_shifter
xshift_s6_2 s6_2 s6_on_2 s6_off_2 vci vcore vss gate_drivers_shifter
xn1_2 s1_on_2 run g_n1_2 vci vss gate_drivers_up
xp1_2 s1_off_2 run_off g_p1_2 vci vss gate_drivers_or
xp2g_2 p2g_off_2 run_off g_p2g_2 vb vci vss gate_drivers_down_vb
xp2v_2 p2v_off_2 run_off g_p2v_2 vb vci vss gate_drivers_down_vb
xn2_2 n2_on_2 run g_n2_2 vci vss gate_drivers_and
xs3_2 s3_off_2 run_off g_s3_2 vci vss gate_drivers_or
xs4_2 s4_off_2 s4_enable s4_hold g_s4_2 vci vss gate_drivers_up_hold
xs5_2 s5_on_2 run g_s5_2 vci vss gate_drivers_and
xs6_2 s6_on_2 vcl_run s6_hold g_s6_2 vci vss gate_drivers_down_hold
.ends gate_drivers
