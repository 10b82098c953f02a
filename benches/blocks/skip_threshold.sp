skip threshold: the skip comparator of charge_control against a slow tap ramp and the full-load ripple
.options num_threads=1

* SUPPLIES
vsupply supply_source 0 {vdd}
rsupply supply_source vci 2
vcore_source core_source 0 {vcore}
rcore core_source vcore 5
vref_source ref_source 0 1.2
rref ref_source vref 100
venable enable_source 0 {vcore}
renable enable_source vcl_en 100
vcontrol control_source 0 1.6
rcontrol control_source out 100

* TAP
* The ramp runs from +2 mV to -10 mV and back over 40 us behind the divider's 0.8 Mohm and
* the 0.2 pF route, slow enough that the comparator's delay moves the trip by under 0.1 mV.
vtap tap_source 0 pwl(0 2m 2u 2m 22u -10m 42u 2m)
rtap tap_source tap 800k
ctap tap 0 0.2p

* DRIVER
xdriver out vb tap skip_req vcl_en vci vcore vref 0 charge_control
cvb vb 0 0.5p
cskip skip_req 0 10f ; clock_gen flop and route, estimate

.control
set noaskquit
save tap skip_req vcore tap_source
tran 5n 42u
meas tran trip_tap find v(tap) when v(skip_req)=0.9 rise=1
meas tran release_tap find v(tap) when v(skip_req)=0.9 fall=1
let trip_mv = trip_tap * 1e3
let release_mv = release_tap * 1e3
echo "skip_trip_mv = $&trip_mv"
echo "skip_release_mv = $&release_mv"

* FULL-LOAD RIPPLE
* VCL ripple of 30 mV p-p is 10 mV p-p at the tap source, a sawtooth at the 4 MHz packet
* rate around 0 V. skip_req must stay low throughout.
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
.endc
.end
