clock_gen quarter timing, break-before-make and skip
.options num_threads=1

* SUPPLY AND INPUTS
vcore_source vcore_in 0 {vcore}
rcore vcore_in vcore 2
vclk_source clk_in 0 pulse(0 {vcore} 10n 1n 1n 61.5n 125n)
rclk clk_in clk 100
vrst_source rst_in 0 pwl(0 0 100n 0 101n {vcore})
rrst rst_in rst_n 100

* pump_en and vcl_en rise 5 ns after a clock edge, as from cal_logic
ven_source en_in 0 pwl(0 0 265n 0 266n {vcore})
ren en_in pump_en 100
rvcl en_in vcl_en 100
vskip_en_source skip_en_in 0 {vcore}
rskip_en skip_en_in skip_en 100

* skip_req covers only the edge at 1635 ns, which starts a Q3, so only C1 skips one cycle
vreq_source req_in 0 pwl(0 0 1550n 0 1551n {vcore} 1700n {vcore} 1701n 0)
rreq req_in skip_req 100

* DEVICE UNDER TEST
xdut clk rst_n pump_en vcl_en skip_en skip_req s1_1 p2g_1 p2v_1 n2_1 s3_1 s4_1 s5_1 s6_1 s1_2 p2g_2 p2v_2 n2_2 s3_2 s4_2 s5_2 s6_2 vcore 0 clock_gen

* LOADS
.subckt clock_phases_load in vcore vss
xn out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ level-shifter input, about 20 fF with the pfet
xp out in vcore vcore sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ level-shifter input, about 20 fF with the nfet
cwire in vss 20f $ wire-load estimate
.ends
xl1 s1_1 vcore 0 clock_phases_load
xl2 p2g_1 vcore 0 clock_phases_load
xl3 p2v_1 vcore 0 clock_phases_load
xl4 n2_1 vcore 0 clock_phases_load
xl5 s3_1 vcore 0 clock_phases_load
xl6 s4_1 vcore 0 clock_phases_load
xl7 s5_1 vcore 0 clock_phases_load
xl8 s6_1 vcore 0 clock_phases_load
xl9 s1_2 vcore 0 clock_phases_load
xl10 p2g_2 vcore 0 clock_phases_load
xl11 p2v_2 vcore 0 clock_phases_load
xl12 n2_2 vcore 0 clock_phases_load
xl13 s3_2 vcore 0 clock_phases_load
xl14 s4_2 vcore 0 clock_phases_load
xl15 s5_2 vcore 0 clock_phases_load
xl16 s6_2 vcore 0 clock_phases_load

.control
save clk vcore i(vcore_source) s1_1 p2g_1 p2v_1 n2_1 s3_1 s4_1 s5_1 s6_1 s1_2 p2g_2 p2v_2 n2_2 s3_2 s4_2 s5_2 s6_2
tran 0.2n 2.25u
let vh = 0.5*v(vcore)[0]

* CLOCK REFERENCE
* The first edge after release, near 385 ns, starts Q1. Timing is read over the cycle from 885 ns.
let t0 = -1
let t1 = -1
meas tran t0 when v(clk)=$&vh rise=8 > /dev/null
meas tran t1 when v(clk)=$&vh rise=12 > /dev/null
let period = (t1 - t0)/4

* EDGES IN ONE CYCLE
* Odd quarters are charges and even ones transfers, so every boundary has charge outputs on one side and transfer outputs on the other.
let charge_on_first = 1e3
let charge_off_last = 0
let transfer_on_first = 1e3
let transfer_off_last = 0
let on_last = 0
let edges_missing = 0
foreach name p2g_1 p2v_1 n2_1 s1_1 s3_1 s4_1 s5_1 s6_1 p2g_2 p2v_2 n2_2 s1_2 s3_2 s4_2 s5_2 s6_2
  let rise_at = -1
  let fall_at = -1
  meas tran rise_at when v({$name})=$&vh rise=1 from=$&t0 > /dev/null
  meas tran fall_at when v({$name})=$&vh fall=1 from=$&rise_at > /dev/null
  let edges_missing = edges_missing + (rise_at lt t0) + (fall_at lt rise_at)
  let quarter = 1 + floor((rise_at - t0)/period)
  let on = (rise_at - t0 - floor((rise_at - t0)/period)*period)*1e9
  let off = (fall_at - t0 - floor((fall_at - t0)/period)*period)*1e9
  let on_{$name} = on
  let off_{$name} = off
  echo "{$name}_quarter = $&quarter"
  echo "{$name}_on_ns = $&on"
  echo "{$name}_off_ns = $&off"
  let charge = quarter - 2*floor(quarter/2)
  let big = 1e3*(1 - charge)
  let charge_on_first = (charge_on_first + on + big - abs(charge_on_first - on - big))/2
  let charge_off_last = (charge_off_last + off*charge + abs(charge_off_last - off*charge))/2
  let big = 1e3*charge
  let transfer_on_first = (transfer_on_first + on + big - abs(transfer_on_first - on - big))/2
  let transfer_off_last = (transfer_off_last + off*(1 - charge) + abs(transfer_off_last - off*(1 - charge)))/2
  let on_last = (on_last + on + abs(on_last - on))/2
end
echo "edges_missing = $&edges_missing"

* SINGLE EDGES
* A select that settles after its tap shows as a second rise past 10 % of VCORE. n2 and s1 close in both charge quarters.
let vlow = 0.1*v(vcore)[0]
let extra_rises = 0
foreach name p2g_1 p2v_1 s3_1 s4_1 s5_1 s6_1 p2g_2 p2v_2 s3_2 s4_2 s5_2 s6_2
  let first = -1
  let last = -1
  meas tran first when v({$name})=$&vlow rise=1 from=$&t0 to=$&t1 > /dev/null
  meas tran last when v({$name})=$&vlow rise=last from=$&t0 to=$&t1 > /dev/null
  let extra_rises = extra_rises + (last gt first)
end
foreach name n2_1 s1_1 n2_2 s1_2
  foreach half 0 1
    let start = t0 + $half*2*period
    let stop = start + 2*period
    let first = -1
    let last = -1
    meas tran first when v({$name})=$&vlow rise=1 from=$&start to=$&stop > /dev/null
    meas tran last when v({$name})=$&vlow rise=last from=$&start to=$&stop > /dev/null
    let extra_rises = extra_rises + (last gt first)
  end
end
echo "extra_rises = $&extra_rises"

* BREAK BEFORE MAKE
let gap_into_charge = charge_on_first - transfer_off_last
let gap_into_transfer = transfer_on_first - charge_off_last
let gap_min = (gap_into_charge + gap_into_transfer - abs(gap_into_charge - gap_into_transfer))/2
echo "gap_into_charge_ns = $&gap_into_charge"
echo "gap_into_transfer_ns = $&gap_into_transfer"
echo "gap_min_ns = $&gap_min"
echo "last_on_ns = $&on_last"

* CORE CURRENT
let supply = -1
meas tran supply avg i(vcore_source) from=$&t0 to=$&t1 > /dev/null
let vcore_current_ua = -supply*1e6
echo "vcore_current_ua = $&vcore_current_ua"

* ORDER
let p2_on_last = 0
let p2_off_first = 1e3
let n2_on_first = 1e3
let n2_on_last = 0
let n2_off_last = 0
foreach name p2g_1 p2v_1 p2g_2 p2v_2
  let p2_on_last = (p2_on_last + on_{$name} + abs(p2_on_last - on_{$name}))/2
  let p2_off_first = (p2_off_first + off_{$name} - abs(p2_off_first - off_{$name}))/2
end
foreach name n2_1 n2_2
  let n2_on_first = (n2_on_first + on_{$name} - abs(n2_on_first - on_{$name}))/2
  let n2_on_last = (n2_on_last + on_{$name} + abs(n2_on_last - on_{$name}))/2
  let n2_off_last = (n2_off_last + off_{$name} + abs(n2_off_last - off_{$name}))/2
end
let s1_on_first = (on_s1_1 + on_s1_2 - abs(on_s1_1 - on_s1_2))/2
let order_p2_n2_s1 = (p2_on_last lt n2_on_first) and (n2_on_last lt s1_on_first)
let order_s3_s4 = (on_s3_1 lt on_s4_1) and (on_s3_2 lt on_s4_2)
let order_s5_s6 = (on_s5_1 lt on_s6_1) and (on_s5_2 lt on_s6_2)
let order_n2_p2_off = n2_off_last lt p2_off_first
echo "order_p2_n2_s1 = $&order_p2_n2_s1"
echo "order_s3_s4 = $&order_s3_s4"
echo "order_s5_s6 = $&order_s5_s6"
echo "order_n2_p2_off = $&order_n2_p2_off"

* HOLD BEFORE RELEASE
let idle_max = 0
foreach name p2g_1 p2v_1 n2_1 s1_1 s3_1 s4_1 s5_1 s6_1 p2g_2 p2v_2 n2_2 s1_2 s3_2 s4_2 s5_2 s6_2
  let peak = 99
  meas tran peak max v({$name}) from=0 to=380n > /dev/null
  let idle_max = (idle_max + peak + abs(idle_max - peak))/2
end
echo "idle_max_v = $&idle_max"

* LEVEL CHECKS
* First quarter after release, the skipped C1 cycle, and the C1 VCL charge after it
let level_errors = 0
let wrong = 0
foreach name p2g_1 n2_1 s1_1 p2v_2 n2_2 s1_2
  let level = -1
  meas tran level find v({$name}) at=447n > /dev/null
  let wrong = wrong + (level lt vh)
end
foreach name p2v_1 s3_1 s4_1 s5_1 s6_1 p2g_2 s3_2 s4_2 s5_2 s6_2
  let level = 99
  meas tran level find v({$name}) at=447n > /dev/null
  let wrong = wrong + (level gt vh)
end
let ok = wrong eq 0
echo "first_q1_ok = $&ok"
let level_errors = level_errors + wrong

let wrong = 0
foreach name p2g_1 n2_1 s1_1 p2g_2 n2_2 s1_2
  let level = -1
  meas tran level find v({$name}) at=1697n > /dev/null
  let wrong = wrong + (level lt vh)
end
foreach name p2v_1 s3_1 s4_1 s5_1 s6_1 p2v_2 s3_2 s4_2 s5_2 s6_2
  let level = 99
  meas tran level find v({$name}) at=1697n > /dev/null
  let wrong = wrong + (level gt vh)
end
let ok = wrong eq 0
echo "skip_q3_ok = $&ok"
let level_errors = level_errors + wrong

let wrong = 0
foreach name s3_2 s4_2
  let level = -1
  meas tran level find v({$name}) at=1822n > /dev/null
  let wrong = wrong + (level lt vh)
end
foreach name p2g_1 p2v_1 n2_1 s1_1 s3_1 s4_1 s5_1 s6_1 p2g_2 p2v_2 n2_2 s1_2 s5_2 s6_2
  let level = 99
  meas tran level find v({$name}) at=1822n > /dev/null
  let wrong = wrong + (level gt vh)
end
let ok = wrong eq 0
echo "skip_q4_ok = $&ok"
let level_errors = level_errors + wrong

let wrong = 0
foreach name p2v_1 n2_1 s1_1 p2g_2 n2_2 s1_2
  let level = -1
  meas tran level find v({$name}) at=2197n > /dev/null
  let wrong = wrong + (level lt vh)
end
foreach name p2g_1 s3_1 s4_1 s5_1 s6_1 p2v_2 s3_2 s4_2 s5_2 s6_2
  let level = 99
  meas tran level find v({$name}) at=2197n > /dev/null
  let wrong = wrong + (level gt vh)
end
let ok = wrong eq 0
echo "after_q3_ok = $&ok"
let level_errors = level_errors + wrong
echo "level_errors = $&level_errors"
.endc
.end
