leira-pump power stage: on-resistance of each switch stack at its own gate drive
* Each case closes one stack of one capacitor with the levels that its drivers give (U domain
* from VCI to 2 VCI, D domain restored to VB, k = 0.95) and draws 1 mA through it from its rail,
* with every other stack held off. The plates that no case uses rest on 1 Mohm.
.options num_threads=1

* RAILS AND GATE LEVELS
vvci vci 0 {vdd}
vvcore vcore 0 {vcore}
vddvdh ddvdh 0 {2*vdd-0.4}
vvcl vcl 0 -2.4
vvb vb 0 {vdd-2.5}
von_u on_u 0 {1.95*vdd}
von_d on_d 0 {vdd-2.5-0.95*vdd}
voff_d off_d 0 {-vdd}

* S1 OF C1
xs1_1 on_u 0 vb vb 0 vci ddvdh 0 off_d
+ vci vci vb vb 0 vci ddvdh 0 off_d
+ s1_1_c1p s1_1_c1n s1_1_c2p s1_1_c2n ddvdh vcl vb vci vcore 0 dsdo_stage
rs1_1_c1n s1_1_c1n 0 1meg
rs1_1_c2p s1_1_c2p 0 1meg
rs1_1_c2n s1_1_c2n 0 1meg
is1_1 s1_1_c1p 0 1m

* S1 OF C2
xs1_2 vci vci vb vb 0 vci ddvdh 0 off_d
+ on_u 0 vb vb 0 vci ddvdh 0 off_d
+ s1_2_c1p s1_2_c1n s1_2_c2p s1_2_c2n ddvdh vcl vb vci vcore 0 dsdo_stage
rs1_2_c1p s1_2_c1p 0 1meg
rs1_2_c1n s1_2_c1n 0 1meg
rs1_2_c2n s1_2_c2n 0 1meg
is1_2 s1_2_c2p 0 1m

* S3 OF C1
xs3_1 vci vci vb vb 0 0 ddvdh 0 off_d
+ vci vci vb vb 0 vci ddvdh 0 off_d
+ s3_1_c1p s3_1_c1n s3_1_c2p s3_1_c2n ddvdh vcl vb vci vcore 0 dsdo_stage
rs3_1_c1p s3_1_c1p 0 1meg
rs3_1_c2p s3_1_c2p 0 1meg
rs3_1_c2n s3_1_c2n 0 1meg
is3_1 s3_1_c1n 0 1m

* S3 OF C2
xs3_2 vci vci vb vb 0 vci ddvdh 0 off_d
+ vci vci vb vb 0 0 ddvdh 0 off_d
+ s3_2_c1p s3_2_c1n s3_2_c2p s3_2_c2n ddvdh vcl vb vci vcore 0 dsdo_stage
rs3_2_c1p s3_2_c1p 0 1meg
rs3_2_c1n s3_2_c1n 0 1meg
rs3_2_c2p s3_2_c2p 0 1meg
is3_2 s3_2_c2n 0 1m

* S4 OF C1
xs4_1 vci vci vb vb 0 vci vci 0 off_d
+ vci vci vb vb 0 vci ddvdh 0 off_d
+ s4_1_c1p s4_1_c1n s4_1_c2p s4_1_c2n ddvdh vcl vb vci vcore 0 dsdo_stage
rs4_1_c1n s4_1_c1n 0 1meg
rs4_1_c2p s4_1_c2p 0 1meg
rs4_1_c2n s4_1_c2n 0 1meg
is4_1 s4_1_c1p 0 1m

* S4 OF C2
xs4_2 vci vci vb vb 0 vci ddvdh 0 off_d
+ vci vci vb vb 0 vci vci 0 off_d
+ s4_2_c1p s4_2_c1n s4_2_c2p s4_2_c2n ddvdh vcl vb vci vcore 0 dsdo_stage
rs4_2_c1p s4_2_c1p 0 1meg
rs4_2_c1n s4_2_c1n 0 1meg
rs4_2_c2n s4_2_c2n 0 1meg
is4_2 s4_2_c2p 0 1m

* S2 OF C1
xs2_1 vci vci vb on_d vci vci ddvdh 0 off_d
+ vci vci vb vb 0 vci ddvdh 0 off_d
+ s2_1_c1p s2_1_c1n s2_1_c2p s2_1_c2n ddvdh vcl vb vci vcore 0 dsdo_stage
rs2_1_c1p s2_1_c1p 0 1meg
rs2_1_c2p s2_1_c2p 0 1meg
rs2_1_c2n s2_1_c2n 0 1meg
is2_1 s2_1_c1n 0 1m

* S2 OF C2
xs2_2 vci vci vb vb 0 vci ddvdh 0 off_d
+ vci vci vb on_d vci vci ddvdh 0 off_d
+ s2_2_c1p s2_2_c1n s2_2_c2p s2_2_c2n ddvdh vcl vb vci vcore 0 dsdo_stage
rs2_2_c1p s2_2_c1p 0 1meg
rs2_2_c1n s2_2_c1n 0 1meg
rs2_2_c2p s2_2_c2p 0 1meg
is2_2 s2_2_c2n 0 1m

.control
op

* EACH STACK
let s1_1_ohm = abs(v(vci) - v(s1_1_c1p)) / 1m
echo "s1_1_ohm = $&s1_1_ohm"
let s1_2_ohm = abs(v(vci) - v(s1_2_c2p)) / 1m
echo "s1_2_ohm = $&s1_2_ohm"
let s3_1_ohm = abs(v(vci) - v(s3_1_c1n)) / 1m
echo "s3_1_ohm = $&s3_1_ohm"
let s3_2_ohm = abs(v(vci) - v(s3_2_c2n)) / 1m
echo "s3_2_ohm = $&s3_2_ohm"
let s4_1_ohm = abs(v(ddvdh) - v(s4_1_c1p)) / 1m
echo "s4_1_ohm = $&s4_1_ohm"
let s4_2_ohm = abs(v(ddvdh) - v(s4_2_c2p)) / 1m
echo "s4_2_ohm = $&s4_2_ohm"
let s2_1_ohm = abs(v(vb) - v(s2_1_c1n)) / 1m
echo "s2_1_ohm = $&s2_1_ohm"
let s2_2_ohm = abs(v(vb) - v(s2_2_c2n)) / 1m
echo "s2_2_ohm = $&s2_2_ohm"

* WORST OF THE DDVDH PATH
let ddvdh_switch_ohm = s1_1_ohm
foreach name s1_2_ohm s3_1_ohm s3_2_ohm s4_1_ohm s4_2_ohm
  if $name > ddvdh_switch_ohm
    let ddvdh_switch_ohm = $name
  end
end
echo "ddvdh_switch_ohm = $&ddvdh_switch_ohm"
.endc
.end
