skip threshold: the skip comparator of charge_control on slow ramps, overdrive steps and the full-load ripple, and its floor flag
.options num_threads=1

* SUPPLIES
vsupply supply_source 0 {vdd}
rsupply supply_source vci 2
vcore_source core_source 0 {vcore}
rcore core_source vcore 5
vref_source ref_source 0 1.2
rref ref_source vref 100
* The demand sits at the floor (out below the park level), where skipping is allowed, except
* in the full-load and floor-flag runs at the end.
vcontrol control_source 0 pwl(0 0.3 1 0.3)
rcontrol control_source out 100

* TAP
* The divider's 0.8 Mohm and the 0.2 pF route. vshift carries the measured threshold in the
* step runs, so each vtap shape is an overdrive. tap_free is the same network with nothing
* on it, the reference for the comparator's disturbance of the tap.
vshift shift 0 0
vtap tap_source shift pwl(0 2m 2u 2m 22u -10m 42u 2m)
rtap tap_source tap 800k
ctap tap 0 0.2p
rtap_free tap_source tap_free 800k
ctap_free tap_free 0 0.2p

* DRIVER
xdriver out vb tap skip_req vci vcore vref 0 charge_control
cvb vb 0 0.5p
cskip skip_req 0 10f ; clock_gen flop and route, estimate

.control
set noaskquit
save tap tap_free skip_req vcore out xdriver.park_ref
save @m.xdriver.xskip_tail.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xdriver.xskip_tail2.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xdriver.xskip_tail3.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xdriver.xskip_gain_load.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xdriver.xskip_inv_p.msky130_fd_pr__pfet_g5v0d10v5[id]
set failures = 0

* DC TRIP
* 0.6 mV/us from +2 mV to -10 mV and back, so 150 ns of delay moves each trip by 0.09 mV.
tran 5n 42u
meas tran core_level avg v(vcore) from=1u to=2u
let vcore_half = core_level / 2
let trip_tap = 1
let release_tap = 1
meas tran trip_tap find v(tap) when v(skip_req)=$&vcore_half rise=1
meas tran release_tap find v(tap) when v(skip_req)=$&vcore_half fall=1
if trip_tap > 0.5 or release_tap > 0.5
  echo "skip_threshold: skip_req never crossed on the ramp"
  set failures = 1
  let trip_tap = -4.4m
  let release_tap = -4.4m
end
set trip_level = $&trip_tap
set release_level = $&release_tap
set switch_level = $&vcore_half
let trip_mv = trip_tap * 1e3
let release_mv = release_tap * 1e3
let hysteresis_mv = (release_tap - trip_tap) * 1e3
echo "skip_trip_mv = $&trip_mv"
echo "skip_release_mv = $&release_mv"
echo "skip_hysteresis_mv = $&hysteresis_mv"

* TAP DISTURBANCE
* On this ramp the input capacitance moves the tap by under 0.03 mV, so what is left against
* tap_free is the comparator's input current and kickback.
let disturbance = vecmax(abs(v(tap) - v(tap_free))) * 1e3
echo "tap_disturbance_mv = $&disturbance"

* CURRENT AND LEVELS
let comparator_current = (@m.xdriver.xskip_tail.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdriver.xskip_tail2.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdriver.xskip_tail3.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdriver.xskip_gain_load.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdriver.xskip_inv_p.msky130_fd_pr__pfet_g5v0d10v5[id])
meas tran idle_current avg comparator_current from=1u to=2u
meas tran skip_current avg comparator_current from=21u to=22u
meas tran peak_current max comparator_current from=1u to=41u
meas tran ramp_current avg comparator_current from=1u to=41u
meas tran idle_level max v(skip_req) from=1u to=2u
meas tran skip_level min v(skip_req) from=21u to=22u
let idle_ua = idle_current * 1e6
let skip_ua = skip_current * 1e6
let peak_ua = peak_current * 1e6
let ramp_ua = ramp_current * 1e6
let skip_high_short_mv = (core_level - skip_level) * 1e3
let skip_low_mv = idle_level * 1e3
echo "skip_vci_current_idle_ua = $&idle_ua"
echo "skip_vci_current_skip_ua = $&skip_ua"
echo "skip_vci_current_peak_ua = $&peak_ua"
echo "skip_vci_current_ramp_average_ua = $&ramp_ua"
echo "skip_req_low_mv = $&skip_low_mv"
echo "skip_req_high_below_vcore_mv = $&skip_high_short_mv"

* OVERDRIVE STEPS
* The tap sits at the overdrive on the release side, goes to the same overdrive on the skip
* side at 1 us and back at 2.5 us. Each delay runs from the tap crossing its own trip to
* skip_req crossing VCORE/2, and a missing edge reads 10 us.
let threshold = (trip_tap + release_tap) / 2
alter vshift dc = $&threshold
set worst_delay = 0
foreach overdrive 1 5 30
  let level = $overdrive * 1e-3
  alter @vtap[pwl] = [ 0 $&level 1u $&level 1.001u -$&level 2.5u -$&level 2.501u $&level 4u $&level ]
  tran 0.5n 4u
  let crossing = 0
  let decision = 0
  meas tran crossing when v(tap)=$trip_level fall=1
  meas tran decision when v(skip_req)=$switch_level rise=1
  let assert_ns = (decision - crossing) * 1e9
  if crossing = 0 | decision = 0
    let assert_ns = 1e4
  end
  let crossing = 0
  let decision = 0
  meas tran crossing when v(tap)=$release_level rise=1
  meas tran decision when v(skip_req)=$switch_level fall=1
  let release_ns = (decision - crossing) * 1e9
  if crossing = 0 | decision = 0
    let release_ns = 1e4
  end
  echo "skip_delay_assert_{$overdrive}mv_ns = $&assert_ns"
  echo "skip_delay_release_{$overdrive}mv_ns = $&release_ns"
  let worst = $worst_delay
  if assert_ns > worst
    let worst = assert_ns
  end
  if release_ns > worst
    let worst = release_ns
  end
  set worst_delay = $&worst
end

* RECOVERY
* 60 mV on either side for 2 us, then 1 mV on the other side.
alter @vtap[pwl] = [ 0 60m 2u 60m 2.001u -1m 3.5u -1m 3.501u -60m 5.5u -60m 5.501u 1m 7u 1m ]
tran 0.5n 7u
let crossing = 0
let decision = 0
meas tran crossing when v(tap)=$trip_level fall=1
meas tran decision when v(skip_req)=$switch_level rise=1
let recover_assert_ns = (decision - crossing) * 1e9
if crossing = 0 | decision = 0
  let recover_assert_ns = 1e4
end
let crossing = 0
let decision = 0
meas tran crossing when v(tap)=$release_level rise=1
meas tran decision when v(skip_req)=$switch_level fall=1
let recover_release_ns = (decision - crossing) * 1e9
if crossing = 0 | decision = 0
  let recover_release_ns = 1e4
end
echo "skip_recovery_assert_ns = $&recover_assert_ns"
echo "skip_recovery_release_ns = $&recover_release_ns"
let worst = $worst_delay
if recover_assert_ns > worst
  let worst = recover_assert_ns
end
if recover_release_ns > worst
  let worst = recover_release_ns
end
echo "skip_delay_worst_ns = $&worst"

* FULL-LOAD RIPPLE
* VCL ripple of 30 mV p-p is 10 mV p-p at the tap source, a sawtooth at the 4 MHz packet
* rate around 0 V, with the demand well above the floor (out at 1.6 V). skip_req must stay low
* throughout.
alter vshift dc = 0
alter @vcontrol[pwl] = [ 0 1.6 4u 1.6 ]
alter @vtap[pwl] = [ 0 5m 249n -5m 250n 5m 499n -5m 500n 5m 749n -5m 750n 5m 999n -5m 1u 5m 1.249u -5m 1.25u 5m 1.499u -5m 1.5u 5m 1.749u -5m 1.75u 5m 1.999u -5m 2u 5m 2.249u -5m 2.25u 5m 2.499u -5m 2.5u 5m 2.749u -5m 2.75u 5m 2.999u -5m 3u 5m 3.249u -5m 3.25u 5m 3.499u -5m 3.5u 5m 3.749u -5m 3.75u 5m 3.999u -5m ]
tran 1n 4u
meas tran ripple_low min v(tap) from=1u to=4u
meas tran ripple_high max v(tap) from=1u to=4u
meas tran ripple_skip max v(skip_req) from=1u to=4u
let ripple_mv = (ripple_high - ripple_low) * 1e3
let ripple_low_mv = ripple_low * 1e3
let ripple_skip_v = ripple_skip
echo "tap_ripple_mv = $&ripple_mv"
echo "tap_ripple_low_mv = $&ripple_low_mv"
echo "ripple_skip_req_max_v = $&ripple_skip_v"

* FLOOR FLAG
* The tap is held 10 mV below the shallow trip and above the deep one while out rises from
* 0.3 V at 0.1 V/us. Skipping must stop above the park level (the demand's start, park_ref)
* and go on below it.
alter vshift dc = 0
alter @vtap[pwl] = [ 0 -10m 20u -10m ]
alter @vcontrol[pwl] = [ 0 0.3 1u 0.3 15u 1.7 20u 1.7 ]
tran 5n 20u
let block_out = 0
meas tran block_out find v(out) when v(skip_req)=$switch_level fall=1
meas tran park_level avg v(xdriver.park_ref) from=1u to=15u
meas tran blocked_level max v(skip_req) from=16u to=20u
if block_out = 0
  echo "skip_threshold: the floor flag never blocked skipping"
  set failures = 1
  let block_out = 10
end
let block_above_park_mv = (block_out - park_level) * 1e3
let blocked_mv = blocked_level * 1e3
echo "floor_flag_above_park_mv = $&block_above_park_mv"
echo "skip_req_blocked_mv = $&blocked_mv"

* DEEP TRIP
* With the demand above the floor (out at 1.6 V) the tap ramps from +2 mV to -25 mV and back.
alter @vcontrol[pwl] = [ 0 1.6 42u 1.6 ]
alter @vtap[pwl] = [ 0 2m 2u 2m 22u -25m 42u 2m ]
tran 5n 42u
let deep_trip = 1
meas tran deep_trip find v(tap) when v(skip_req)=$switch_level rise=1
if deep_trip > 0.5
  echo "skip_threshold: skip_req never crossed on the deep ramp"
  set failures = 1
  let deep_trip = -1
end
let deep_trip_mv = deep_trip * 1e3
echo "skip_deep_trip_mv = $&deep_trip_mv"
echo "skip_bench_failures = $failures"
.endc
.end
