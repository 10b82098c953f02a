cal_logic search, release times and buffered edges in co-simulation
.options num_threads=1
.model cal_logic_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_logic.vvp"]

* SUPPLY AND INPUTS
vcore_source vcore_in 0 {vcore}
rcore vcore_in vcore 2
vclk_source clk_in 0 pulse(0 {vcore} 10n 1n 1n 61.5n 125n)
rclk clk_in clk 100
vrst_source rst_in 0 pwl(0 0 500n 0 501n {vcore})
rrst rst_in rst_n 100
ven_source en_in 0 pwl(0 0 1u 0 1.001u {vcore})
ren en_in en 100

* DEVICE UNDER TEST
xdut clk rst_n en cmp trim4 trim3 trim2 trim1 trim0 cal arst strobe pump_en vcl_en skip_en ready vcore 0 cal_logic

* LOADS
.subckt cal_seq_load in vcore vss
xn out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ receiving gate, about 20 fF with the pfet
xp out in vcore vcore sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ receiving gate, about 20 fF with the nfet
cwire in vss 80f $ wire-load estimate
.ends
xl4 trim4 vcore 0 cal_seq_load
xl3 trim3 vcore 0 cal_seq_load
xl2 trim2 vcore 0 cal_seq_load
xl1 trim1 vcore 0 cal_seq_load
xl0 trim0 vcore 0 cal_seq_load
xlcal cal vcore 0 cal_seq_load
xlarst arst vcore 0 cal_seq_load
xlpump pump_en vcore 0 cal_seq_load
xlvcl vcl_en vcore 0 cal_seq_load
xlskip skip_en vcore 0 cal_seq_load
xlready ready vcore 0 cal_seq_load

* STAND-IN AMPLIFIER AND LATCH
* Reads high for trial codes above 21 (t4 and (t3 or t2 and t1)), through a latch that is open while strobe is high.
.subckt cal_seq_inv a y vcore vss
xn y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small logic gate
xp y a vcore vcore sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small logic gate
.ends
.subckt cal_seq_nand2 a b y vcore vss
xna y a mid vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of two
xnb mid b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of two
xpa y a vcore vcore sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small logic gate
xpb y b vcore vcore sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small logic gate
.ends
xg0 trim2 trim1 low_pair_n vcore 0 cal_seq_nand2
xg1 trim3 trim3_n vcore 0 cal_seq_inv
xg2 trim3_n low_pair_n upper vcore 0 cal_seq_nand2
xg3 trim4 upper above_n vcore 0 cal_seq_nand2
xg4 above_n above vcore 0 cal_seq_inv
xg5 strobe strobe_n vcore 0 cal_seq_inv
xg6 above strobe set_n vcore 0 cal_seq_nand2
xg7 above_n strobe reset_n vcore 0 cal_seq_nand2
xg8 set_n latch_n cmp_latch vcore 0 cal_seq_nand2
xg9 reset_n cmp_latch latch_n vcore 0 cal_seq_nand2
rcmp cmp_latch cmp 100

.control
save clk en vcore trim4 trim3 trim2 trim1 trim0 cal arst strobe pump_en vcl_en skip_en ready cmp
tran 1n 32u
let vh = 0.5*v(vcore)[0]

* SEARCH
* Each trial code is read on the rising edge of its strobe.
let trials_read = 0
foreach trial 1 2 3 4 5
  let at = -1
  meas tran at when v(strobe)=$&vh rise=$trial > /dev/null
  let code = 0
  foreach bit 4 3 2 1 0
    let level = -1
    meas tran level find v(trim{$bit}) at=$&at > /dev/null
    let code = 2*code + (level gt vh)
  end
  let trials_read = trials_read + (at gt 0)
  echo "trial{$trial}_code = $&code"
end
echo "trials_read = $&trials_read"

* RELEASE TIMES
let cal_on = -1
let cal_off = -1
meas tran cal_on when v(cal)=$&vh rise=1 > /dev/null
meas tran cal_off when v(cal)=$&vh fall=1 > /dev/null
let cal_on_us = cal_on*1e6
let cal_off_us = cal_off*1e6
echo "cal_on_us = $&cal_on_us"
echo "cal_off_us = $&cal_off_us"
foreach name pump_en vcl_en skip_en ready
  let at = -1
  meas tran at when v({$name})=$&vh rise=1 > /dev/null
  let at_us = at*1e6
  echo "{$name}_us = $&at_us"
end

* FOUND CODE
let code = 0
foreach bit 4 3 2 1 0
  let level = -1
  meas tran level find v(trim{$bit}) at=31.9u > /dev/null
  let code = 2*code + (level gt vh)
end
echo "trim_code = $&code"

* BUFFERED EDGE
* 10 to 90 % rise time with the load above
let rise_start = -1
let rise_end = -1
meas tran rise_start when v(pump_en)=$&vh*0.2 rise=1 > /dev/null
meas tran rise_end when v(pump_en)=$&vh*1.8 rise=1 > /dev/null
let edge_ns = (rise_end - rise_start)*1e9
echo "pump_en_edge_ns = $&edge_ns"
.endc
.end
