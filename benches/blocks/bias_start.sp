bias start: error_amp and charge_control biases from 0 V with VCI and VREF ramped together and VREF late
.options num_threads=1

* SUPPLIES
* Each run ramps VCI and VCORE over supply_ramp from 0, and VREF over ref_ramp from ref_delay.
.param supply_ramp=1u ref_delay=0 ref_ramp=1u
vsupply supply_source 0 pwl(0 0 {supply_ramp} {vdd})
rsupply supply_source vci 2
vcore_source core_source 0 pwl(0 0 {supply_ramp} {vcore})
rcore core_source vcore 5
vref_source ref_source 0 pwl(0 0 {ref_delay+1n} 0 {ref_delay+ref_ramp} 1.2)
rref ref_source vref 100

* CONTROLS
* Normal mode at code 16, VCL not yet enabled, as at power-up.
rtrim4 core_source trim4 100
rtrim3 trim3 0 100
rtrim2 trim2 0 100
rtrim1 trim1 0 100
rtrim0 trim0 0 100
rcal cal 0 100
rarst arst 0 100
rstrobe strobe 0 100

* TAP
vtap tap_source 0 0
rtap tap_source tap 800k
ctap tap 0 0.2p

* AMPLIFIER AND DRIVER
xamp tap out cmp trim4 trim3 trim2 trim1 trim0 cal arst strobe vci vcore vref 0 error_amp
ccmp cmp 0 10f ; cal_logic input and route, estimate
xdriver out vb tap skip_req vci vcore vref 0 charge_control
cvb vb 0 0.5p ; P2v drains of both capacitors and the VB route, estimate
cskip skip_req 0 10f ; clock_gen input and route, estimate

* CURRENT READ-OUT
* Each bias current is read as the current of a copy of its device, outside the cells, at the
* voltage that the cell holds on it. The copies load no node of the cells.
bamp_copy amp_copy_top 0 v=v(xamp.bias_set)
vamp_copy amp_copy_top amp_copy 0
xamp_copy amp_copy 0 0 sky130_fd_pr__res_high_po w=0.35 l=600 ; res_bias
bdriver_copy driver_copy_top 0 v=v(xdriver.bias_set)
vdriver_copy driver_copy_top driver_copy 0
xdriver_copy driver_copy 0 0 sky130_fd_pr__res_high_po w=0.35 l=600 ; res_bias
bfloor_copy floor_copy_top 0 v=v(xdriver.replica_sink_source)
vfloor_copy floor_copy_top floor_copy 0
xfloor_copy floor_copy 0 0 sky130_fd_pr__res_high_po w=0.35 l=400 ; res_replica_sink
* The trim copy's gate is fed through 1 Mohm, because a gate driven straight from the source
* rings with the trapezoidal rule by 60 pA, 5 % of the unit current.
btrim_copy trim_copy_source 0 v=v(xamp.trim_gate)
rtrim_copy trim_copy_source trim_copy_gate 1meg
vtrim_drain trim_copy_drain 0 0.85
xtrim_copy trim_copy_drain trim_copy_gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; trim unit at the level of first

.control
set noaskquit
save vci vref i(vamp_copy) i(vdriver_copy) i(vfloor_copy) i(vtrim_drain)

* RUNS
* together_1us and together_10us ramp VCI and VREF from 0 at once, ref_late brings VREF
* 10 us after VCI. Times are counted from the end of the last ramp, and a current has started
* once it stays within 1 % of its value 20 us later.
foreach run 1 2 3
  if $run = 1
    set case = together_1us
    alterparam supply_ramp=1u
    alterparam ref_delay=0
    alterparam ref_ramp=1u
    set ramp_end = 1e-6
    set stop = 21e-6
  end
  if $run = 2
    set case = together_10us
    alterparam supply_ramp=10u
    alterparam ref_delay=0
    alterparam ref_ramp=10u
    set ramp_end = 10e-6
    set stop = 30e-6
  end
  if $run = 3
    set case = ref_late
    alterparam supply_ramp=1u
    alterparam ref_delay=11u
    alterparam ref_ramp=1u
    set ramp_end = 12e-6
    set stop = 32e-6
  end
  reset
  tran 5n $stop 0 20n uic
  let ramp_end = $ramp_end
  let final_time = $stop - 10n

  * CURRENTS
  * Every run is a new plot, so a failed measure here cannot reuse the last run's value.
  let amp_current = i(vamp_copy)
  let driver_current = i(vdriver_copy)
  let floor_current = i(vfloor_copy)
  let trim_current = -i(vtrim_drain)
  meas tran amp_final find amp_current at=$&final_time
  meas tran driver_final find driver_current at=$&final_time
  meas tran floor_final find floor_current at=$&final_time
  meas tran trim_final find trim_current at=$&final_time
  let amp_error = abs(amp_current / amp_final - 1)
  let driver_error = abs(driver_current / driver_final - 1)
  let floor_error = abs(floor_current / floor_final - 1)
  let trim_error = abs(trim_current / trim_final - 1)
  meas tran amp_last when amp_error=0.01 fall=last
  meas tran driver_last when driver_error=0.01 fall=last
  meas tran floor_last when floor_error=0.01 fall=last
  meas tran trim_last when trim_error=0.01 fall=last

  * FIGURES
  * A current that was within 1 % before the end of the ramps counts as started at its end.
  let amp_start = max(0, (amp_last - ramp_end) * 1e6)
  let driver_start = max(0, (driver_last - ramp_end) * 1e6)
  let floor_start = max(0, (floor_last - ramp_end) * 1e6)
  let trim_start = max(0, (trim_last - ramp_end) * 1e6)
  let amp_ua = amp_final * 1e6
  let driver_ua = driver_final * 1e6
  let floor_ua = floor_final * 1e6
  let trim_na = trim_final * 1e9
  echo "{$case}_amp_bias_ua = $&amp_ua"
  echo "{$case}_amp_bias_start_us = $&amp_start"
  echo "{$case}_driver_bias_ua = $&driver_ua"
  echo "{$case}_driver_bias_start_us = $&driver_start"
  echo "{$case}_floor_unit_ua = $&floor_ua"
  echo "{$case}_floor_start_us = $&floor_start"
  echo "{$case}_trim_unit_na = $&trim_na"
  echo "{$case}_trim_start_us = $&trim_start"
end
.endc
.end
