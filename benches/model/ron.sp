leira-pump model fit: on-resistance of each switch path at its own gate drive, the capacitors and the divider
* Each case closes the switches of one path of capacitor 1 with the levels that its drivers give
* (U domain from VCI to 2 VCI, D domain restored to VB, k = 0.95) and passes 0.5 mA through it in
* the direction that the path carries its packet. DDVDH, VCL and VB sit at their full-load levels
* (ddvdh_level and vb_level, set by the bench).
.options num_threads=1

* RAILS AND GATE LEVELS
vvci vci 0 {vdd}
vvcore vcore 0 {vcore}
vddvdh ddvdh 0 {ddvdh_level}
vvcl vcl 0 -2.4
vvb vb 0 {vb_level}
von_u on_u 0 {1.95*vdd}
von_d on_d 0 {vb_level-0.95*vdd}
voff_d off_d 0 {-vdd}

* S1 AND S2 TO GROUND, DDVDH CHARGE
xcd on_u 0 on_d vb vci vci ddvdh 0 off_d
+ vci vci vb vb 0 vci ddvdh 0 off_d
+ cd_c1p cd_c1n cd_c2p cd_c2n ddvdh vcl vb vci vcore 0 dsdo_stage
rcd_c2p cd_c2p 0 1meg
rcd_c2n cd_c2n 0 1meg
icd_top cd_c1p 0 0.5m
icd_bottom 0 cd_c1n 0.5m

* S3 AND S4, DDVDH TRANSFER
xtd vci vci vb vb 0 0 vci 0 off_d
+ vci vci vb vb 0 vci ddvdh 0 off_d
+ td_c1p td_c1n td_c2p td_c2n ddvdh vcl vb vci vcore 0 dsdo_stage
rtd_c2p td_c2p 0 1meg
rtd_c2n td_c2n 0 1meg
itd_top 0 td_c1p 0.5m
itd_bottom td_c1n 0 0.5m

* S1 AND S2 TO VB, VCL CHARGE
xcv on_u 0 vb on_d vci vci ddvdh 0 off_d
+ vci vci vb vb 0 vci ddvdh 0 off_d
+ cv_c1p cv_c1n cv_c2p cv_c2n ddvdh vcl vb vci vcore 0 dsdo_stage
rcv_c2p cv_c2p 0 1meg
rcv_c2n cv_c2n 0 1meg
icv_top cv_c1p 0 0.5m
icv_bottom 0 cv_c1n 0.5m

* S5 AND S6, VCL TRANSFER
xtv vci vci vb vb 0 vci ddvdh vci 0
+ vci vci vb vb 0 vci ddvdh 0 off_d
+ tv_c1p tv_c1n tv_c2p tv_c2n ddvdh vcl vb vci vcore 0 dsdo_stage
rtv_c2p tv_c2p 0 1meg
rtv_c2n tv_c2n 0 1meg
itv_top 0 tv_c1p 0.5m
itv_bottom tv_c1n 0 0.5m

* DIVIDER AT TWO VCL LEVELS
vref_a vref_a 0 1.2
vdiv_a vcl_a 0 -2.4
xdiv_a vref_a tap_a vcl_a 0 vcl_divider
vref_b vref_b 0 1.2
vdiv_b vcl_b 0 -2.3
xdiv_b vref_b tap_b vcl_b 0 vcl_divider

* CAPACITORS
* One flying capacitor (four units) and one output capacitor (six units) as leira_pump draws them,
* read at 1 MHz from a 1 V AC source.
vfly fly 0 dc 0 ac 1
xfly_a fly 0 sky130_fd_pr__cap_mim_m3_1 w=111.8 l=111.8
xfly_b fly 0 sky130_fd_pr__cap_mim_m3_1 w=111.8 l=111.8
xfly_c fly 0 sky130_fd_pr__cap_mim_m3_1 w=111.8 l=111.8
xfly_d fly 0 sky130_fd_pr__cap_mim_m3_1 w=111.8 l=111.8
vout out 0 dc 0 ac 1
xout_a out 0 sky130_fd_pr__cap_mim_m3_1 w=158.1 l=158.1
xout_b out 0 sky130_fd_pr__cap_mim_m3_1 w=158.1 l=158.1
xout_c out 0 sky130_fd_pr__cap_mim_m3_1 w=158.1 l=158.1
xout_d out 0 sky130_fd_pr__cap_mim_m3_1 w=158.1 l=158.1
xout_e out 0 sky130_fd_pr__cap_mim_m3_1 w=158.1 l=158.1
xout_f out 0 sky130_fd_pr__cap_mim_m3_1 w=158.1 l=158.1

.control
ac lin 1 1meg 1meg
let flying_pf = 1e12 * abs(imag(i(vfly))) / (2 * pi * 1meg)
let output_pf = 1e12 * abs(imag(i(vout))) / (2 * pi * 1meg)
echo "flying_pf = $&flying_pf"
echo "output_pf = $&output_pf"
op
let charge_ddvdh_ohm = (v(vci) - v(cd_c1p) + v(cd_c1n)) / 0.5m
let transfer_ddvdh_ohm = (v(td_c1p) - v(ddvdh) + v(vci) - v(td_c1n)) / 0.5m
let charge_vcl_ohm = (v(vci) - v(cv_c1p) + v(cv_c1n) - v(vb)) / 0.5m
let transfer_vcl_ohm = (v(tv_c1p) + v(vcl) - v(tv_c1n)) / 0.5m
let tap_at_target = v(tap_a)
let tap_gain = (v(tap_b) - v(tap_a)) / 0.1
let divider_ohm = 3.6 / abs(i(vdiv_a))
echo "charge_ddvdh_ohm = $&charge_ddvdh_ohm"
echo "transfer_ddvdh_ohm = $&transfer_ddvdh_ohm"
echo "charge_vcl_ohm = $&charge_vcl_ohm"
echo "transfer_vcl_ohm = $&transfer_vcl_ohm"
echo "tap_at_target = $&tap_at_target"
echo "tap_gain = $&tap_gain"
echo "divider_ohm = $&divider_ohm"
.endc
.end
