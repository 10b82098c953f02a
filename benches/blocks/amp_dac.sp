amp dac: normal-mode input offset of error_amp at every trim code, its steps and its range
.options num_threads=1

* SUPPLIES
vsupply supply_source 0 {vdd}
rsupply supply_source vci 2
vcore_source core_source 0 {vcore}
rcore core_source vcore 5
vref_source ref_source 0 1.2
rref ref_source vref 100

* CONTROLS
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
etrim4 trim4_source 0 code4 0 {vcore}
etrim3 trim3_source 0 code3 0 {vcore}
etrim2 trim2_source 0 code2 0 {vcore}
etrim1 trim1_source 0 code1 0 {vcore}
etrim0 trim0_source 0 code0 0 {vcore}
rtrim4 trim4_source trim4 100
rtrim3 trim3_source trim3 100
rtrim2 trim2_source trim2 100
rtrim1 trim1_source trim1 100
rtrim0 trim0_source trim0 100
rcal cal 0 100
rarst arst 0 100
rstrobe strobe 0 100

* DC SERVO
* As in amp_ac: the servo holds out at 2.01 V through the divider's 800 kohm, so the tap reads
* the normal-mode input offset at the code applied.
eservo servo_raw 0 out_set out 1000
vout_set out_set 0 2.01
rservo servo_raw servo 1g
cservo servo 0 1
rdivider servo tap 800k

* AMPLIFIER AND ITS LOAD
xamp tap out cmp trim4 trim3 trim2 trim1 trim0 cal arst strobe vci vcore vref 0 error_amp
ccmp cmp 0 10f ; cal_logic input and route, estimate
xdriver out vb tap skip_req vci vcore vref 0 charge_control
cvb vb 0 0.5p ; P2v drains of both capacitors and the VB route, estimate
cskip skip_req 0 10f ; clock_gen input and route, estimate

.control
set noaskquit

* CODE SWEEP
* Loop state is kept in shell variables, because every op opens a new plot.
set code = 0
set previous = 0
set offset_low = 0
set offset_mid = 0
set step_max = 0
set step_min = 1000
repeat 32
  let bit4 = floor($code / 16)
  let bit3 = floor($code / 8) - 2 * floor($code / 16)
  let bit2 = floor($code / 4) - 2 * floor($code / 8)
  let bit1 = floor($code / 2) - 2 * floor($code / 4)
  let bit0 = $code - 2 * floor($code / 2)
  alter vcode4 dc = $&bit4
  alter vcode3 dc = $&bit3
  alter vcode2 dc = $&bit2
  alter vcode1 dc = $&bit1
  alter vcode0 dc = $&bit0
  op
  let offset = -1000 * v(tap)
  if $code = 0
    set offset_low = $&offset
  else
    let step = offset - $previous
    echo "step_mv_$code = $&step"
    let larger = step gt $step_max
    if larger
      set step_max = $&step
    end
    let smaller = step lt $step_min
    if smaller
      set step_min = $&step
    end
  end
  if $code = 16
    set offset_mid = $&offset
  end
  set previous = $&offset
  let next = $code + 1
  set code = $&next
end

* FIGURES
* The trim reaches half a step beyond either end code. range_mv is the smaller side, taken
* from zero input offset, so the systematic offset at code 16 counts against it.
let lsb = ($previous - $offset_low) / 31
let reach_low = -$offset_low + lsb / 2
let reach_high = $previous + lsb / 2
let range = reach_low
if reach_high lt reach_low
  let range = reach_high
end
echo "offset_code0_mv = $offset_low"
echo "offset_code16_mv = $offset_mid"
echo "offset_code31_mv = $previous"
echo "trim_lsb_mv = $&lsb"
echo "step_max_mv = $step_max"
echo "step_min_mv = $step_min"
echo "range_low_mv = $&reach_low"
echo "range_high_mv = $&reach_high"
echo "range_mv = $&range"
.endc
.end
