vb startup: charge_control from all nodes at 0 V with VCI and VREF ramped, VCORE up 15 us later
.options num_threads=1

* SUPPLIES
vsupply supply_source 0 pwl(0 0 5u {vdd})
rsupply supply_source vci 2
vcore_source core_source 0 pwl(0 0 15u 0 20u {vcore})
rcore core_source vcore 5
vref_source ref_source 0 pwl(0 0 5u 1.2)
rref ref_source vref 100

* LOWEST DEMAND AND TAP AT TARGET
vcontrol control_source 0 0.4
rcontrol control_source out 100
vtap tap_source 0 0
rtap tap_source tap 800k
ctap tap 0 0.2p

* DRIVER
xdriver out vb tap skip_req vci vcore vref 0 charge_control
cvb vb 0 0.5p
cskip skip_req 0 10f

.control
set noaskquit
save vb vci skip_req xdriver.floor_drive
tran 10n 40u uic
meas tran held_vb max v(vb) from=0 to=15u
meas tran floor_drive_30 find v(xdriver.floor_drive) at=30u
meas tran floor_drive_40 find v(xdriver.floor_drive) at=40u
let vx = v(vci) - v(vb)
meas tran start_vx find vx at=40u
meas tran start_skip max v(skip_req) from=25u to=40u
let drift_mv = (floor_drive_40 - floor_drive_30) * 1e3
echo "held_vb_max_v = $&held_vb"
echo "start_vx_v = $&start_vx"
echo "floor_drive_drift_mv = $&drift_mv"
echo "start_skip_req_max_v = $&start_skip"
.endc
.end
