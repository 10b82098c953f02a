amp trim settle: error_amp trim reference from supply ramp, and its recovery from a code change
.options num_threads=1

* SUPPLIES
* The same 1 us ramp as the converter benches. Times below are taken from the end of the ramp.
.param ramp=1u code_change=8u stop=16u
.csparam ramp={ramp} code_change={code_change} stop={stop}
vsupply supply_source 0 pwl(0 0 {ramp} {vdd})
rsupply supply_source vci 2
vcore_source core_source 0 pwl(0 0 {ramp} {vcore})
rcore core_source vcore 5
vref_source ref_source 0 pwl(0 0 {ramp} 1.2)
rref ref_source vref 100

* CONTROLS
* Calibration mode with first held at its reset point. The code steps from 16 to 31 at
* code_change, the largest change that one trial makes to the units' drains.
vcode_low code_low 0 pwl(0 0 {code_change} 0 {code_change+2n} {vcore})
rtrim4 core_source trim4 100
rtrim3 code_low trim3 100
rtrim2 code_low trim2 100
rtrim1 code_low trim1 100
rtrim0 code_low trim0 100
rcal core_source cal 100
rarst core_source arst 100
rstrobe strobe 0 100
rtap tap 0 800k

* AMPLIFIER AND ITS LOAD
xamp tap out cmp trim4 trim3 trim2 trim1 trim0 cal arst strobe vci vcore vref 0 error_amp
ccmp cmp 0 10f ; cal_logic input and route, estimate
xdriver out vb tap skip_req vci vcore vref 0 charge_control
cvb vb 0 0.5p ; P2v drains of both capacitors and the VB route, estimate
cskip skip_req 0 10f ; clock_gen input and route, estimate

.control
set noaskquit
tran 2n $&stop 0 10n uic

* SETTLING
* 0.1 mV on the unit gates is 0.3 % of a unit current in weak inversion, 0.05 of a code at
* the end codes. bias_p is judged at 1 mV, which is 0.3 % of its overdrive.
let before = code_change - 10n
let end = stop - 10n
meas tran gate_final find v(xamp.trim_gate) at=$&before
meas tran bias_final find v(xamp.bias_p) at=$&before
meas tran gate_end find v(xamp.trim_gate) at=$&end
let gate_error = abs(v(xamp.trim_gate) - gate_final)
let bias_error = abs(v(xamp.bias_p) - bias_final)
meas tran gate_last when gate_error=1e-4 fall=last from=$&ramp to=$&before
meas tran bias_last when bias_error=1e-3 fall=last from=$&ramp to=$&before
let gate_settle = (gate_last - ramp) * 1e6
let bias_settle = (bias_last - ramp) * 1e6
echo "bias_settle_us = $&bias_settle"
echo "trim_settle_us = $&gate_settle"

* RECOVERY FROM A CODE CHANGE
let gate_error = abs(v(xamp.trim_gate) - gate_end)
meas tran gate_kick max gate_error from=$&code_change to=$&end
meas tran kick_last when gate_error=1e-4 fall=last from=$&code_change to=$&end
let kick_mv = 1000 * gate_kick
let recovery = (kick_last - code_change) * 1e6
echo "code_change_mv = $&kick_mv"
echo "code_change_recovery_us = $&recovery"

* RIPPLE
let window = stop - 3u
meas tran gate_high max v(xamp.trim_gate) from=$&window to=$&end
meas tran gate_low min v(xamp.trim_gate) from=$&window to=$&end
let ripple = 1000 * (gate_high - gate_low)
echo "trim_ripple_mv = $&ripple"
.endc
.end
