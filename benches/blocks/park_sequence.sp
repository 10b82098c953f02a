park_sequence: S4 and S6 held off and parked on their own rails at disable, DDVDH short, re-enable and start
.options num_threads=1
.include $ROOT/benches/blocks/park_save.inc
.param t_en=1.5u
.param t_dis=1 t_open=1 t_re=2 t_short=1 r_short=10
.model bench_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* SUPPLIES
vci_source vci_in 0 pwl(0 0 2n {vdd})
rci vci_in vci 1
vcore_source vcore_in 0 pwl(0 0 0.2u 0 0.7u {vcore})
rcore vcore_in vcore 1
* A fixed VB stands in for the VB driver, at the VX of 2.5 V that the loop holds.
vvb vb_in 0 {vdd-2.5}
rvb vb_in vb 50

* RAILS
* Each rail is held by a bench source through 1 kohm while the pump runs. Once the source is
* opened the rail decays through its own load, and the VCL load is the lighter one, so that VCL
* stays down for longer than DDVDH.
vddvdh_source ddvdh_source 0 pwl(0 {vdd-0.6} {t_en} {vdd-0.6} {t_en+1.5u} {2*vdd})
rddvdh_source ddvdh_source ddvdh_switch 1k
sddvdh_source ddvdh_switch ddvdh source_on 0 bench_switch
rddvdh_load ddvdh_load 0 20k
sddvdh_load ddvdh ddvdh_load decay_on 0 bench_switch
cddvdh ddvdh vci 300p
vvcl_source vcl_source 0 pwl(0 0 {t_en+0.5u} 0 {t_en+2u} -2.4)
rvcl_source vcl_source vcl_switch 1k
svcl_source vcl_switch vcl source_on 0 bench_switch
rvcl_load vcl_load 0 50k
svcl_load vcl vcl_load decay_on 0 bench_switch
cvcl vcl 0 300p
vsource_on source_on 0 pwl(0 0 {t_en} 0 {t_en+1n} 1 {min(t_open,t_short)} 1 {min(t_open,t_short)+1n} 0)
vdecay_on decay_on 0 pwl(0 0 {t_open} 0 {t_open+1n} 1)
sshort ddvdh ddvdh_short short_on 0 bench_switch
rshort ddvdh_short 0 {r_short}
vshort_on short_on 0 pwl(0 0 {t_short} 0 {t_short+1n} 1)

* ENABLES
* vcl_en follows pump_en by 0.5 us, as cal_logic releases VCL after DDVDH; both fall together.
vpump_window pump_window 0 pwl(0 0 {t_en} 0 {t_en+1n} 1 {t_dis} 1 {t_dis+1n} 0 {t_re} 0 {t_re+1n} 1)
vvcl_window vcl_window 0 pwl(0 0 {t_en+0.5u} 0 {t_en+0.5u+1n} 1 {t_dis} 1 {t_dis+1n} 0 {t_re} 0 {t_re+1n} 1)
bpump pump_in 0 v={vcore}*v(pump_window)
rpump pump_in pump_en 100
bvcl vcl_in 0 v={vcore}*v(vcl_window)
rvcl vcl_in vcl_en 100

* PHASES
* The quarters of stage_drive, started at each enable. Without vcl_en the VCL charge quarter
* becomes a ground charge and the VCL transfer is skipped, as in clock_gen.
vq_s1 q_s1 0 pulse(0 1 {t_en+10n} 1n 1n 114n 250n)
vq_n2 q_n2 0 pulse(0 1 {t_en+7n} 1n 1n 117n 250n)
vq_charge_a q_charge_a 0 pulse(0 1 {t_en+5n} 1n 1n 121n 500n)
vq_charge_b q_charge_b 0 pulse(0 1 {t_en+255n} 1n 1n 121n 500n)
vq_s3_a q_s3_a 0 pulse(0 1 {t_en+130n} 1n 1n 119n 500n)
vq_s4_a q_s4_a 0 pulse(0 1 {t_en+135n} 1n 1n 114n 500n)
vq_s3_b q_s3_b 0 pulse(0 1 {t_en+380n} 1n 1n 119n 500n)
vq_s4_b q_s4_b 0 pulse(0 1 {t_en+385n} 1n 1n 114n 500n)
bs1_1 s1_1_in 0 v={vcore}*v(pump_window)*v(q_s1)
bp2g_1 p2g_1_in 0 v={vcore}*v(pump_window)*(v(q_charge_a)+v(q_charge_b)*(1-v(vcl_window)))
bp2v_1 p2v_1_in 0 v={vcore}*v(vcl_window)*v(q_charge_b)
bn2_1 n2_1_in 0 v={vcore}*v(pump_window)*v(q_n2)
bs3_1 s3_1_in 0 v={vcore}*v(pump_window)*v(q_s3_a)
bs4_1 s4_1_in 0 v={vcore}*v(pump_window)*v(q_s4_a)
bs5_1 s5_1_in 0 v={vcore}*v(vcl_window)*v(q_s3_b)
bs6_1 s6_1_in 0 v={vcore}*v(vcl_window)*v(q_s4_b)
bs1_2 s1_2_in 0 v={vcore}*v(pump_window)*v(q_s1)
bp2g_2 p2g_2_in 0 v={vcore}*v(pump_window)*(v(q_charge_b)+v(q_charge_a)*(1-v(vcl_window)))
bp2v_2 p2v_2_in 0 v={vcore}*v(vcl_window)*v(q_charge_a)
bn2_2 n2_2_in 0 v={vcore}*v(pump_window)*v(q_n2)
bs3_2 s3_2_in 0 v={vcore}*v(pump_window)*v(q_s3_b)
bs4_2 s4_2_in 0 v={vcore}*v(pump_window)*v(q_s4_b)
bs5_2 s5_2_in 0 v={vcore}*v(vcl_window)*v(q_s3_a)
bs6_2 s6_2_in 0 v={vcore}*v(vcl_window)*v(q_s4_a)
rs1_1 s1_1_in s1_1 100
rp2g_1 p2g_1_in p2g_1 100
rp2v_1 p2v_1_in p2v_1 100
rn2_1 n2_1_in n2_1 100
rs3_1 s3_1_in s3_1 100
rs4_1 s4_1_in s4_1 100
rs5_1 s5_1_in s5_1 100
rs6_1 s6_1_in s6_1 100
rs1_2 s1_2_in s1_2 100
rp2g_2 p2g_2_in p2g_2 100
rp2v_2 p2v_2_in p2v_2 100
rn2_2 n2_2_in n2_2 100
rs3_2 s3_2_in s3_2 100
rs4_2 s4_2_in s4_2 100
rs5_2 s5_2_in s5_2 100
rs6_2 s6_2_in s6_2 100

* DEVICES UNDER TEST
xdrivers s1_1 p2g_1 p2v_1 n2_1 s3_1 s4_1 s5_1 s6_1 s1_2 p2g_2 p2v_2 n2_2 s3_2 s4_2 s5_2 s6_2 pump_en vcl_en g_n1_1 g_p1_1 g_p2g_1 g_p2v_1 g_n2_1 g_s3_1 g_s4_1 g_s5_1 g_s6_1 g_n1_2 g_p1_2 g_p2g_2 g_p2v_2 g_n2_2 g_s3_2 g_s4_2 g_s5_2 g_s6_2 vci vcore ddvdh vcl vb 0 gate_drivers
xstage g_n1_1 g_p1_1 g_p2g_1 g_p2v_1 g_n2_1 g_s3_1 g_s4_1 g_s5_1 g_s6_1 g_n1_2 g_p1_2 g_p2g_2 g_p2v_2 g_n2_2 g_s3_2 g_s4_2 g_s5_2 g_s6_2 c1p c1n c2p c2n ddvdh vcl vb vci vcore 0 dsdo_stage
xfly1a c1p c1n sky130_fd_pr__cap_mim_m3_1 w=112 l=112
xfly1b c1p c1n sky130_fd_pr__cap_mim_m3_1 w=112 l=112
xfly1c c1p c1n sky130_fd_pr__cap_mim_m3_1 w=112 l=112
xfly1d c1p c1n sky130_fd_pr__cap_mim_m3_1 w=112 l=112
xfly2a c2p c2n sky130_fd_pr__cap_mim_m3_1 w=112 l=112
xfly2b c2p c2n sky130_fd_pr__cap_mim_m3_1 w=112 l=112
xfly2c c2p c2n sky130_fd_pr__cap_mim_m3_1 w=112 l=112
xfly2d c2p c2n sky130_fd_pr__cap_mim_m3_1 w=112 l=112
cwire_c1p c1p 0 1p
cwire_c1n c1n 0 1p
cwire_c2p c2p 0 1p
cwire_c2n c2n 0 1p

.control
* Each case is its own transient from every node at 0 V, written to its own raw file for the
* stress figure of the post step. The pump is enabled at 1.5 us and pumps for 4.5 us.

* DISABLE WITH BOTH RAILS UP, THEN DECAY
* disabled at 6 us, the sources open at 8 us
alterparam t_dis=6u
alterparam t_open=8u
reset
tran 1n 40u 0 10n uic
let finish = time[length(time) - 1]
if finish < 39.9u
  echo "park_sequence: the disable case stopped at $&finish s"
  quit
end
write park_disable.raw
let back_high = -100
let back_low = 100
foreach driver xn1_1 xn1_2 xp2g_1 xp2g_2 xp2v_1 xp2v_2 xs4_1 xs4_2 xs6_1 xs6_2
  let high = vecmax(v(xdrivers.{$driver}.back_x))
  let low = vecmin(v(xdrivers.{$driver}.back_x))
  if high > back_high
    let back_high = high
    set back_high_driver = $driver
  end
  if low < back_low
    let back_low = low
    set back_low_driver = $driver
  end
end
echo "disable_back_x_high_v = $&back_high"
echo "disable_back_x_low_v = $&back_low"
echo "disable: highest back_x in $back_high_driver, lowest in $back_low_driver"
meas tran disable_ddvdh find v(ddvdh) at=7.9u
meas tran disable_vcl find v(vcl) at=7.9u
let ddvdh_v = disable_ddvdh
let vcl_v = disable_vcl
echo "disable_ddvdh_v = $&ddvdh_v"
echo "disable_vcl_v = $&vcl_v"

* held off while the rails are up
let gate_source = v(g_s4_1) - v(ddvdh)
meas tran held_s4_1 min gate_source from=6.05u to=8u
let gate_source = v(g_s4_2) - v(ddvdh)
meas tran held_s4_2 min gate_source from=6.05u to=8u
let gate_source = v(g_s6_1) - v(vcl)
meas tran held_s6_1 max gate_source from=6.05u to=8u
let gate_source = v(g_s6_2) - v(vcl)
meas tran held_s6_2 max gate_source from=6.05u to=8u
let s4_vgs = held_s4_1
if held_s4_2 < s4_vgs
  let s4_vgs = held_s4_2
end
let s6_vgs = held_s6_1
if held_s6_2 > s6_vgs
  let s6_vgs = held_s6_2
end
echo "disable_s4_held_vgs_v = $&s4_vgs"
echo "disable_s6_held_vgs_v = $&s6_vgs"
let plates = abs(v(c1p) - v(c1n))
meas tran fly_1 max plates from=6u to=40u
let plates = abs(v(c2p) - v(c2n))
meas tran fly_2 max plates from=6u to=40u
let fly = fly_1
if fly_2 > fly
  let fly = fly_2
end
echo "disable_flying_v = $&fly"

* parked as each rail decays
let s4_level = v(g_s4_1) - 1.5*v(vci)
meas tran s4_park_1 when s4_level=0 fall=last
let s4_level = v(g_s4_2) - 1.5*v(vci)
meas tran s4_park_2 when s4_level=0 fall=last
let s6_level = v(g_s6_1) + 0.5*v(vci)
meas tran s6_park_1 when s6_level=0 rise=last
let s6_level = v(g_s6_2) + 0.5*v(vci)
meas tran s6_park_2 when s6_level=0 rise=last
let s4_park = s4_park_1
if s4_park_2 > s4_park
  let s4_park = s4_park_2
end
let s6_park = s6_park_1
if s6_park_2 > s6_park
  let s6_park = s6_park_2
end
let ddvdh_above = v(ddvdh) - v(vci)
meas tran s4_park_ddvdh find ddvdh_above at=$&s4_park
meas tran s6_park_vcl find v(vcl) at=$&s6_park
let s4_park_us = 1e6*(s4_park - 8u)
let s6_park_us = 1e6*(s6_park - 8u)
let s4_park_v = s4_park_ddvdh
let s6_park_v = s6_park_vcl
echo "disable_s4_park_us = $&s4_park_us"
echo "disable_s4_park_ddvdh_v = $&s4_park_v"
echo "disable_s6_park_us = $&s6_park_us"
echo "disable_s6_park_vcl_v = $&s6_park_v"

* DDVDH SHORTED WHILE RUNNING
* to ground at 6 us, with the DDVDH source opened, through 10 ohm and through the 100 ohm of
* the review
alterparam t_dis=1
alterparam t_open=1
alterparam t_short=6u
alterparam r_short=10
reset
tran 1n 9u 0 10n uic
let finish = time[length(time) - 1]
if finish < 8.99u
  echo "park_sequence: the short case through 10 ohm stopped at $&finish s"
  quit
end
write park_short_10.raw
let back_high = -100
let back_low = 100
foreach driver xn1_1 xn1_2 xp2g_1 xp2g_2 xp2v_1 xp2v_2 xs4_1 xs4_2 xs6_1 xs6_2
  let high = vecmax(v(xdrivers.{$driver}.back_x))
  let low = vecmin(v(xdrivers.{$driver}.back_x))
  if high > back_high
    let back_high = high
    set back_high_driver = $driver
  end
  if low < back_low
    let back_low = low
    set back_low_driver = $driver
  end
end
echo "short_10_back_x_high_v = $&back_high"
echo "short_10_back_x_low_v = $&back_low"
echo "short_10: highest back_x in $back_high_driver, lowest in $back_low_driver"
meas tran short_ddvdh find v(ddvdh) at=9u
let ddvdh_v = short_ddvdh
echo "short_10_ohm_ddvdh_v = $&ddvdh_v"
let run_level = v(xdrivers.run) - 0.5*v(vci)
let short_run = 1
meas tran short_run when run_level=0 fall=1 td=6u
if short_run < 1
  let s4_level = v(g_s4_1) - 1.5*v(vci)
  meas tran short_park_1 when s4_level=0 fall=last
  let s4_level = v(g_s4_2) - 1.5*v(vci)
  meas tran short_park_2 when s4_level=0 fall=last
  let short_park = short_park_1
  if short_park_2 > short_park
    let short_park = short_park_2
  end
  let stop_ns = 1e9*(short_run - 6u)
  let park_ns = 1e9*(short_park - 6u)
  echo "short_10_ohm_run_stop_ns = $&stop_ns"
  echo "short_10_ohm_s4_park_ns = $&park_ns"
else
  echo "short through 10 ohm: DDVDH stays above the undervoltage level and the pump runs on"
end

alterparam r_short=100
reset
tran 1n 9u 0 10n uic
let finish = time[length(time) - 1]
if finish < 8.99u
  echo "park_sequence: the short case through 100 ohm stopped at $&finish s"
  quit
end
write park_short_100.raw
let back_high = -100
let back_low = 100
foreach driver xn1_1 xn1_2 xp2g_1 xp2g_2 xp2v_1 xp2v_2 xs4_1 xs4_2 xs6_1 xs6_2
  let high = vecmax(v(xdrivers.{$driver}.back_x))
  let low = vecmin(v(xdrivers.{$driver}.back_x))
  if high > back_high
    let back_high = high
    set back_high_driver = $driver
  end
  if low < back_low
    let back_low = low
    set back_low_driver = $driver
  end
end
echo "short_100_back_x_high_v = $&back_high"
echo "short_100_back_x_low_v = $&back_low"
echo "short_100: highest back_x in $back_high_driver, lowest in $back_low_driver"
meas tran short_ddvdh find v(ddvdh) at=9u
let ddvdh_v = short_ddvdh
echo "short_100_ohm_ddvdh_v = $&ddvdh_v"
let run_level = v(xdrivers.run) - 0.5*v(vci)
let short_run = 1
meas tran short_run when run_level=0 fall=1 td=6u
if short_run < 1
  let s4_level = v(g_s4_1) - 1.5*v(vci)
  meas tran short_park_1 when s4_level=0 fall=last
  let s4_level = v(g_s4_2) - 1.5*v(vci)
  meas tran short_park_2 when s4_level=0 fall=last
  let short_park = short_park_1
  if short_park_2 > short_park
    let short_park = short_park_2
  end
  let stop_ns = 1e9*(short_run - 6u)
  let park_ns = 1e9*(short_park - 6u)
  echo "short_100_ohm_run_stop_ns = $&stop_ns"
  echo "short_100_ohm_s4_park_ns = $&park_ns"
else
  echo "short through 100 ohm: DDVDH stays above the undervoltage level and the pump runs on"
end

* RE-ENABLE WITH BOTH RAILS UP
* disabled at 6 us and enabled again at 7.5 us, with the sources closed throughout
alterparam t_short=1
alterparam t_dis=6u
alterparam t_re=7.5u
reset
tran 1n 10u 0 10n uic
let finish = time[length(time) - 1]
if finish < 9.99u
  echo "park_sequence: the re-enable case stopped at $&finish s"
  quit
end
write park_reenable.raw
let back_high = -100
let back_low = 100
foreach driver xn1_1 xn1_2 xp2g_1 xp2g_2 xp2v_1 xp2v_2 xs4_1 xs4_2 xs6_1 xs6_2
  let high = vecmax(v(xdrivers.{$driver}.back_x))
  let low = vecmin(v(xdrivers.{$driver}.back_x))
  if high > back_high
    let back_high = high
    set back_high_driver = $driver
  end
  if low < back_low
    let back_low = low
    set back_low_driver = $driver
  end
end
echo "reenable_back_x_high_v = $&back_high"
echo "reenable_back_x_low_v = $&back_low"
echo "reenable: highest back_x in $back_high_driver, lowest in $back_low_driver"
let s4_above = v(g_s4_1) - v(vci)
meas tran off_s4_1 min s4_above from=6.05u to=7.5u
let s4_above = v(g_s4_2) - v(vci)
meas tran off_s4_2 min s4_above from=6.05u to=7.5u
meas tran off_s6_1 max v(g_s6_1) from=6.05u to=7.5u
meas tran off_s6_2 max v(g_s6_2) from=6.05u to=7.5u
let s4_off = off_s4_1
if off_s4_2 < s4_off
  let s4_off = off_s4_2
end
let s6_off = off_s6_1
if off_s6_2 > s6_off
  let s6_off = off_s6_2
end
echo "reenable_s4_lowest_above_vci_v = $&s4_off"
echo "reenable_s6_highest_v = $&s6_off"
let plates = abs(v(c1p) - v(c1n))
meas tran fly_1 max plates from=6u to=10u
let plates = abs(v(c2p) - v(c2n))
meas tran fly_2 max plates from=6u to=10u
let fly = fly_1
if fly_2 > fly
  let fly = fly_2
end
echo "reenable_flying_v = $&fly"

* START FROM 0 V
alterparam t_dis=1
alterparam t_re=2
reset
tran 1n 4.5u 0 10n uic
let finish = time[length(time) - 1]
if finish < 4.49u
  echo "park_sequence: the start case stopped at $&finish s"
  quit
end
write park_start.raw
let back_high = -100
let back_low = 100
foreach driver xn1_1 xn1_2 xp2g_1 xp2g_2 xp2v_1 xp2v_2 xs4_1 xs4_2 xs6_1 xs6_2
  let high = vecmax(v(xdrivers.{$driver}.back_x))
  let low = vecmin(v(xdrivers.{$driver}.back_x))
  if high > back_high
    let back_high = high
    set back_high_driver = $driver
  end
  if low < back_low
    let back_low = low
    set back_low_driver = $driver
  end
end
echo "start_back_x_high_v = $&back_high"
echo "start_back_x_low_v = $&back_low"
echo "start: highest back_x in $back_high_driver, lowest in $back_low_driver"
let s4_above = v(g_s4_1) - v(vci)
meas tran start_s4_1 max s4_above from=1.2u to=1.5u
let s4_above = v(g_s4_2) - v(vci)
meas tran start_s4_2 max s4_above from=1.2u to=1.5u
meas tran start_s6_1 min v(g_s6_1) from=1.2u to=1.5u
meas tran start_s6_2 min v(g_s6_2) from=1.2u to=1.5u
let s4_parked = start_s4_1
if start_s4_2 > s4_parked
  let s4_parked = start_s4_2
end
let s6_parked = start_s6_1
if start_s6_2 < s6_parked
  let s6_parked = start_s6_2
end
echo "start_s4_parked_above_vci_v = $&s4_parked"
echo "start_s6_parked_v = $&s6_parked"
let plates = abs(v(c1p) - v(c1n))
meas tran fly_1 max plates from=0 to=4.5u
let plates = abs(v(c2p) - v(c2n))
meas tran fly_2 max plates from=0 to=4.5u
let fly = fly_1
if fly_2 > fly
  let fly = fly_2
end
echo "start_flying_v = $&fly"
.endc
.end
