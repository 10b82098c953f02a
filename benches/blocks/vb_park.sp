vb park: VX with the error amplifier parked at its lowest demand, and the demand curve of charge_control
.options num_threads=1

* SUPPLIES
vsupply supply_source 0 {vdd}
rsupply supply_source vci 2
vcore_source core_source 0 {vcore}
rcore core_source vcore 5
vref_source ref_source 0 1.2
rref ref_source vref 100

* AMPLIFIER HELD AS BEFORE THE VCL RELEASE
* cal and arst high, strobe low, trim at code 16, tap at target.
vtap tap_source 0 0
rtap tap_source tap 800k
ctap tap 0 0.2p
vcal cal 0 {vcore}
varst arst 0 {vcore}
vstrobe strobe 0 0
vtrim4 trim4 0 {vcore}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
xamp tap out cmp trim4 trim3 trim2 trim1 trim0 cal arst strobe vci vcore vref 0 error_amp
ccmp cmp 0 10f

* DRIVER ON THE PARKED OUTPUT
xdriver out vb tap skip_req vci vcore vref 0 charge_control
cvb vb 0 0.5p
cskip skip_req 0 10f

* DRIVER ON A SWEPT OUTPUT
* out is ramped at 2.5 mV/us. Near the floor edge demand_drain inside the driver charges from
* ground with a few nA, so the edge reads a few mV above its static value.
vsweep sweep_source 0 pwl(0 0.4 20u 0.4 420u 1.4)
rsweep sweep_source sweep 100
xsweep sweep vb_sweep tap skip_sweep vci vcore vref 0 charge_control
cvb_sweep vb_sweep 0 0.5p
cskip_sweep skip_sweep 0 10f

.control
set noaskquit
save out vb vci sweep vb_sweep xdriver.floor_flag xsweep.floor_flag

* PARK
* Both values come from a transient, because the amplifier's latch can sit metastable in an
* operating point. The swept driver is held at out = 0.4 V meanwhile, which gives VX_min.
tran 20n 420u
let vx = v(vci) - v(vb)
let vx_sweep = v(vci) - v(vb_sweep)
meas tran park_out avg v(out) from=19u to=20u
meas tran park_vx avg vx from=19u to=20u
meas tran vx_min avg vx_sweep from=19u to=20u
meas tran park_flag avg v(xdriver.floor_flag) from=19u to=20u

* DEMAND CURVE
* The floor edge is the out at which VX is 5 mV above VX_min. The slope at 2.55 V is taken
* over VX from 2.54 to 2.56 V.
let edge_vx = vx_min + 5m
meas tran floor_edge find v(sweep) when vx_sweep=edge_vx rise=1
meas tran out_2v54 find v(sweep) when vx_sweep=2.54 rise=1
meas tran out_2v55 find v(sweep) when vx_sweep=2.55 rise=1
meas tran out_2v56 find v(sweep) when vx_sweep=2.56 rise=1
meas tran out_2v60 find v(sweep) when vx_sweep=2.60 rise=1
let flag_level = v(vci)[0] / 2
meas tran flag_vx find vx_sweep when v(xsweep.floor_flag)=flag_level fall=1
if (floor_edge lt 0.4 or out_2v56 le out_2v54)
  echo "vb_park_error = 1"
  quit
end

let park_above_floor_mv = (park_vx - vx_min) * 1e3
let park_above_edge_mv = (park_out - floor_edge) * 1e3
let slope_2v55 = 0.02 / (out_2v56 - out_2v54)
let park_to_2v55_mv = (out_2v55 - park_out) * 1e3
echo "park_out_v = $&park_out"
echo "park_vx_v = $&park_vx"
echo "vx_min_v = $&vx_min"
echo "park_vx_above_floor_mv = $&park_above_floor_mv"
echo "floor_edge_v = $&floor_edge"
echo "park_above_edge_mv = $&park_above_edge_mv"
echo "out_at_vx_2v55_v = $&out_2v55"
echo "out_park_to_vx_2v55_mv = $&park_to_2v55_mv"
echo "slope_at_vx_2v55 = $&slope_2v55"
echo "out_at_vx_2v60_v = $&out_2v60"

* FLOOR FLAG
* The parked demand must read as the floor (flag high), and the flag must turn well below the
* full-load VX.
let park_flag_high = park_flag / v(vci)[0]
let flag_above_floor_mv = (flag_vx - vx_min) * 1e3
echo "park_flag_fraction_of_vci = $&park_flag_high"
echo "flag_vx_above_floor_mv = $&flag_above_floor_mv"
.endc
.end
