leira-pump amplifier offset: successive-approximation trim with the calibration logic in the loop
* The amplifier holds a stand-in of the power stage (VCL falls 10 V for each volt of demand
* between 0 and -3.3 V, no pole), so the tap settles at the amplifier's input offset. The trim sits
* at its mid code before enable and again after enable falls, which gives the untrimmed offset.
* The output is driven to the low rail before the search starts. The co-simulated logic cannot
* be run twice in one deck, so the start from the high rail is left to the block bench.
.options num_threads=1

* SUPPLIES
vvci vci_src 0 pwl(0 0 0.5u {vdd})
rvci vci_src vci 1
vvcore vcore_src 0 pwl(0 0 0.5u {vcore})
rvcore vcore_src vcore 1
vvref vref_src 0 pwl(0 0 0.5u 1.2)
rvref vref_src vref 100

* CLOCK AND ENABLE
vclk clk_src 0 pulse(0 {vcore} 0 1n 1n 61.5n 125n)
rclk clk_src clk 100
ven en_src 0 pwl(0 0 2u 0 2.002u {vcore} 40u {vcore} 40.002u 0)
ren en_src en 100

* AMPLIFIER WITH ITS LOGIC AND LOAD
xcal clk en en cmp trim4 trim3 trim2 trim1 trim0 cal arst strobe pump_en vcl_en skip_en ready
+ vcore 0 cal_logic
xamp tap out cmp trim4 trim3 trim2 trim1 trim0 cal arst strobe vci vcore vref 0 error_amp
xcc out vb skip_req 0 vci vcore vref 0 charge_control
.model cal_logic_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_logic.vvp"]

* STAND-IN OF THE POWER STAGE
bstage vcl_model 0 v = max(-3.3, min(0, -2.4 - 10*(v(out) - 1.5)))
rstage vcl_model vcl 1k
cvcl vcl 0 20p
xdiv vref tap vcl 0 vcl_divider

* OUTPUT DRIVEN TO THE LOW RAIL
iforce out 0 pwl(0 50u 1.9u 50u 1.95u 0)

.control
tran 5n 58u 0 20n uic
meas tran trimmed avg v(tap) from=38u to=39.5u
meas tran untrimmed avg v(tap) from=56u to=57.5u
meas tran core find v(vcore) at=39u
meas tran bit4 find v(trim4) at=39u
meas tran bit3 find v(trim3) at=39u
meas tran bit2 find v(trim2) at=39u
meas tran bit1 find v(trim1) at=39u
meas tran bit0 find v(trim0) at=39u
let half = core/2
let code = 16*(bit4 gt half) + 8*(bit3 gt half) + 4*(bit2 gt half) + 2*(bit1 gt half) + (bit0 gt half)
let trimmed_mv = 1e3*trimmed
let untrimmed_mv = 1e3*untrimmed
echo "trimmed_mv = $&trimmed_mv"
echo "untrimmed_mv = $&untrimmed_mv"
echo "found_code = $&code"
.endc
.end
