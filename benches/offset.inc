.options num_threads=1

* SUPPLIES
vvci vci_src 0 pwl(0 0 0.5u {vdd})
rvci vci_src vci 1
vvcore vcore_src 0 pwl(0 0 0.5u {vcore})
rvcore vcore_src vcore 1
vvref vref_src 0 pwl(0 0 0.5u 1.2)
rvref vref_src vref 100

* TIMING
* settle_cycles and trial_cycles must equal SETTLE_CYCLES and TRIAL_CYCLES in rtl/cal_logic.sv,
* and 3 more cycles pass through the enable synchroniser. release is the end of the search; cal
* falls VCL_DELAY plus AMP_HOLD (6 us) later, 5 us ahead of the first read. Each read holds
* the tap at two levels, each for a settling microsecond and a 4 us window. Before enable the
* tap has 12 us to drive out to its rail, because out slews at 0.4 V/us at most.
.param cycle=125n settle_cycles=16 trial_cycles=16 enable=12u
.param release={enable + (settle_cycles + 3 + 5*trial_cycles)*cycle}
.param slew=200m slew_time=10u tap_high=4m tap_low=-4m
.param trimmed_read={release + 1u + slew_time} untrimmed_read={trimmed_read + 11u}
.csparam enable={enable} trimmed_read={trimmed_read} untrimmed_read={untrimmed_read} tap_high={tap_high} tap_low={tap_low}

* CLOCK AND ENABLE
* en falls after the trimmed read, which puts the logic back in reset with the mid code.
vclk clk_src 0 pulse(0 {vcore} 0 1n 1n 61.5n 125n)
rclk clk_src clk 100
ven en_src 0 pwl(0 0 {enable} 0 {enable+2n} {vcore} {untrimmed_read-1u} {vcore} {untrimmed_read-1u+2n} 0)
ren en_src en 100

* TAP
* A bench source behind the divider's Thevenin resistance. Until the search it holds the tap at
* tap_start, set by each deck, so that out and first are at one rail when the search starts.
* After the search it slews out from its park level to near mid-rail, where both offsets are read.
vtap tap_src 0 pwl(0 {tap_start} {enable} {tap_start} {enable+10n} 0
+ {release+1u} 0 {release+1u+10n} {slew} {trimmed_read} {slew} {trimmed_read+10n} {tap_high}
+ {trimmed_read+5u} {tap_high} {trimmed_read+5u+10n} {tap_low}
+ {untrimmed_read-1u} {tap_low} {untrimmed_read-1u+10n} {tap_high} {untrimmed_read+4u} {tap_high}
+ {untrimmed_read+4u+10n} {tap_low})
rtap tap_src tap 800k

* AMPLIFIER WITH ITS LOAD AND LOGIC
* The amplifier and its load come ahead of the logic, so that a mismatch sample draws the same
* devices as in trim_sweep.sp and the found code can be set beside the sweep's.
xamp tap out cmp trim4 trim3 trim2 trim1 trim0 cal arst strobe vci vcore vref 0 error_amp
xcc out vb tap skip_req vci vcore vref 0 charge_control
cvb vb 0 0.5p ; P2v drains of both capacitors and the VB route, estimate
cskip skip_req 0 10f ; clock_gen input and route, estimate
xcal clk en en cmp trim4 trim3 trim2 trim1 trim0 cal arst strobe pump_en vcl_en skip_en ready
+ vcore 0 cal_logic
.model cal_logic_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_logic.vvp"]

.control
set noaskquit
let stop = untrimmed_read + 9u
tran 5n $&stop 0 20n uic

* START LEVEL
meas tran out_start find v(out) at=$&enable

* SLOPES OF OUT
* In the linear range the Miller stage integrates, so the slope of out is proportional to the
* tap voltage less the offset. Two tap levels give the line and the offset is its zero.
let t1 = trimmed_read + 1u
let t2 = trimmed_read + 5u
let t3 = trimmed_read + 6u
let t4 = trimmed_read + 10u
meas tran trim_a1 find v(out) at=$&t1
meas tran trim_a2 find v(out) at=$&t2
meas tran trim_b1 find v(out) at=$&t3
meas tran trim_b2 find v(out) at=$&t4
meas tran core find v(vcore) at=$&t2
meas tran bit4 find v(trim4) at=$&t2
meas tran bit3 find v(trim3) at=$&t2
meas tran bit2 find v(trim2) at=$&t2
meas tran bit1 find v(trim1) at=$&t2
meas tran bit0 find v(trim0) at=$&t2
let t1 = untrimmed_read + 0u
let t2 = untrimmed_read + 4u
let t3 = untrimmed_read + 5u
let t4 = untrimmed_read + 9u - 10n
meas tran mid_a1 find v(out) at=$&t1
meas tran mid_a2 find v(out) at=$&t2
meas tran mid_b1 find v(out) at=$&t3
meas tran mid_b2 find v(out) at=$&t4
let slope_high = trim_a2 - trim_a1
let slope_low = trim_b2 - trim_b1
let trimmed_mv = 1000 * (tap_high - slope_high * (tap_low - tap_high) / (slope_low - slope_high))
let slope_high = mid_a2 - mid_a1
let slope_low = mid_b2 - mid_b1
let untrimmed_mv = 1000 * (tap_high - slope_high * (tap_low - tap_high) / (slope_low - slope_high))
let half = core / 2
let code = 16*(bit4 gt half) + 8*(bit3 gt half) + 4*(bit2 gt half) + 2*(bit1 gt half) + (bit0 gt half)
echo "trimmed_mv = $&trimmed_mv"
echo "untrimmed_mv = $&untrimmed_mv"
echo "found_code = $&code"
echo "out_start_v = $&out_start"
.endc
